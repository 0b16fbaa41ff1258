"""Behavioural model of the Suntrim calibration: trim steps, ring frequency and the search."""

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

# ring frequency against current near its operating point
RING_CURRENT_EXPONENT = 1.06


@dataclass
class Ring:
    """Period of a current-starved ring: T = Q / I + t0.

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

    def frequency(self, current):
        return 1 / (self.charge / np.asarray(current, dtype=float) + self.fixed)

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
