"""Link model parameters"""
import copy
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MAIN_CODES = 32
POST_CODES = 32
THRESHOLD_CODES = 64
BANDS = 16
FINE_CODES = 256
DATA_SAMPLERS = 4
EDGE_SAMPLERS = 4

# A weight of the wrong sign smaller than this fraction of the table's largest is taken as zero
WEIGHT_SIGN_SLACK = 1e-3

# Bounds of the ring's step response, past which an entry is taken to be in the wrong unit. A step at ss
# overshoots to about 3.4 times its change for a few ns, as the trims move ahead of the tail (blocks bench,
# development run, schematic)
STEP_FRACTION_LIMIT = 5.0
STEP_LONGEST_S = 10e-6


@dataclass(frozen=True)
class Waveform:
    dt_s: float
    volts: np.ndarray

    @property
    def times(self):
        return np.arange(self.volts.size) * self.dt_s

    @property
    def duration_s(self):
        return (self.volts.size - 1) * self.dt_s


@dataclass(frozen=True)
class Transfer:
    in_v: np.ndarray
    out_v: np.ndarray


@dataclass(frozen=True)
class Sampler:
    aperture_centre_s: float
    aperture_width_s: float
    offset_v: np.ndarray

    @property
    def data_offset_v(self):
        return self.offset_v[:DATA_SAMPLERS]

    @property
    def edge_offset_v(self):
        return self.offset_v[DATA_SAMPLERS:]


@dataclass(frozen=True)
class Threshold:
    codes: np.ndarray
    volts: np.ndarray


@dataclass(frozen=True)
class Step:
    time_s: np.ndarray
    fraction: np.ndarray
    slow_tau_s: float


@dataclass(frozen=True)
class Offset:
    band: int
    fine: int
    ppm: float


@dataclass(frozen=True)
class Ring:
    tail_fine0_a: np.ndarray
    tail_fine255_a: np.ndarray
    freq_current_a: np.ndarray
    freq_hz: np.ndarray
    supply_offsets: tuple
    step: Step | None = None

    def tail_a(self, band, fine):
        """Tail current on the line between the band's fine 0 and fine 255"""
        low, high = self.tail_fine0_a[band], self.tail_fine255_a[band]
        return float(low + (high - low) * fine / (FINE_CODES - 1))


@dataclass(frozen=True)
class Parameters:
    corner: str
    source: str
    ui_s: float
    x0_pulse: Waveform
    line: Transfer
    main_tap: Transfer
    post_tap: Transfer
    main_step: Waveform
    post_step: Waveform
    main_weight: np.ndarray
    post_weight: np.ndarray
    sampler: Sampler
    threshold: Threshold
    ring: Ring

    def threshold_volts(self, code):
        """Error threshold in volts at a code"""
        return float(self.threshold.volts[checked_code("thr", code, THRESHOLD_CODES)])


def checked_code(name, code, count):
    """Code as an int, raising when it is not an integer in [0, count)"""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"{name} code must be an integer, not {code!r}")
    if not 0 <= code < count:
        raise ValueError(f"{name} code {code} lies outside 0 to {count - 1}")
    return int(code)


def _entry(table, key, where):
    name = f"{where}.{key}" if where else key
    if not isinstance(table, dict):
        raise ValueError(f"{where or 'parameters'} must be a JSON object")
    if key not in table:
        raise ValueError(f"parameter {name} is missing")
    return table[key], name


def _number(table, key, where=""):
    value, name = _entry(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"parameter {name} must be finite, not {value}")
    return float(value)


def _positive(table, key, where=""):
    value = _number(table, key, where)
    if value <= 0:
        name = f"{where}.{key}" if where else key
        raise ValueError(f"parameter {name} must be positive, not {value}")
    return value


def _integer(table, key, where, count):
    value, name = _entry(table, key, where)
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"parameter {name} must be an integer, not {value!r}")
    if not 0 <= value < count:
        raise ValueError(f"parameter {name} {value} lies outside 0 to {count - 1}")
    return int(value)


def _text(table, key):
    value, name = _entry(table, key, "")
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"parameter {name} must be a non-empty string")
    return value


