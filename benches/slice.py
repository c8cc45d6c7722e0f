#!/usr/bin/env python3
"""Slice benches: blocks and lane"""
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from support import kit, lane, spice  # noqa: E402
from support.spice import cpu_seconds  # noqa: E402


def log(text):
    print(text.replace("=", ":"), flush=True)


def figure(name, value):
    """Print a number as a figure; anything else is progress text."""
    if isinstance(value, (bool, int, float)) or hasattr(value, "dtype"):
        print(f"{name} = {float(value):.6g}", flush=True)
    else:
        log(f"{name}: {value}")


# Block runs at once. signoff grants a command bench one core of the machine, so the bench runs one ngspice at a
# time: with more, the runs of eight benches oversubscribe the eight cores, and each run's own CPU time grows (one
# ring run alone took 19.6 CPU seconds, 21.0 as one of 8 at once and 29.3 as one of 16, tt)
WORKERS = 1


def blocks(folder, full=True):
    """Every block measured at this corner.

    The ring search comes first, as the other runs take its codes. Those
    runs are independent of each other and could run WORKERS at once, each
    ngspice on one thread; their figures are gathered in a fixed order.
    full=False runs only what the model and training take.
    """
    from support import clocking, ffe, params, ring

    results = {}
    started = cpu_seconds()

    # Ring codes for 500 MHz
    log(f"blocks: ring search at {kit.corner()}")
    codes = ring.find_codes(folder / "ring_search")
    results.update(ring_band=codes["band"], ring_fine=codes["fine"], ring_freq_mhz=codes["freq"] / 1e6,
                   ring_alpha=codes["alpha"])
    band, fine = codes["band"], codes["fine"]

    parts = params.model_block_parts(folder, band, fine, demux=full, carry=full)
    if full:
        parts += [
            ("", lambda: {"ring_stage_gain": ring.stage_gain(folder / "stage_gain", band, fine)}),
            ("", lambda: ring.stage_loads(folder / "loads", band, fine)),
            ("", lambda: ffe.term_figures(folder / "term")),
            ("supply_", lambda: clocking.supply_impedance(folder / "supply")),
            ("clock_", lambda: clocking.clock_figures(folder / "clock")),
        ]
    results.update(params.run_parts(parts, WORKERS))
    log(f"blocks: {cpu_seconds() - started:.0f} CPU seconds with the block simulations")

    # Model parameters from this corner's own runs
    parameters, figures = params.measure(folder, codes, results, workers=WORKERS, vddr=full, carry=full)
    results.update({k if k in params.STEP_FIGURES else f"model_{k}": v for k, v in figures.items()})
    results.update(ring_figures(parameters))
    log(f"blocks: {cpu_seconds() - started:.0f} CPU seconds with the model's runs")

    # Train the logic on the model
    from support import training

    try:
        # The lane needs only the trained state, so it skips the further seeds' wander
        seeds = training.WANDER_SEEDS if full else training.WANDER_SEEDS[:1]
        trained = training.train(parameters, folder / "training", data_ppm=params.TRAINING_DATA_PPM,
                                 wander_seeds=seeds)
    except training.TrainingFailed as failed:
        # The block figures stand; the rows that need a trained logic get no figure, and so fail
        log(f"blocks: {failed}")
        results["training_failed"] = 1
        results["blocks_cpu_s"] = cpu_seconds() - started
        return results, parameters, None
    results["training_failed"] = 0
    for name in ("reset_to_mission_us", "reset_to_mission_plus_us", "reset_to_mission_minus_us",
                 "jtol_1mhz_uipp", "fine_distance"):
        results[name] = trained[name]
    if full:
        results.update(wander_uipp=trained["wander_uipp"], wander_seed=trained["wander_seed"])
        results.update({f"wander_seed{seed}_uipp": value for seed, value in trained["wander_seeds"].items()})
    results.update({f"trained_{k}": v for k, v in trained["codes"].items()})

    # Trained post code against the model's largest margin
    from model import adapt

    post = adapt.post_code_error(parameters, trained["codes"])
    results.update(post_code_error=post["post_code_error"], post_code_best=post["best_post"],
                   post_margin_loss_pct=post["loss_pct"])
    results["training_cpu_s"] = trained["cpu_seconds"]

    # Ring against vddr where the logic trained and at the top of its range
    if full:
        known = (results["model_ring_lane_band"], results["model_ring_lane_fine"],
                 results["model_ring_vddr_ppm_per_mv"])
        slopes, seconds = params.vddr_worst(folder / "vddr_worst", trained["codes"], results["ring_f_high"], known)
        results.update(ring_vddr_trained_ppm_per_mv=slopes["trained"], ring_vddr_top_ppm_per_mv=slopes["top"],
                       ring_vddr_worst_ppm_per_mv=max(slopes.values()), ring_vddr_worst_cpu_s=seconds)
    results["blocks_cpu_s"] = cpu_seconds() - started
    log(f"blocks: {results['blocks_cpu_s']:.0f} CPU seconds with training")
    return results, parameters, trained


