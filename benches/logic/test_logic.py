"""Logic bench cases"""
import json
import math
import os
import time

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

import harness as bench
from model import adapt, parameters, ring
from support import training

ONE_COUNT_PPM = 1e6 / 2048
QUARTER_RANGE = 64
HANDOVER_PPM = 1277.0
WINDOW_WORDS = 1024
HOLD_WORDS = 2000
LIMIT_S = 600e-6
BAND_WINDOW_S = 2e-6

CHANNELS_DB = (8.0, 11.0, 17.0, 20.0, 23.0)

# Words from the word whose samples vote to the first word that runs at the fine code they set
LATENCY_LIMIT_WORDS = 3


def table():
    path = os.environ.get("TAUTAP_PARAMS")
    if not path:
        raise RuntimeError("TAUTAP_PARAMS names no parameter file")
    with open(path) as handle:
        return json.load(handle)


class Case:
    """One case's checks, progress and result"""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.failures = []
        self.figures = {}
        self.cpu_start = time.process_time()
        self.harness = None
        self.say("start")

    def say(self, text):
        stamp = ""
        if self.harness is not None:
            stamp = f" at {self.harness.time_s * 1e6:.1f} us"
        print(f"case {self.name}{stamp}: {text}", flush=True)

    def check(self, condition, text):
        if condition:
            self.say(f"pass, {text}")
        else:
            self.failures.append(text)
            self.say(f"FAIL, {text}")
        return condition

    def finish(self):
        if self.harness is not None:
            self.harness.stop()
            self.figures["simulated_us"] = round(self.harness.time_s * 1e6, 2)
        self.figures["cpu_s"] = round(time.process_time() - self.cpu_start, 2)
        result = dict(case=self.name, passed=not self.failures, failures=self.failures,
                      figures=self.figures,
                      trace=self.harness.trace if self.harness is not None else [])
        folder = os.environ.get("TAUTAP_RESULTS")
        if folder:
            with open(os.path.join(folder, "cases.jsonl"), "a") as handle:
                handle.write(json.dumps(result) + "\n")
        verdict = "pass" if not self.failures else f"FAIL ({len(self.failures)} checks)"
        self.say(f"{verdict}, {self.figures['cpu_s']} s cpu")
        assert not self.failures, "; ".join(self.failures)


async def start(case, scale=1.0, reset_ns=100, params=None, **options):
    """Reset the logic with the ring and the reference running"""
    dut = case.dut
    dut.rst_n.value = 0
    dut.hold.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    link = bench.Harness(dut, params or table(), **options)
    if scale != 1.0:
        link.retune(scale)
        link.link, link.pending_link = link.pending_link, None
    case.harness = link
    link.start()
    await Timer(reset_ns, unit="ns")
    dut.rst_n.value = 1
    case.reset_release_s = link.time_s
    case.say(f"reset released, ring scale {scale:.6f}, data {link.link.data_ppm:+.0f} ppm")
    return link


def centres(params):
    return [ring.frequency_hz(params.ring, band, 128) for band in range(parameters.BANDS)]


def nearest_band(params):
    return int(np.argmin([abs(f - 500e6) for f in centres(params)]))


def placement_scale(offset_percent=None, midway=False):
    """Ring scale that puts 500 MHz at an offset from a band centre, or midway between two"""
    params = parameters.load(table())
    band = nearest_band(params)
    centre = centres(params)
    if midway:
        lower = band if centre[band] < 500e6 else band - 1
        return 500e6 / math.sqrt(centre[lower] * centre[lower + 1]), lower
    return 500e6 / (centre[band] * (1 + offset_percent / 100)), band


def ring_ppm_to_reference(link):
    return (link.ring_hz / 500e6 - 1) * 1e6


def state_is(*states):
    return lambda link: link.state in states


def fine_distance(fine):
    return min(fine, 255 - fine)


def band_counts(params):
    """Exact counts of a band search window at mid fine code, one a band"""
    return [f / 4 * BAND_WINDOW_S for f in centres(params)]


