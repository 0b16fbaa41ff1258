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
SYNC_CYCLES = 2
STARTUP_CYCLES = 20
PRESET_CYCLES = 2
SETTLE_CYCLES = 8
READ_CYCLES = 2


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
    """Successive approximation from the top bit: a count above the target clears the trial bit."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if window_count(frequency_of_code(trial), phase) <= TARGET_COUNT:
            code = trial
    return code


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
