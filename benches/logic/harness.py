"""Analog stand-in for the logic"""
import copy

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, Timer

import model.link
import model.parameters

REF_PERIOD_NS = 8
WORD_CLOCK_LAG_S = 0.1e-9
# The codes are read 0.1 ns after the word clock rises, as the DAC sees them, because a code that
# the logic sets on that edge moves the ring from the start of the word
CODE_READ_S = 0.2e-9
STATES = {0: "reset", 1: "acquire", 2: "lock", 3: "adapt", 4: "mission", 5: "fail", 6: "hold"}
RESET_CODES = dict(main=24, post=13, band=8, fine=128, thr=16)
CODE_PORTS = dict(main="main_code", post="post_code", band="band", fine="fine", thr="thr")
HALF_WEIGHTS = 1 << np.arange(8)


class HarnessError(RuntimeError):
    pass


def scaled_parameters(params, scale):
    """Parameters with the ring's frequency multiplied by scale at every code"""
    if isinstance(params, dict):
        table = copy.deepcopy(params)
    else:
        raise HarnessError("scaled_parameters needs the parameter dictionary")
    table["ring"]["freq_hz"] = [[f * scale for f in row] for row in table["ring"]["freq_hz"]]
    return model.parameters.load(table)


def resolved(handle):
    """Integer value of a port, or None while any bit is X or Z"""
    # Read the bit string straight from the simulator, because building a LogicArray for
    # every port of every word costs more than the RTL's own simulation.
    try:
        return int(handle._handle.get_signal_val_binstr(), 2)
    except ValueError:
        return None