async def acquire_case(dut, name, data_ppm, offset_percent=None, midway=False):
    case = Case(dut, name)
    try:
        scale, band = placement_scale(offset_percent, midway)
        where = "midway above band" if midway else f"{offset_percent:+.1f}% from the centre of band"
        link = await start(case, scale, data_ppm=data_ppm)
        scaled = parameters.load(bench.scaled_parameters(table(), scale))
        best = ring.best_band(scaled.ring, 500e6)
        case.say(f"500 MHz {where} {band}, best band {best} "
                 f"({ring.end_distance(scaled.ring, best, 500e6):.1f} codes from an end)")
        ended = await link.wait_for(state_is(2, 3, 4, 5), LIMIT_S)
        case.figures.update(band=link.codes["band"], fine=link.codes["fine"],
                            acquire_us=round((link.time_s - case.reset_release_s) * 1e6, 2))
        if case.check(ended and link.state == 2, f"acquire handed over to lock (state {link.state})"):
            kept = link.codes["band"]
            error = ring_ppm_to_reference(link)
            distance = fine_distance(link.codes["fine"])
            case.figures.update(ring_ppm=round(error, 1), fine_distance=distance)

            # Compare the kept band's count with its neighbours', with a count's resolution
            counts = band_counts(scaled)
            miss = [abs(c - BAND_WINDOW_S * 125e6) for c in counts]
            neighbours = [b for b in (kept - 1, kept + 1) if 0 <= b < len(counts)]
            nearest = min(miss[b] for b in neighbours)
            case.check(miss[kept] <= nearest + 1,
                       f"band {kept} counts {counts[kept]:.2f}, its neighbours "
                       f"{', '.join(f'{counts[b]:.2f}' for b in neighbours)} (target 250)")
            case.check(abs(error) <= ONE_COUNT_PPM,
                       f"ring {error:+.1f} ppm from the reference (at most {ONE_COUNT_PPM:.1f})")
            case.check(0 < link.codes["fine"] < 255, f"fine {link.codes['fine']} off its ends")

            # The quarter range depends on the ring's band overlap, which the blocks bench
            # reports at every corner, so the distance is printed here and not judged.
            case.say(f"fine {link.codes['fine']} is {distance} codes from an end "
                     f"(a quarter of the range is {QUARTER_RANGE})")
    finally:
        case.finish()


# Acquisition placements

PLACEMENTS = [("midway", None, True)] + [
    (f"{'p' if p > 0 else 'm'}{abs(p):.1f}".replace(".", "_"), p, False)
    for p in (0.2, -0.2, 0.5, -0.5, 0.9, -0.9)]


def _acquire_test(name, offset, midway, data_ppm):
    async def run(dut):
        await acquire_case(dut, name, data_ppm, offset, midway)
    return cocotb.test(name=name)(run)


for _label, _offset, _midway in PLACEMENTS:
    for _ppm in (300.0, -300.0):
        _name = f"acquire_{_label}_data_{'p' if _ppm > 0 else 'm'}300"
        globals()[_name] = _acquire_test(_name, _offset, _midway, _ppm)


# Miscount and hand-over

async def lock_after_handover(case, link, data_ppm):
    """Wait for the lock judgement and check that the loop had pulled in by then"""
    handed = link.time_s
    last_slip = [link.slips, handed]

    def follow(harness):
        if harness.slips != last_slip[0]:
            last_slip[0] = harness.slips
            last_slip[1] = harness.time_s

    link.watchers.append(follow)
    locked = await link.wait_for(state_is(3, 4, 5), LIMIT_S)
    link.watchers.remove(follow)
    lock_us = (link.time_s - handed) * 1e6
    pull_in_us = (last_slip[1] - handed) * 1e6
    quiet_words = (link.time_s - last_slip[1]) * link.ring_hz / 4
    case.figures.update(lock_us=round(lock_us, 2), pull_in_us=round(pull_in_us, 2),
                        ring_to_data_ppm=round(link.ring_ppm(data_ppm), 1))
    case.check(locked and link.state == 3,
               f"lock judged {lock_us:.1f} us after the hand-over (state {link.state}, "
               f"fail step {bench.resolved(case.dut.fail_step)})")
    case.check(quiet_words >= WINDOW_WORDS,
               f"loop pulled in {pull_in_us:.1f} us after the hand-over, "
               f"{quiet_words:.0f} words without a slip before lock")


