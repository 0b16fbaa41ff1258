"""Model of the Suntrim calibration: trim steps, ring period, the counted window and the search.

    trim array     I(code) = Iu (B + sum_k c_k 2^k (1 + e_k))
    ring           T(I) = Q / I + t0
    window         count = floor(64 us / T + phase)
    search         from the top bit, a count of 130 or more clears the trial bit
"""

import math
from dataclasses import dataclass

import numpy as np

BITS = 6
CODES = 1 << BITS
START_CODE = 1 << (BITS - 1)
CLOCK_HZ = 1e6
WINDOW_CYCLES = 64
TARGET_COUNT = 128
CLEAR_COUNT = 130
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


def phase_set(phases=16, draws=32, seed=7):
    """Window phases for a sweep: one phase shared by every step, then independent draws for each step."""
    shared = [np.full(BITS, p) for p in np.arange(phases) / phases]
    drawn = list(np.random.default_rng(seed).random((draws, BITS)))
    return shared + drawn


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