class Harness:
    """Drives the recovered clocks, the reference and the demux outputs from a Link"""

    def __init__(self, dut, params, stride=64, **link_options):
        self.dut = dut
        self.table = params
        self.link_options = dict(link_options)
        self.scale = 1.0
        self.link = model.link.Link(scaled_parameters(params, 1.0), **self.link_options)
        self.pending_link = None
        self.pending_scale = None
        self.stride = stride
        self.trace = []
        self.words = 0
        self.time_s = 0.0
        self.codes = dict(RESET_CODES)
        self.state = 0
        self.phase_ui = 0.0
        self.unwrapped_ui = 0.0
        self.slip_base = 0
        self.ring_hz = 0.0
        self.last = None
        self.watchers = []
        self.bit_errors = 0
        self.slips = 0
        self.running = False
        self._task = None
        self._ref = None

    # Clocks and data

    def start(self):
        """Start the reference and the ring words"""
        for name in ("clk250", "clk125", "ref_clk"):
            getattr(self.dut, name).value = 0
        self.dut.data_in.value = 0
        self.dut.edge_in.value = 0
        self.dut.err_in.value = 0
        self._ref = Clock(self.dut.ref_clk, REF_PERIOD_NS, unit="ns", impl="gpi")
        self._ref.start(start_high=False)
        self.running = True
        self._task = cocotb.start_soon(self._run())

    def stop(self):
        self.running = False
        if self._task is not None:
            self._task.cancel()
        if self._ref is not None:
            self._ref.stop()

    def _read_codes(self):
        codes = {}
        for key, port in CODE_PORTS.items():
            value = resolved(getattr(self.dut, port))
            if value is None:
                if resolved(self.dut.rst_n) == 1:
                    raise HarnessError(f"{port} is unknown out of reset at word {self.words}")
                value = RESET_CODES[key]
            codes[key] = value
        state = resolved(self.dut.state)
        self.state = -1 if state is None else state
        return codes

    async def _run(self):
        origin = get_sim_time("fs")
        now = origin
        held = None

        async def until(seconds):
            nonlocal now
            target = origin + round(seconds * 1e15)
            if target <= now:
                raise HarnessError(f"edge at {seconds * 1e9:.6f} ns is not after the last edge")
            await Timer(target - now, unit="fs")
            now = target

        clk250 = self.dut.clk250
        clk125 = self.dut.clk125
        while self.running:
            # Start the word on the recovered clocks
            start = self.time_s
            clk250.value = 1
            await until(start + WORD_CLOCK_LAG_S)
            clk125.value = 1
            await until(start + CODE_READ_S)

            # Read the codes that the word clock has just set and advance the link one word
            if self.pending_link is not None:
                if self.pending_scale is not None:
                    self.pending_link.take_ring(self.link, self.pending_scale)
                self.link, self.pending_link = self.pending_link, None
                self.slip_base = self.slips
            self.codes = self._read_codes()
            codes = self.codes
            word = self.link.word(codes["main"], codes["post"], codes["band"], codes["fine"],
                                  codes["thr"])
            self.last = word
            self.ring_hz = float(word["ring_hz"])
            period = 1.0 / self.ring_hz
            self.phase_ui = float(word["phase_ui"])
            self.slips = self.slip_base + int(word["slips"])
            self.unwrapped_ui = self.phase_ui + self.slips
            self.bit_errors += int(np.count_nonzero(word["data"] != word["sent"]))
            data = np.asarray(word["data"], dtype=np.int64)
            edge = np.asarray(word["edge"], dtype=np.int64)
            err = np.asarray(word["err"], dtype=np.int64)
            early = (int(data[:8] @ HALF_WEIGHTS), int(edge[:8] @ HALF_WEIGHTS),
                     int(err[0] | err[1] << 1))
            late = (int(data[8:] @ HALF_WEIGHTS), int(edge[8:] @ HALF_WEIGHTS),
                    int(err[2] | err[3] << 1))
            if self.words % self.stride == 0:
                self.record()
            for watcher in list(self.watchers):
                watcher(self)

            # Drive the rest of the word's four ring periods
            await until(start + period)
            clk250.value = 0
            if held is not None:
                self._launch(held)
            await until(start + 2 * period)
            clk250.value = 1
            await until(start + 2 * period + WORD_CLOCK_LAG_S)
            clk125.value = 0
            await until(start + 3 * period)
            clk250.value = 0
            self._launch(early)
            held = late
            self.time_s = start + 4 * period
            self.words += 1
            await until(self.time_s)

    def _launch(self, half):
        self.dut.data_in.value = half[0]
        self.dut.edge_in.value = half[1]
        self.dut.err_in.value = half[2]

    # Model changes

    def retune(self, scale=None, phase_ui=None, carry_ring=True, **options):
        """Swap in a link at the present phase, or at phase_ui, from the next word

        The new link carries on the ring's response to its earlier code
        changes unless carry_ring is false, when the ring starts settled.
        """
        previous = self.scale
        if scale is not None:
            self.scale = scale
        self.pending_scale = self.scale / previous if carry_ring else None
        self.link_options.update(options)
        self.link_options["start_phase_ui"] = self.phase_ui if phase_ui is None else phase_ui
        self.pending_link = model.link.Link(scaled_parameters(self.table, self.scale),
                                            **self.link_options)

    # Trace

    def record(self):
        self.trace.append(dict(time_us=round(self.time_s * 1e6, 4), state=self.state,
                               band=self.codes["band"], fine=self.codes["fine"],
                               post=self.codes["post"], thr=self.codes["thr"],
                               phase_ui=round(self.phase_ui, 4)))

    def ring_ppm(self, data_ppm):
        """Ring frequency against the data's rate, in ppm"""
        target = 500e6 * (1 + data_ppm * 1e-6)
        return (self.ring_hz / target - 1) * 1e6

    # Waiting

    async def wait_for(self, predicate, limit_s):
        """Run until predicate holds at a word or limit_s passes, and say which"""
        event = Event()
        deadline = self.time_s + limit_s
        outcome = []

        def watch(harness):
            if predicate(harness):
                outcome.append(True)
                event.set()
            elif harness.time_s >= deadline:
                outcome.append(False)
                event.set()

        self.watchers.append(watch)
        try:
            await event.wait()
        finally:
            self.watchers.remove(watch)
        return outcome[0]

    async def run_for(self, seconds):
        await self.wait_for(lambda harness: False, seconds)