@cocotb.test()
async def miscount(dut):
    case = Case(dut, "miscount")
    try:
        scale, band = placement_scale(0.5)
        link = await start(case, scale, data_ppm=300.0)
        await link.wait_for(lambda h: h.state == 1, 10e-6)

        # Disturb the first correction window by one count, then remove it
        link.retune(scale * (1 + ONE_COUNT_PPM * 1e-6))
        case.say("ring one count fast from reset until the first correction")
        first = [None]
        await link.wait_for(lambda h: h.state == 1 and h.codes["fine"] != 128, LIMIT_S)
        first[0] = link.codes["fine"]
        link.retune(scale)
        case.say(f"first correction to fine {first[0]}, ring back to its own frequency")
        ended = await link.wait_for(state_is(2, 3, 4, 5), LIMIT_S)
        error = ring_ppm_to_reference(link)
        case.figures.update(ring_ppm=round(error, 1), fine=link.codes["fine"])
        case.check(ended and link.state == 2, f"acquire handed over (state {link.state})")
        case.check(abs(error) <= ONE_COUNT_PPM, f"ring {error:+.1f} ppm from the reference")
        await lock_after_handover(case, link, 300.0)
    finally:
        case.finish()


async def handover_case(dut, name, sign):
    case = Case(dut, name)
    data_ppm = -300.0 * sign
    try:
        scale, band = placement_scale(0.2)
        link = await start(case, scale, data_ppm=data_ppm)
        ended = await link.wait_for(state_is(2, 3, 4, 5), LIMIT_S)
        if case.check(ended and link.state == 2, f"acquire handed over (state {link.state})"):
            # Step the ring to the worst hand-over against the data
            target = 500e6 * (1 + data_ppm * 1e-6) * (1 + sign * HANDOVER_PPM * 1e-6)
            link.retune(link.scale * target / link.ring_hz)
            await link.wait_for(lambda h: True, 1e-6)
            await link.wait_for(lambda h: True, 1e-6)
            case.say(f"ring stepped to {link.ring_ppm(data_ppm):+.1f} ppm from the data "
                     f"({ring_ppm_to_reference(link):+.1f} ppm from the reference)")
            await lock_after_handover(case, link, data_ppm)
    finally:
        case.finish()


@cocotb.test()
async def handover_p1277(dut):
    await handover_case(dut, "handover_p1277", +1)


@cocotb.test()
async def handover_m1277(dut):
    await handover_case(dut, "handover_m1277", -1)


# Lock, adaptation and mission

def check_post(case, params, codes):
    """Trained post code against the model's sweep, into the case's figures, held within one code"""
    found = adapt.post_code_error(params, codes)
    strict = adapt.post_code_error(params, codes, tolerance_v=0.0)
    margins = found["margins_v"]
    best, trained = found["best_post"], found["trained_post"]
    low, high = max(0, min(best, trained) - 3), min(len(margins), max(best, trained) + 4)
    case.say(f"model margin by post code {low} to {high - 1}: "
             + " ".join(f"{1e3 * margins[code]:.1f}" for code in range(low, high)) + " mV")
    case.figures.update(post=trained, best_post=strict["best_post"],
                        post_code_error=strict["post_code_error"],
                        post_code_error_within_1mv=found["post_code_error"],
                        margin_mv=round(1e3 * found["trained_margin_v"], 1),
                        best_margin_mv=round(1e3 * strict["best_margin_v"], 1),
                        margin_loss_pct=round(strict["loss_pct"], 1))
    case.check(abs(found["post_code_error"]) <= 1,
               f"post {trained} against {best}, the largest model margin within "
               f"{1e3 * adapt.MARGIN_TOLERANCE_V:g} mV ({1e3 * found['trained_margin_v']:.1f} of "
               f"{1e3 * found['best_margin_v']:.1f} mV)")


async def train_case(case, data_ppm, seed=1, scale=1.0, params=None):
    """Reset to mission, checking each step on the way"""
    link = await start(case, scale, params=params, data_ppm=data_ppm, seed=seed)
    marks = {}
    posts = []
    thresholds = []

    def follow(harness):
        if harness.state not in marks:
            marks[harness.state] = harness.time_s
        if harness.state == 3:
            posts.append(harness.codes["post"])
            thresholds.append(harness.codes["thr"])

    link.watchers.append(follow)
    reached = await link.wait_for(state_is(4, 5), LIMIT_S)
    link.watchers.remove(follow)
    release = case.reset_release_s
    steps = " ".join(f"{bench.STATES[s]} {1e6 * (t - release):.1f} us" for s, t in sorted(
        marks.items(), key=lambda item: item[1]))
    case.say(f"states: {steps}")
    total = (link.time_s - release) * 1e6
    case.figures.update(reset_to_mission_us=round(total, 2), data_ppm=data_ppm,
                        codes=dict(link.codes))
    case.check(reached and link.state == 4,
               f"mission {total:.1f} us after reset (state {link.state})")
    return link, marks, posts, thresholds


