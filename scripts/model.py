"""Model of the Suntrim calibration: trim steps, ring period, the counted window and the search.

    trim array     I(code) = Iu (B + sum_k c_k 2^k (1 + e_k))
    ring           T(I) = Q / I + t0
    window         count = floor(64 us / T + phase)
    search         from the top bit, a count of 130 or more clears the trial bit
    track          130 or more lowers the held code by one and 125 or less raises it, 126 to
                   129 ends, and the N-th window out of the band hands over to a search
"""

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

BITS = 6
CODES = 1 << BITS
START_CODE = 1 << (BITS - 1)
CLOCK_HZ = 1e6
WINDOW_CYCLES = 64
TARGET_COUNT = 128
CLEAR_COUNT = 130
RAISE_COUNT = 125
TRACK_WINDOWS = 4
TARGET_HZ = TARGET_COUNT * CLOCK_HZ / WINDOW_CYCLES
SYNC_CYCLES = 2
STARTUP_CYCLES = 20
PRESET_CYCLES = 2
SETTLE_CYCLES = 8
READ_CYCLES = 2

# slope of log f against log I near 2 MHz, from T = Q / I + t0 over the corners
RING_CURRENT_EXPONENT = 1.06


def bits(code):
    return np.array([(code >> k) & 1 for k in range(BITS)], dtype=float)