def ring_figures(parameters):
    """Band overlap, fine step and fine span against the band step, from the model's ring table"""
    from model import parameters as loaded, ring

    table = loaded.load(parameters)
    overlap, band = ring.smallest_overlap_percent(table)
    excess, excess_band = ring.span_over_step_percent(table)
    steps = ring.fine_steps_ppm(table)
    return {"band_overlap_min_pct": overlap, "band_overlap_min_band": band,
            "fine_step_max_ppm": float(np.max(steps)), "fine_step_max_band": int(np.argmax(steps)),
            "fine_span_over_band_step_pct": excess, "fine_span_over_band_step_band": excess_band}


def model_margin(parameters, codes, comparison):
    """Sampling margin of the model on the lane's own bits, warm-up and instants

    The instants are taken in UI from the start of the first bit at the
    driver, which is where the model's x0 pulse starts too, so the model
    samples at exactly the lane's times. Neither side adds an offset.
    """
    from model import ffe

    bits = np.asarray(comparison["bits"], dtype=float)
    instants = np.asarray(comparison["instants_ui"], dtype=float)
    checked = np.asarray(comparison["checked_bits"], dtype=int)
    if instants.size == 0 or instants.size != checked.size:
        raise ValueError("the lane gave no instants, or not one for each checked bit")
    wave = ffe.y0_wave(parameters, bits.astype(np.uint8), codes["main"], codes["post"], periodic=False)
    levels = wave.at(instants)
    signs = 2 * bits[checked] - 1
    return float(np.min(levels * signs))


def margin_error_pct(model, lane):
    """Model's margin against the lane's, in percent of the lane's"""
    if not np.isfinite(model) or not np.isfinite(lane) or lane <= 0:
        raise ValueError(f"margins model {model!r} and lane {lane!r} cannot be compared")
    return 100 * abs(model - lane) / lane


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "lane", "lane_reset"):
        sys.exit("usage: slice.py blocks|lane|lane_reset")
    mode = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/slice/{mode}/{kit.corner()}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # The lane takes from the blocks part only what training needs; the blocks bench holds the other figures
    results, parameters, trained = blocks(folder, full=mode == "blocks")
    if trained is None and mode != "blocks":
        for name, value in results.items():
            figure(name, value)
        sys.exit(f"{mode}: the logic did not train on the model, so there is no trained state to run")
    if mode in ("lane", "lane_reset"):
        state = json.loads(Path(trained["trained"]).read_text())
        codes = state["codes"]
        log(f"lane: the logic's codes main {codes['main']}, post {codes['post']}, band {codes['band']}, "
            f"fine {codes['fine']}, threshold {codes['thr']}")

        # Sample at the data samplers' own decision instant, from the aperture run, and place the driver on the
        # model's eye centre for the lane's bits
        aperture = results["sampler_aperture_centre_ps"] * 1e-12
        latency, height = lane.model_eye_centre(parameters, codes, lane.sent_bits())
        results["model_eye_mv"] = height * 1e3
        log(f"lane: the model's eye centre at y0 lies {latency * 1e12:.1f} ps after a bit leaves the driver, "
            f"its pattern eye {height * 1e3:.1f} mV")
    if mode == "lane_reset":
        results.update(lane.run_reset_case(folder / "reset_run", state, aperture, latency, log=log))
    if mode == "lane":
        started = cpu_seconds()
        found = lane.run_lane(folder / "lane_run", state, aperture, latency, log=log)
        comparison = found.pop("comparison")
        results.update(found)
        log(f"lane: {cpu_seconds() - started:.0f} CPU seconds with the simulations")

        # Ring in the lane against the model that training used, at the logic's codes
        from model import ring

        lane_hz = 500e6 * (1 + results.pop("ring_error_ppm") * 1e-6)
        model_hz = ring.frequency_hz(parameters, codes["band"], codes["fine"])
        results["ring_offset_ppm"] = (lane_hz / 500e6 - 1) * 1e6
        results["ring_model_mhz"] = model_hz / 1e6
        results["ring_error_ppm"] = (lane_hz / model_hz - 1) * 1e6
        log(f"lane: ring at {lane_hz / 1e6:.4f} MHz at the logic's codes, the model gives "
            f"{model_hz / 1e6:.4f} MHz")

        # Model against transistors on the same bits and instants
        model = model_margin(parameters, codes, comparison)
        measured = float(comparison["lane_margin_v"])
        results["model_margin_mv"] = model * 1e3
        results["lane_margin_mv"] = measured * 1e3
        results["margin_error_pct"] = margin_error_pct(model, measured)
        log(f"lane: sampling margin {measured * 1e3:.1f} mV in transistors, {model * 1e3:.1f} mV in "
            f"the model")
    for name, value in results.items():
        figure(name, value)
    for line in spice.costliest(root=folder):
        log(f"costliest run: {line}")
    spice.write_runs(folder / "runs.json", root=folder)
    figure("cpu_seconds", cpu_seconds())


if __name__ == "__main__":
    main()