@cocotb.test()
async def lock_adapt_mission(dut):
    case = Case(dut, "lock_adapt_mission")
    try:
        link, marks, posts, thresholds = await train_case(case, 300.0)
        if 3 in marks and 4 in marks and posts:
            tail = posts[-WINDOW_WORDS:]
            spread = max(tail) - min(tail)
            case.check(spread <= 1, f"post code settled ({min(tail)} to {max(tail)} "
                                    f"over the last {len(tail)} adapt words)")
            tail = thresholds[-WINDOW_WORDS:]
            spread = max(tail) - min(tail)
            case.check(spread <= 2, f"threshold code settled ({min(tail)} to {max(tail)})")
            case.figures["thr"] = link.codes["thr"]
            check_post(case, link.link.params, link.codes)

            # Check the data in mission
            if link.state == 4:
                errors = link.bit_errors
                before = bench.resolved(case.dut.prbs_errors)
                await link.run_for(2 * WINDOW_WORDS * 4 / link.ring_hz)
                synced = bench.resolved(case.dut.prbs_sync)
                counted = bench.resolved(case.dut.prbs_errors) - before
                case.figures.update(mission_bit_errors=link.bit_errors - errors,
                                    prbs_errors=counted)
                case.check(link.bit_errors == errors and synced == 1 and counted == 0,
                           f"{2 * WINDOW_WORDS} words in mission with {link.bit_errors - errors} "
                           f"bit errors, PRBS checker sync {synced} with {counted} errors")
        else:
            case.check(False, "adaptation ran and mission was reached")
    finally:
        case.finish()


# A ring that follows its code through a lag

@cocotb.test()
async def ring_lag_two_words(dut):
    case = Case(dut, "ring_lag_two_words")
    try:
        params = table()
        word_s = 16 * params["ui_s"]
        params["ring"]["step"] = ring.lag_step(0.0, 2 * word_s)
        case.say(f"ring follows its codes through a first-order lag of {2 * word_s * 1e9:.0f} ns")
        link, marks, _, _ = await train_case(case, 300.0, params=params)
        if 2 in marks and 3 in marks:
            case.figures["lock_us"] = round((marks[3] - marks[2]) * 1e6, 2)
        if link.state == 4:
            errors, slips = link.bit_errors, link.slips
            await link.run_for(2 * WINDOW_WORDS * 4 / link.ring_hz)
            case.figures.update(mission_bit_errors=link.bit_errors - errors, mission_slips=link.slips - slips)
            case.check(link.state == 4 and link.bit_errors == errors and link.slips == slips,
                       f"{2 * WINDOW_WORDS} words in mission with {link.bit_errors - errors} bit errors and "
                       f"{link.slips - slips} slips (state {link.state})")
    finally:
        case.finish()


# Channels other than the specification's

async def channel_case(dut, name, loss_db):
    case = Case(dut, name)
    try:
        params = training.rescaled_channel(table(), loss_db)
        length = training.stripline_length(loss_db)
        reset = adapt.post_code_error(params, dict(main=bench.RESET_CODES["main"],
                                                   post=bench.RESET_CODES["post"]))
        case.say(f"stripline of {length:.3f} m, {loss_db:g} dB at 1 GHz: model margin "
                 f"{1e3 * reset['trained_margin_v']:.1f} mV at the reset post code "
                 f"{reset['trained_post']}, largest {1e3 * reset['best_margin_v']:.1f} mV at post "
                 f"{reset['best_post']}")
        case.figures.update(loss_db=loss_db, reset_margin_mv=round(1e3 * reset["trained_margin_v"], 1))
        link, marks, posts, _ = await train_case(case, 300.0, params=params)
        if link.state == 4 and posts:
            tail = posts[-WINDOW_WORDS:]
            case.check(max(tail) - min(tail) <= 1, f"post code settled ({min(tail)} to {max(tail)} "
                                                   f"over the last {len(tail)} adapt words)")
            case.figures["thr"] = link.codes["thr"]
            check_post(case, params, link.codes)

            # Check the data in mission
            errors = link.bit_errors
            await link.run_for(WINDOW_WORDS * 4 / link.ring_hz)
            case.figures["mission_bit_errors"] = link.bit_errors - errors
            case.check(link.state == 4 and link.bit_errors == errors,
                       f"{WINDOW_WORDS} words in mission with {link.bit_errors - errors} bit errors "
                       f"(state {link.state})")
    finally:
        case.finish()