def _vector(table, key, where="", length=None, minimum=1):
    values, name = _entry(table, key, where)
    if not isinstance(values, (list, tuple, np.ndarray)) or np.asarray(values, dtype=object).ndim != 1:
        raise ValueError(f"parameter {name} must be a list of numbers")
    if any(isinstance(v, bool) or not isinstance(v, (int, float, np.integer, np.floating))
           for v in values):
        raise ValueError(f"parameter {name} holds an entry that is not a number")
    array = np.array(values, dtype=float)
    if length is not None and array.size != length:
        raise ValueError(f"parameter {name} has {array.size} entries, expected {length}")
    if array.size < minimum:
        raise ValueError(f"parameter {name} has {array.size} entries, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"parameter {name} holds NaN or infinite values")
    array.setflags(write=False)
    return array


def _matrix(table, key, where, rows, columns):
    values, name = _entry(table, key, where)
    if not isinstance(values, (list, tuple)) or len(values) != rows:
        raise ValueError(f"parameter {name} must hold {rows} rows")
    array = np.vstack([_vector({key: row}, key, where, columns) for row in values])
    array.setflags(write=False)
    return array


def _waveform(table, key, sign=0):
    block, name = _entry(table, key, "")
    dt = _positive(block, "dt_s", name)
    volts = _vector(block, "volts", name, minimum=2)

    # Check that a pulse peaks positive
    if not sign and np.max(volts) <= -np.min(volts):
        raise ValueError(f"parameter {name}.volts does not peak positive")

    # Check the settled step's direction
    if sign and np.sign(volts[-1] - volts[0]) != sign:
        direction = "rise" if sign > 0 else "fall"
        raise ValueError(f"parameter {name}.volts must {direction} from its first to its last sample")
    return Waveform(dt, volts)


def _transfer(table, key, slope):
    block, name = _entry(table, key, "")
    in_v = _vector(block, "in_v", name, minimum=3)
    out_v = _vector(block, "out_v", name, in_v.size)

    # Demand a sorted input that spans zero
    if np.any(np.diff(in_v) <= 0):
        raise ValueError(f"parameter {name}.in_v is not strictly increasing")
    if not in_v[0] < 0 < in_v[-1]:
        raise ValueError(f"parameter {name}.in_v must run from below zero to above it")

    # Demand a monotonic output in the stated direction
    steps = np.diff(out_v) * slope
    if np.any(steps < 0) or not np.any(steps > 0):
        direction = "increasing" if slope > 0 else "decreasing"
        raise ValueError(f"parameter {name}.out_v is not monotonically {direction}")
    return Transfer(in_v, out_v)


def _weights(table, key, sign):
    weights = _vector(table, key, length=MAIN_CODES if key == "main_weight" else POST_CODES)
    largest = np.max(np.abs(weights))
    if largest == 0 or np.max(weights * sign) <= 0:
        raise ValueError(f"parameter {key} holds no weight of the expected sign")
    if np.min(weights * sign) < -WEIGHT_SIGN_SLACK * largest:
        expected = "positive" if sign > 0 else "negative"
        raise ValueError(f"parameter {key} holds a weight that is not {expected}")
    return weights


def _sampler(table):
    block, name = _entry(table, "sampler", "")
    centre = _number(block, "aperture_centre_s", name)
    width = _number(block, "aperture_width_s", name)
    if width < 0:
        raise ValueError(f"parameter {name}.aperture_width_s must not be negative")
    offsets = _vector(block, "offset_v", name, DATA_SAMPLERS + EDGE_SAMPLERS)
    return Sampler(centre, width, offsets)


def _threshold(table):
    block, name = _entry(table, "threshold", "")
    codes = _vector(block, "codes", name, THRESHOLD_CODES)
    if not np.array_equal(codes, np.arange(THRESHOLD_CODES)):
        raise ValueError(f"parameter {name}.codes must be 0 to {THRESHOLD_CODES - 1} in order")
    volts = _vector(block, "volts", name, THRESHOLD_CODES)
    if np.any(np.diff(volts) < 0) or volts[-1] <= volts[0]:
        raise ValueError(f"parameter {name}.volts is not monotonically increasing")
    return Threshold(codes.astype(int), volts)


def _ring(table):
    block, name = _entry(table, "ring", "")
    low = _vector(block, "tail_fine0_a", name, BANDS)
    high = _vector(block, "tail_fine255_a", name, BANDS)
    currents = _vector(block, "freq_current_a", name, minimum=2)
    freqs = _matrix(block, "freq_hz", name, BANDS, currents.size)

    # Tail current rises with fine code in every band
    if np.any(low <= 0):
        raise ValueError(f"parameter {name}.tail_fine0_a holds a current that is not positive")
    if np.any(high <= low):
        raise ValueError(f"parameter {name}.tail_fine255_a is not above tail_fine0_a in every band")

    # Frequency rises with tail current in every band, and with band at every current
    if currents[0] <= 0 or np.any(np.diff(currents) <= 0):
        raise ValueError(f"parameter {name}.freq_current_a is not positive and strictly increasing")
    if np.any(freqs <= 0) or np.any(np.diff(freqs, axis=1) <= 0):
        raise ValueError(f"parameter {name}.freq_hz is not positive and strictly increasing with current")
    if np.any(np.diff(freqs, axis=0) < 0):
        raise ValueError(f"parameter {name}.freq_hz falls with band")

    ring = Ring(low, high, currents, freqs, (), _step(block, name))
    return Ring(low, high, currents, freqs, _offsets(block, name, ring), ring.step)


def _offsets(ring, where, table):
    """The supply offsets measured in the lane's network, one or two, at distinct tail currents"""
    block, name = _entry(ring, "supply_offsets", where)
    if not isinstance(block, list) or not 1 <= len(block) <= 2:
        raise ValueError(f"parameter {name} must be a list of one or two offsets")
    offsets = []
    for k, entry in enumerate(block):
        if not isinstance(entry, dict):
            raise ValueError(f"parameter {name}[{k}] must be a JSON object with band, fine and ppm")
        at = f"{name}[{k}]"
        offsets.append(Offset(_integer(entry, "band", at, BANDS), _integer(entry, "fine", at, FINE_CODES),
                              _number(entry, "ppm", at)))
    currents = [table.tail_a(entry.band, entry.fine) for entry in offsets]
    if len(currents) == 2 and math.isclose(currents[0], currents[1], rel_tol=1e-6):
        raise ValueError(f"parameter {name} holds two offsets at one tail current")
    return tuple(sorted(offsets, key=lambda entry: table.tail_a(entry.band, entry.fine)))


def _step(ring, where):
    block, name = _entry(ring, "step", where)
    if not isinstance(block, dict):
        raise ValueError(f"parameter {name} must be a JSON object with time_s, fraction and slow_tau_s")
    times = _vector(block, "time_s", name)
    fractions = _vector(block, "fraction", name, times.size)
    tau = _positive(block, "slow_tau_s", name)

    # Times after the code change, rising, within the longest response the model takes
    if times[0] <= 0 or np.any(np.diff(times) <= 0):
        raise ValueError(f"parameter {name}.time_s must be positive and strictly increasing")
    if times[-1] > STEP_LONGEST_S or tau > STEP_LONGEST_S:
        raise ValueError(f"parameter {name} runs past {STEP_LONGEST_S * 1e6:g} us "
                         f"(time_s ends at {times[-1]:g} s, slow_tau_s {tau:g} s): not in seconds?")
    if np.any(np.abs(fractions) > STEP_FRACTION_LIMIT):
        raise ValueError(f"parameter {name}.fraction leaves +-{STEP_FRACTION_LIMIT:g} of the final change: "
                         f"not a fraction?")
    return Step(times, fractions, tau)


def load(source):
    """Validated Parameters from a JSON file's path, a dict or a Parameters"""
    if isinstance(source, Parameters):
        return source
    if isinstance(source, (str, Path)):
        with open(source, encoding="utf-8") as handle:
            table = json.load(handle)
    elif isinstance(source, dict):
        table = copy.deepcopy(source)
    else:
        raise ValueError(f"parameters must come from a path or a dict, not {type(source).__name__}")

    return Parameters(
        corner=_text(table, "corner"),
        source=_text(table, "source"),
        ui_s=_positive(table, "ui_s"),
        x0_pulse=_waveform(table, "x0_pulse"),
        line=_transfer(table, "line", +1),
        main_tap=_transfer(table, "main_tap", +1),
        post_tap=_transfer(table, "post_tap", -1),
        main_step=_waveform(table, "main_step", +1),
        post_step=_waveform(table, "post_step", -1),
        main_weight=_weights(table, "main_weight", +1),
        post_weight=_weights(table, "post_weight", -1),
        sampler=_sampler(table),
        threshold=_threshold(table),
        ring=_ring(table),
    )