@dataclass
class TrimArray:
    """I(code) = Iu (B + sum_k c_k 2^k (1 + e_k)).

    Iu is the mean unit current over the 63 switched units, B the base in units, and e_k the
    error of bit group k against its 2^k units.
    """

    unit: float
    base: float
    errors: np.ndarray

    @classmethod
    def fit(cls, currents):
        currents = np.asarray(currents, dtype=float)
        if currents.shape != (CODES,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
            raise ValueError(f"a trim fit needs {CODES} positive currents")
        unit = (currents[-1] - currents[0]) / (CODES - 1)
        if unit <= 0:
            raise ValueError("the current at code 63 is not above that at code 0")
        weights = 2.0 ** np.arange(BITS)
        groups = currents[(1 << np.arange(BITS))] - currents[0]
        return cls(float(unit), float(currents[0] / unit), groups / (unit * weights) - 1)

    def current(self, code):
        weights = 2.0 ** np.arange(BITS) * (1 + self.errors)
        return self.unit * (self.base + float(bits(code) @ weights))

    def currents(self):
        return np.array([self.current(code) for code in range(CODES)])

    def worst_residual_pct(self, currents):
        return float(np.max(np.abs(self.currents() / np.asarray(currents, dtype=float) - 1)) * 100)


@dataclass
class Ring:
    """T = Q / I + t0.

    Q is the charge moved per period (N C (2 VDD - Vtn' - |Vtp'|)) and t0 the part of the
    period that the current does not set (the squaring stage and the switching edges).
    """

    charge: float
    fixed: float

    @classmethod
    def fit(cls, currents, frequencies):
        currents = np.asarray(currents, dtype=float)
        periods = 1 / np.asarray(frequencies, dtype=float)
        if currents.size < 2 or np.any(currents <= 0) or np.any(periods <= 0):
            raise ValueError("a ring fit needs two or more positive points")
        charge, fixed = np.polyfit(1 / currents, periods, 1)
        return cls(float(charge), float(fixed))

    def period(self, current):
        return self.charge / np.asarray(current, dtype=float) + self.fixed

    def frequency(self, current):
        return 1 / self.period(current)

    def worst_error_pct(self, currents, frequencies):
        model = self.frequency(currents)
        return float(np.max(np.abs(model / np.asarray(frequencies) - 1)) * 100)


def window_count(frequency, phase=0.0):
    """Rising ring edges counted in one window; phase is where the first edge falls, 0 to 1."""
    return int(math.floor(frequency * WINDOW_CYCLES / CLOCK_HZ + phase))


def search(frequency_of_code, phase=0.0):
    """Successive approximation from the top bit: a count of CLEAR_COUNT or more clears the trial bit.

    phase is the window phase of every step, or a sequence of one phase for each step.
    """
    phases = np.broadcast_to(np.asarray(phase, dtype=float), (BITS,))
    code = 0
    for step, bit in enumerate(reversed(range(BITS))):
        trial = code | (1 << bit)
        if window_count(frequency_of_code(trial), phases[step]) < CLEAR_COUNT:
            code = trial
    return code


def search_trials(code):
    """Trial codes of the six steps of a search that ends at code."""
    return [(code >> (bit + 1) << (bit + 1)) | (1 << bit) for bit in reversed(range(BITS))]


def phase_set(phases=16, draws=32, seed=7, windows=BITS):
    """Window phases for a sweep: one phase shared by every window, then independent draws for each window."""
    shared = [np.full(windows, p) for p in np.arange(phases) / phases]
    drawn = list(np.random.default_rng(seed).random((draws, windows)))
    return shared + drawn


class Track(NamedTuple):
    code: int
    windows: int
    fell_back: bool
    codes: list


def track(frequency_of_code, start, phase=0.0):
    """A track from a held code: the end code, the windows counted, whether it fell back, and the
    code of each window.

    phase is the window phase of every window, or a sequence of TRACK_WINDOWS + BITS phases, one
    for each window of the track and of the search that a fall-back runs.
    """
    if not 0 <= start < CODES:
        raise ValueError(f"start code {start} is outside 0 to {CODES - 1}")
    phases = np.broadcast_to(np.asarray(phase, dtype=float), (TRACK_WINDOWS + BITS,))
    code = int(start)
    codes = []
    for window in range(TRACK_WINDOWS):
        codes.append(code)
        count = window_count(frequency_of_code(code), phases[window])
        if RAISE_COUNT < count < CLEAR_COUNT:
            return Track(code, window + 1, False, codes)
        if count >= CLEAR_COUNT:
            code = max(code - 1, 0)
        else:
            code = min(code + 1, CODES - 1)

    # the last window out of the band writes 100000 in place of a step
    code = search(frequency_of_code, phases[TRACK_WINDOWS:])
    return Track(code, TRACK_WINDOWS + BITS, True, codes + search_trials(code))


def track_cycles(windows):
    """EN rising to DONE of a track that counts `windows` windows, in CLK cycles."""
    return SYNC_CYCLES + STARTUP_CYCLES + PRESET_CYCLES + windows * (SETTLE_CYCLES + WINDOW_CYCLES + READ_CYCLES)


# Worst drift at a held code over 0 to 70 C (2.06% at a crossing), and the smallest trim step
# at a code that a search finds (about 1.06 / (26 + 43) at code 43, the highest over the crossings).
TEMPERATURE_DRIFT_PCT = 2.06
FOUND_STEP_PCT = 1.5


def track_windows_rule(drift_pct=TEMPERATURE_DRIFT_PCT, step_pct=FOUND_STEP_PCT):
    """Windows that a track may count before it falls back to a search.

    A move over the whole temperature range takes one window for each step and one more that
    reads in the band. One more window is kept because the search's code can read up to 129.99
    edges, where a track's window with a phase of its own reads 130 and steps once more. A track
    that uses them all must still end before a search would, or a search serves better.
    """
    if drift_pct <= 0 or step_pct <= 0:
        raise ValueError("drift and step must be positive")
    windows = math.ceil(drift_pct / step_pct) + 2
    if track_cycles(windows) >= reset_to_done_cycles():
        raise ValueError(f"{windows} windows take as long as a search")
    return windows


def track_reach(windows=TRACK_WINDOWS):
    """Steps from the search's code within which a track ends without a fall-back: one window
    reads in the band and one covers the step past a search code at the top of the band."""
    return windows - 2


def frequency_table(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (CODES,) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError(f"expected {CODES} positive frequencies")
    return frequencies


def track_sweep(frequencies, starts, phases):
    """Tracks from every start code at every phase sequence: the lowest and highest end frequency
    with their start and end codes, the most windows and the number of fall-backs."""
    frequencies = frequency_table(frequencies)
    if len(starts) == 0 or len(phases) == 0:
        raise ValueError("a track sweep needs one or more starts and phases")
    ends = []
    most = 0
    fallbacks = 0
    for start in starts:
        for phase in phases:
            result = track(lambda c: frequencies[c], start, phase)
            ends.append((frequencies[result.code], result.code, start))
            most = max(most, result.windows)
            fallbacks += result.fell_back
    low = min(ends)
    high = max(ends)
    return {"low_hz": low[0], "low_code": low[1], "low_start": low[2],
            "high_hz": high[0], "high_code": high[1], "high_start": high[2],
            "windows": most, "fallbacks": fallbacks, "tracks": len(ends)}


def track_after_move(before, after, phases):
    """Searches on the `before` table, then tracks on the `after` table from every code found.

    Each phase sequence gives its first six phases to the search, and the whole sequence to every
    track.
    """
    before = frequency_table(before)
    found = sorted({search(lambda c: before[c], phase[:BITS]) for phase in phases})
    return {**track_sweep(after, found, phases), "found": found}


def drift_span_pct(frequencies, reference):
    """Span of the ring frequency over the temperatures run with the code held, over `reference`."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies <= 0) or not reference > 0:
        raise ValueError("expected two or more positive frequencies and a positive reference")
    return float(100 * (frequencies.max() - frequencies.min()) / reference)


def step_sweep(frequencies, points=48, phases=None):
    """Calibrated frequency while the untrimmed frequency moves across one whole trim step.

    Every code's frequency is scaled by (1 + s) ** u for u in [0, 1), where s is the step
    above the code that the unscaled search finds, and the search runs at every window
    phase of the set. Returns the lowest and highest calibrated frequency and their codes.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (CODES,) or np.any(frequencies <= 0):
        raise ValueError(f"expected {CODES} positive frequencies")
    phases = phase_set() if phases is None else phases
    found = search(lambda c: frequencies[c])
    above = min(found + 1, CODES - 1)
    step = frequencies[above] / frequencies[above - 1] - 1
    if step <= 0:
        raise ValueError(f"the step above code {above - 1} is not positive")

    results = []
    for u in np.arange(points) / points:
        scaled = frequencies * (1 + step) ** u
        for phase in phases:
            code = search(lambda c: scaled[c], phase)
            results.append((scaled[code], code))
    low = min(results)
    high = max(results)
    return {"low_hz": low[0], "low_code": low[1], "high_hz": high[0], "high_code": high[1],
            "step_pct": 100 * step}


def calibrated_error_pct(levels, points=200, phases=8):
    """Worst |f / 2 MHz - 1| after the search on one array's 64 current levels.

    The ring's frequency is taken proportional to I ** RING_CURRENT_EXPONENT and scaled so that
    2 MHz falls at `points` currents from the level of code 0 to that of code 63. The search
    runs at `phases` window phases, evenly spaced in [0, 1), at each of them.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)) or np.any(levels <= 0):
        raise ValueError(f"expected {CODES} positive levels")
    if points < 2 or phases < 1:
        raise ValueError("the sweep needs two or more points and one or more phases")

    worst = 0.0
    for crossing in np.linspace(levels[0], levels[-1], points):
        frequencies = TARGET_HZ * (levels / crossing) ** RING_CURRENT_EXPONENT
        for phase in np.arange(phases) / phases:
            code = search(lambda c: frequencies[c], phase)
            worst = max(worst, abs(frequencies[code] / TARGET_HZ - 1))
    return 100 * worst


def reset_to_done_cycles():
    return SYNC_CYCLES + STARTUP_CYCLES + PRESET_CYCLES + BITS * (SETTLE_CYCLES + WINDOW_CYCLES + READ_CYCLES)


def trim_figures(frequencies):
    """Range below and above the untrimmed frequency, and the code steps that lower it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != CODES:
        raise ValueError(f"expected {CODES} frequencies, got {frequencies.size}")
    untrimmed = frequencies[START_CODE]
    return {
        "down_pct": 100 * (1 - frequencies.min() / untrimmed),
        "up_pct": 100 * (frequencies.max() / untrimmed - 1),
        "reversals": int(np.sum(np.diff(frequencies) < 0)),
    }