def _channel_test(name, loss_db):
    async def run(dut):
        await channel_case(dut, name, loss_db)
    return cocotb.test(name=name)(run)


for _loss in CHANNELS_DB:
    _name = f"channel_{_loss:g}db".replace(".", "_")
    globals()[_name] = _channel_test(_name, _loss)


# Hold

async def hold_in(case, link, state, words, check_drift):
    """Hold for a number of words in a state and check the freeze"""
    dut = case.dut
    entry_phase = link.unwrapped_ui
    entry_fine = link.codes["fine"]
    seen = set()
    drift = [0.0]

    def follow(harness):
        seen.add(harness.state)
        drift[0] = max(drift[0], abs(harness.unwrapped_ui - entry_phase))

    dut.hold.value = 1
    link.watchers.append(follow)
    await link.run_for(words * 4 / link.ring_hz)
    link.watchers.remove(follow)
    held_s = words * 4 / link.ring_hz
    dut.hold.value = 0
    name = bench.STATES[state]
    case.check(seen <= {state, 6} and 6 in seen,
               f"held in {name} for {held_s * 1e6:.1f} us with states {sorted(seen)}")
    case.figures[f"drift_{name}_ui"] = round(drift[0], 3)
    if check_drift:
        low, high = ring.frequency_hz(link.link.params.ring, link.codes["band"], 0), \
            ring.frequency_hz(link.link.params.ring, link.codes["band"], 255)
        lsb = (high / low - 1) / 255
        bound = lsb * held_s / link.link.ui_s + 0.1
        case.check(drift[0] <= bound,
                   f"phase drift {drift[0]:.3f} UI in hold from fine {entry_fine} "
                   f"(at most {bound:.3f}, one fine step over the hold)")
    else:
        case.say(f"phase drift {drift[0]:.3f} UI in hold (loop not yet pulled in)")
    resumed = await link.wait_for(lambda h: h.state != 6, 2e-6)
    after = link.state
    return resumed, after


@cocotb.test()
async def hold(dut):
    case = Case(dut, "hold")
    try:
        link = await start(case, data_ppm=300.0)

        # Acquire
        await link.wait_for(state_is(1), 20e-6)
        await link.run_for(6e-6)
        resumed, after = await hold_in(case, link, 1, 625, False)
        case.check(resumed and after == 1, f"acquire resumed after release (state {after})")

        # Lock, longer than a window
        if await link.wait_for(state_is(2, 5), LIMIT_S) and link.state == 2:
            await link.run_for(2e-6)
            if link.state == 2:
                resumed, after = await hold_in(case, link, 2, HOLD_WORDS, False)
                case.check(resumed and after == 2, f"lock resumed after release (state {after})")
            else:
                case.check(False, f"lock lasted 2 us for a hold (state {link.state})")
        else:
            case.check(False, f"lock reached (state {link.state})")

        # Adapt, longer than a window
        if await link.wait_for(state_is(3, 5), LIMIT_S) and link.state == 3:
            await link.run_for(4e-6)
            resumed, after = await hold_in(case, link, 3, HOLD_WORDS, True)
            case.check(resumed and after == 3, f"adapt resumed after release (state {after})")
        else:
            case.check(False, f"adapt reached (state {link.state})")

        # Mission, then back through a lock check
        if await link.wait_for(state_is(4, 5), LIMIT_S) and link.state == 4:
            await link.run_for(4e-6)
            resumed, after = await hold_in(case, link, 4, HOLD_WORDS, True)
            case.check(resumed and after == 2, f"release from mission checks lock first "
                                               f"(state {after})")
            back = await link.wait_for(state_is(4, 5), LIMIT_S)
            case.check(back and link.state == 4, f"mission again (state {link.state})")

            # Check the data after the return
            slips = link.slips
            errors = link.bit_errors
            rtl_before = bench.resolved(dut.prbs_errors)
            await link.run_for(2 * WINDOW_WORDS * 4 / link.ring_hz)
            synced = bench.resolved(dut.prbs_sync)
            rtl_after = bench.resolved(dut.prbs_errors)
            case.figures.update(slips_after=link.slips - slips, errors_after=link.bit_errors - errors)
            case.check(link.slips == slips, f"no slip over {2 * WINDOW_WORDS} words after the "
                                            f"return ({link.slips - slips})")
            case.check(link.bit_errors == errors, f"no bit error in the model's decisions "
                                                  f"({link.bit_errors - errors})")
            case.figures["prbs_errors_in_hold"] = rtl_before
            case.check(synced == 1 and rtl_after == rtl_before,
                       f"PRBS checker in sync with no new error after the return (sync {synced}, "
                       f"{rtl_before} errors counted in hold, {rtl_after - rtl_before} after)")
        else:
            case.check(False, f"mission reached (state {link.state})")
        drifts = [case.figures.get(f"drift_{name}_ui", 0.0) for name in ("adapt", "mission")]
        case.figures["largest_drift_ui"] = max(drifts)
        case.say(f"largest phase drift in a hold with the loop pulled in {max(drifts):.3f} UI")
    finally:
        case.finish()


