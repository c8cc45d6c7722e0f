"""Word-level link model"""
import math

import numpy as np

from model import eye, ffe, parameters, ring

WORD_BITS = 16
DATA_SAMPLERS = parameters.DATA_SAMPLERS
ERROR_BITS = np.array([0, 4, 8, 12])
PRBS7_PERIOD = 127
PRBS7_SEED = 0x7F

# Random jitter is drawn in blocks so that a word costs no generator call of its own
NOISE_BLOCK = 2 * WORD_BITS * 1024

RESET_MAIN = 24
RESET_POST = 13


def prbs7(seed=PRBS7_SEED):
    """One period of PRBS7 from x^7 + x^6 + 1, b[n] = b[n-6] ^ b[n-7]

    The register holds the last seven bits, newest in bit 0, so the seed's
    bits act as b[-1] (bit 0) back to b[-7] (bit 6).
    """
    if not 0 < int(seed) < 1 << 7:
        raise ValueError(f"seed {seed} is not a nonzero 7-bit value")
    state = int(seed)
    bits = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    for n in range(PRBS7_PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def _finite(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


class Link:
    """The receive slice, word by word, against PRBS7 data

    The data carries data_ppm of frequency offset, Gaussian random jitter of
    rj_ui_rms on every decision instant and sinusoidal jitter of sj_ui_pp at
    sj_hz (the data lags by sj_ui_pp / 2 * sin(2 pi sj_hz t)). The ring
    starts settled at its first word's codes, follows every later code change
    through the ring's step response, and drifts by drift_ppm_per_us from
    time zero. Phase zero puts the decision instants at the eye centre of y0
    at the tap codes (main, post) given here, and that time reference stays
    put when the codes change.
    """

    def __init__(self, params, data_ppm=300.0, rj_ui_rms=0.02, sj_ui_pp=0.0, sj_hz=1e6, seed=1,
                 start_phase_ui=0.0, drift_ppm_per_us=0.0, main=RESET_MAIN, post=RESET_POST):
        self.params = parameters.load(params)
        self.data_ppm = _finite("data_ppm", data_ppm)
        self.rj_ui_rms = _finite("rj_ui_rms", rj_ui_rms)
        self.sj_ui_pp = _finite("sj_ui_pp", sj_ui_pp)
        self.sj_hz = _finite("sj_hz", sj_hz)
        self.drift_ppm_per_us = _finite("drift_ppm_per_us", drift_ppm_per_us)
        start_phase_ui = _finite("start_phase_ui", start_phase_ui)
        if self.rj_ui_rms < 0 or self.sj_ui_pp < 0:
            raise ValueError("jitter amplitudes must not be negative")
        if self.sj_hz <= 0:
            raise ValueError(f"sj_hz {sj_hz} must be positive")
        if self.data_ppm <= -1e6:
            raise ValueError(f"data_ppm {data_ppm} leaves no data rate")

        # Data pattern and its y0
        self.bits = prbs7()
        self.response = ffe.Response(self.params, self.bits)
        self.samples_per_ui = self.response.samples_per_ui
        self.ui_s = self.params.ui_s / (1 + self.data_ppm * 1e-6)

        # Fix the time reference at the eye centre of the starting codes
        self.centre_ui = eye.pattern_eye(self.response.wave(main, post))["centre_ui"]
        self._aperture_s = self.params.sampler.aperture_centre_s
        self._clock_s = (self.centre_ui + start_phase_ui) * self.ui_s - self._aperture_s
        self._count = 0

        # Sampler offsets in instant order, data then edge
        sampler = self.params.sampler
        self._offsets = np.concatenate([np.tile(sampler.data_offset_v, WORD_BITS // DATA_SAMPLERS),
                                        np.tile(sampler.edge_offset_v, WORD_BITS // DATA_SAMPLERS)])
        self._steps = np.arange(WORD_BITS, dtype=float)

        self._rng = np.random.default_rng(seed)
        self._noise = np.empty(0)
        self._used = 0
        self._ring_cache = {}

        # Take the step response on the nominal word, because the ring stays within a few percent of it
        self.ring_response = ring.StepResponse(self.params.ring.step, WORD_BITS * self.params.ui_s)

    @property
    def time_s(self):
        """Time of the next word's first data clock edge"""
        return self._clock_s

    def _codes_hz(self, band, fine):
        key = (band, fine)
        if key not in self._ring_cache:
            self._ring_cache[key] = ring.frequency_hz(self.params.ring, band, fine)
        return self._ring_cache[key]

    def _drift(self):
        return 1 + self.drift_ppm_per_us * 1e-6 * (self._clock_s * 1e6)

    def ring_hz(self, band, fine):
        """Settled ring frequency at the codes in the lane's supply network, drift to now included"""
        return self._codes_hz(band, fine) * self._drift()

    def take_ring(self, other, scale=1.0):
        """Carry on the ring's response to its code changes from another link

        scale is this link's ring frequency over the other's at the same codes.
        """
        self.ring_response.take(other.ring_response, scale)

    def period_s(self, band, fine):
        """Ring period at the codes, as ring_hz"""
        return 1.0 / self.ring_hz(band, fine)

    def _jitter(self):
        if self._used + 2 * WORD_BITS > self._noise.size:
            self._noise = self._rng.standard_normal(NOISE_BLOCK)
            self._used = 0
        draw = self._noise[self._used:self._used + 2 * WORD_BITS]
        self._used += 2 * WORD_BITS
        return draw

    def word(self, main, post, band, fine, thr):
        """Advance one word (four ring periods) and return its decisions

        data[i] is decided at the i-th data clock edge plus the aperture
        centre, edge[i] an eighth of a ring period later, and err[j] with
        data[4j]. index[i] is the number of the bit whose eye data[i] samples
        (sinusoidal jitter included, random jitter not) and sent[i] its value,
        so a repeated or skipped number marks a slip. phase_ui is the phase of
        data[0] against the eye centre (+ = late) before jitter, wrapped to
        [-0.5, 0.5), and slips the whole UIs it has gained since the start.
        time_s is the word's first data clock edge. ring_hz is the ring's mean
        frequency over the word, which sets its edges, and settled_hz the
        frequency that the codes would settle to.
        """
        wave = self.response.wave(main, post).values
        threshold = self.params.threshold_volts(thr)
        settled = self._codes_hz(parameters.checked_code("band", band, parameters.BANDS),
                                 parameters.checked_code("fine", fine, parameters.FINE_CODES))
        hz = self.ring_response.advance(settled) * self._drift()

        # Data instants a quarter period apart, edges an eighth later
        quarter = 0.25 / hz
        clock = self._clock_s + self._steps * quarter
        decide = clock + self._aperture_s
        times = np.concatenate([decide, decide + quarter / 2])

        # Place each instant against the eye centres of the data
        nominal = times / self.ui_s - self.centre_ui
        position = nominal
        if self.sj_ui_pp:
            position = nominal - 0.5 * self.sj_ui_pp * np.sin(2 * np.pi * self.sj_hz * times)
        index = np.rint(position[:WORD_BITS]).astype(np.int64)
        sent = self.bits[index % PRBS7_PERIOD]
        if self.rj_ui_rms:
            position = position + self.rj_ui_rms * self._jitter()

        # Sample y0 between its grid points
        grid = (position + self.centre_ui) * self.samples_per_ui
        below = np.floor(grid)
        fraction = grid - below
        below = below.astype(np.int64) % wave.size
        y0 = wave[below] * (1 - fraction) + wave[(below + 1) % wave.size] * fraction

        # Decide
        decisions = (y0 + self._offsets > 0).astype(np.uint8)
        err = (y0[ERROR_BITS] - threshold > 0).astype(np.uint8)

        # Report the phase before jitter, then advance
        unwrapped = float(nominal[0]) - self._count
        phase = (unwrapped + 0.5) % 1.0 - 0.5
        result = dict(data=decisions[:WORD_BITS], edge=decisions[WORD_BITS:], err=err,
                      ring_hz=hz, settled_hz=settled * self._drift(), phase_ui=phase,
                      time_s=float(clock[0]), sent=sent, index=index,
                      slips=int(round(unwrapped - phase)))
        self._count += WORD_BITS
        self._clock_s = float(clock[-1]) + quarter
        return result
