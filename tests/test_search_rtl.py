import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate  # noqa: E402
import model  # noqa: E402

BASE_UNITS = 44
STEP_CYCLES = model.SETTLE_CYCLES + model.WINDOW_CYCLES + model.READ_CYCLES
CYCLE_PS = round(1e12 / model.CLOCK_HZ)

# code at which the ring runs at 2 MHz, between codes where it is fractional
CROSSINGS = [0.0, 0.4, 3.3, 10.5, 17.0, 24.9, 31.5, 32.0, 40.2, 47.7, 55.1, 62.6, 63.0]

# counts that the first trial (code 32) would read with no phase, around the clearing count
FIRST_TRIAL_EDGES = [128.9, 129.0, 129.3, 129.6, 129.95, 130.0, 130.2]


def periods_ps(frequency_at_code):
    """Ring periods of I = Iu (44 + code), rounded to even picoseconds so that the bench's half
    periods are whole picoseconds."""
    codes = np.arange(model.CODES)
    frequencies = frequency_at_code * (BASE_UNITS + codes)
    return 2 * np.round(1e12 / frequencies / 2).astype(np.int64)


def crossing_table(crossing):
    return periods_ps(2e6 / (BASE_UNITS + crossing))


def first_trial_table(edges):
    frequency_32 = edges * model.CLOCK_HZ / model.WINDOW_CYCLES
    return periods_ps(frequency_32 / (BASE_UNITS + model.START_CODE))


trials_of = model.search_trials


def bench_windows(periods, trials):
    """Edge counts and window phases of the six steps in tb_model_search.

    Times are in ps from the clk edge that raises ring_run. The ring toggles every half period of
    the code on the pins when the half starts, so a code written on a clk edge takes effect from
    the next toggle. Step k counts the rising ring_clk edges in (8 + 74 k, 72 + 74 k] cycles, and
    the code of step k + 1 is written 74 (k + 1) cycles after ring_run rises.
    """
    changes = [STEP_CYCLES * (k + 1) * CYCLE_PS for k in range(model.BITS - 1)]
    end = (STEP_CYCLES * model.BITS) * CYCLE_PS
    rises = []
    time, level, step = 0, 0, 0
    while time < end:
        while step < len(changes) and changes[step] < time:
            step += 1
        time += int(periods[trials[step]]) // 2
        level ^= 1
        if level:
            rises.append(time)
    rises = np.array(rises)

    counts, phases = [], []
    for k, trial in enumerate(trials):
        start = (model.SETTLE_CYCLES + STEP_CYCLES * k) * CYCLE_PS
        stop = start + model.WINDOW_CYCLES * CYCLE_PS
        inside = rises[(rises > start) & (rises <= stop)]
        period = int(periods[trial])
        counts.append(inside.size)
        phases.append(1 - (inside[0] - start) / period)
    return counts, phases


def rtl_search(folder, periods):
    frequencies = 1e12 / periods
    return calibrate.reset_to_done(SimpleNamespace(folder=folder), frequencies)


TABLES = [(f"2 MHz at code {c}", crossing_table(c)) for c in CROSSINGS] + \
         [(f"code 32 at {n} edges", first_trial_table(n)) for n in FIRST_TRIAL_EDGES]


@pytest.mark.parametrize("name,periods", TABLES, ids=[name for name, _ in TABLES])
def test_model_search_matches_rtl(tmp_path, name, periods):
    done_cycles, rtl_code = rtl_search(tmp_path, periods)
    frequencies = 1e12 / periods

    # The ring in tb_model_search runs on from one step to the next, so each window has its own
    # phase. The phases are taken from the bench's edge times along the trials of the code that
    # the RTL found: they hold up to the first step where the two searches part, and a step
    # decided otherwise there changes the final code.
    counts, phases = bench_windows(periods, trials_of(rtl_code))
    for trial, count, phase in zip(trials_of(rtl_code), counts, phases):
        assert model.window_count(frequencies[trial], phase) == count

    assert model.search(lambda c: frequencies[c], phases) == rtl_code
    assert done_cycles == model.reset_to_done_cycles()


def test_tables_reach_counts_of_129_and_130():
    counts = set()
    for _, periods in TABLES:
        frequencies = 1e12 / periods
        code = model.search(lambda c: frequencies[c])
        for _ in range(model.BITS):
            table_counts, phases = bench_windows(periods, trials_of(code))
            code = model.search(lambda c: frequencies[c], phases)
        counts.update(table_counts)
    assert {129, 130} <= counts


def test_trials_of_a_code():
    assert trials_of(0b101101) == [0b100000, 0b110000, 0b101000, 0b101100, 0b101110, 0b101101]
    assert trials_of(0) == [32, 16, 8, 4, 2, 1]


def test_window_phase_alone_parts_the_model_and_the_rtl(tmp_path):
    # a count of 129 and a fraction at a trial: the RTL's window phase may clear the bit that the
    # model's search at phase 0 keeps, and the phase-aware search then agrees with the RTL
    periods = first_trial_table(129.6)
    frequencies = 1e12 / periods
    _, rtl_code = rtl_search(tmp_path, periods)
    _, phases = bench_windows(periods, trials_of(rtl_code))
    assert model.search(lambda c: frequencies[c]) != rtl_code
    assert model.search(lambda c: frequencies[c], phases) == rtl_code