# Calibration failure

@cocotb.test()
async def calibration_fails(dut):
    case = Case(dut, "calibration_fails")
    try:
        # Slow the ring so that its fastest code runs 5% below the target
        params = parameters.load(table())
        scale = 0.95 * 500e6 / float(np.max(ring.band_edges_hz(params.ring)))
        case.say(f"ring scale {scale:.4f}: band 15 at fine 255 runs 5% below 500 MHz")
        link = await start(case, scale, data_ppm=300.0)
        ended = await link.wait_for(state_is(2, 3, 4, 5), LIMIT_S)
        step = bench.resolved(dut.fail_step)
        case.figures.update(fail_step=step, fail_us=round((link.time_s - case.reset_release_s) * 1e6, 1))
        case.check(ended and link.state == 5, f"fail state reached (state {link.state})")
        case.check(step == 1, f"fail step names acquire ({step})")
        await link.run_for(4e-6)
        case.check(link.state == 5, f"fail state kept (state {link.state})")
    finally:
        case.finish()


# Lost lock in mission

@cocotb.test()
async def lost_lock(dut):
    case = Case(dut, "lost_lock")
    try:
        scale, _ = placement_scale(0.9)
        link, marks, _, _ = await train_case(case, 300.0, scale=scale)
        if link.state == 4:
            params = link.link.params.ring
            band, fine = link.codes["band"], link.codes["fine"]
            lsb_ppm = 1e6 * (ring.frequency_hz(params, band, 255) /
                             ring.frequency_hz(params, band, 0) - 1) / 255

            # Ramp the ring at a quarter of the fastest rate that the integrator can follow, so
            # that the loop tracks it with its votes within the balance limit
            fraction_bits = len(dut.cdr_loop.fraction)
            word_us = 4e6 / link.ring_hz
            slew = lsb_ppm / (1 << fraction_bits) / word_us
            toward_low = fine <= 127
            distance = fine if toward_low else 255 - fine
            rate = slew / 4 * (1 if toward_low else -1)
            reach_s = 1e-6 * distance * lsb_ppm / abs(rate)
            link.retune(drift_ppm_per_us=rate)
            case.say(f"ring drifts {rate:+.2f} ppm/us from fine {fine}, {distance} codes from "
                     f"its end (the integrator follows {slew:.2f} ppm/us)")

            # Follow the loop until the fine code reaches its end, then to lost lock
            slips = link.slips
            reached = []

            def follow(harness):
                if not reached and harness.codes["fine"] in (0, 255):
                    reached.append((harness.time_s, harness.slips))

            link.watchers.append(follow)
            lost = await link.wait_for(lambda h: h.state != 4, reach_s + LIMIT_S)
            link.watchers.remove(follow)
            end_fine = link.codes["fine"]
            case.figures.update(drift_ppm_per_us=round(rate, 3), end_fine=end_fine)
            if case.check(bool(reached), f"fine code reached its end ({end_fine})"):
                reach_us = (reached[0][0] - case.reset_release_s) * 1e6
                case.check(reached[0][1] == slips,
                           f"loop followed the ramp without a slip until the end at "
                           f"{reach_us:.1f} us ({reached[0][1] - slips} slips)")
            case.check(lost and link.state == 1 and end_fine in (0, 1, 254, 255),
                       f"lost lock flagged at fine {end_fine}, back to acquire "
                       f"(state {link.state})")
            back = await link.wait_for(state_is(4, 5), LIMIT_S)
            case.check(back and link.state == 4,
                       f"mission again at band {link.codes['band']} fine {link.codes['fine']} "
                       f"with the ramp still on (state {link.state})")
    finally:
        case.finish()


# Loop latency

# Bits of a word whose pairs 1 to 14 change, and whose last bit leaves the next word's first pair still
PLANTED_DATA = np.array([n % 2 for n in range(15)] + [0], dtype=np.uint8)


class PlantedVotes:
    """A link whose words carry no transition, except planted words that all vote one way"""

    def __init__(self, link):
        self.link = link
        self.planted = {}
        self.words = 0

    def __getattr__(self, name):
        return getattr(self.link, name)

    def word(self, *codes):
        word = dict(self.link.word(*codes))
        vote = self.planted.get(self.words)
        self.words += 1
        data = np.zeros(16, dtype=np.uint8) if vote is None else PLANTED_DATA.copy()
        edge = np.zeros(16, dtype=np.uint8)
        if vote == "late":
            edge[:15] = data[1:]
        elif vote == "early":
            edge[:15] = data[:15]
        word.update(data=data, edge=edge, sent=data.copy())
        return word


async def write_register(dut, address, value):
    await RisingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await RisingEdge(dut.ref_clk)
    dut.reg_write.value = 0


@cocotb.test()
async def loop_latency(dut):
    """Words from a word's votes to the first word that runs at the code they set"""
    case = Case(dut, "loop_latency")
    try:
        link = await start(case, data_ppm=0.0)
        probe = PlantedVotes(link.link)
        link.link = probe
        await link.run_for(1e-6)
        await write_register(dut, 0x00, 2)
        await link.run_for(2e-6)
        case.check(link.state == 2, f"lock written to STATE (state {link.state})")

        # Plant a word of late votes, then one of early votes, each after a write to FINE that
        # clears the integrator's fraction and the residue, and follow the fine code word by word
        fines = {}

        def follow(harness):
            fines[probe.words - 1] = harness.codes["fine"]

        link.watchers.append(follow)
        planted = {}
        for vote in ("late", "early"):
            await write_register(dut, 0x06, 128)
            await link.run_for(20 * 4 / link.ring_hz)
            planted[vote] = probe.words + 2
            probe.planted[planted[vote]] = vote
            await link.run_for(20 * 4 / link.ring_hz)
        link.watchers.remove(follow)

        latencies = {}
        for vote, sign in (("late", +1), ("early", -1)):
            word = planted[vote]
            before = fines[word]
            moved = [n for n in sorted(fines) if n > word and fines[n] != before]
            if case.check(bool(moved) and np.sign(fines[moved[0]] - before) == sign,
                          f"a word of {vote} votes moved the fine code from {before} "
                          f"({'none' if not moved else fines[moved[0]]})"):
                latencies[vote] = moved[0] - word
                case.say(f"{vote} votes of word {word} reach the fine code that runs word {moved[0]}")
        if len(latencies) == 2:
            case.figures["loop_latency_words"] = max(latencies.values())
            case.check(latencies["late"] == latencies["early"] <= LATENCY_LIMIT_WORDS,
                       f"loop latency {latencies['late']} words up and {latencies['early']} down, at most "
                       f"{LATENCY_LIMIT_WORDS}")
    finally:
        case.finish()


# Reset

OUTPUTS = ("reg_rdata", "main_code", "post_code", "band", "fine", "thr", "state", "fail_step",
           "locked", "prbs_sync", "prbs_errors")


def unknown_bits(dut):
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        for index, bit in enumerate(reversed(text)):
            if bit not in "01":
                found.add((name, index))
    return found


@cocotb.test()
async def reset(dut):
    case = Case(dut, "reset")
    try:
        link = await start(case, data_ppm=300.0)
        found = unknown_bits(dut)

        def follow(harness):
            found.update(unknown_bits(dut))

        link.watchers.append(follow)
        await link.run_for(4e-6)
        dut.rst_n.value = 0
        await link.run_for(0.2e-6)
        dut.rst_n.value = 1
        await link.run_for(4e-6)
        link.watchers.remove(follow)
        case.figures["unknown_outputs"] = len(found)
        names = sorted({name for name, _ in found})
        case.check(not found, f"{len(found)} unknown output bits after reset {names}")
    finally:
        case.finish()
