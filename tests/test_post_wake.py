import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import post  # noqa: E402

VDD = 1.8
STEP = 10e-9
AWAKE = 50e-6
RISES = (10e-6, 80e-6, 1.13e-3, 101.18e-3)
SLEEP_STEPS = (1e-6, 1e-6, 10e-6, 100e-6)
FINAL = 250e-9
BUS = 0.9
ITRIM = 0.5
LOAD = 1.2

# every output rising from zero with a time constant of 1 us, settled after ln(100) us
PLAIN = ((1e-6, 0.0),) * 4


def record_time():
    """Sparse in sleep, with samples one and two steps before each EN rise, and dense while awake."""
    pieces, previous = [], 0.0
    for rise, sleep_step in zip(RISES, SLEEP_STEPS):
        pieces += [np.arange(previous, rise - 2 * STEP, sleep_step), [rise - 2 * STEP, rise - STEP],
                   np.arange(rise, rise + AWAKE - STEP / 2, STEP)]
        previous = rise + AWAKE
    pieces.append([RISES[-1] + AWAKE])
    return np.unique(np.concatenate(pieces))


def approach(since, tau, overshoot, final):
    """From zero with no overshoot, or from (1 + overshoot) times the final value."""
    if overshoot:
        return final * (1 + overshoot * np.exp(-since / tau))
    return final * (1 - np.exp(-since / tau))


def write_wake_record(path, wakes=None, droop=0.0, itrim_tau=None, extra_rise=False, stop=None):
    """A wake record as the deck writes it. `wakes` gives each wake's four outputs as pairs of
    time constant and overshoot, PLAIN where not given. The bus moves by `droop` volts over
    the 100 ms sleep, and itrim settles with 1 us unless `itrim_tau` names another."""
    wakes = wakes or {}
    itrim_tau = itrim_tau or {}
    time = record_time()
    currents = [np.zeros_like(time) for _ in range(4)]
    itrim = np.zeros_like(time)
    loads = [np.full_like(time, VDD) for _ in range(4)]
    vbp = np.full_like(time, BUS)
    en = np.zeros_like(time)
    for index, (name, rise) in enumerate(zip(post.WAKES, RISES)):
        awake = (time >= rise) & (time < rise + AWAKE)
        if name == post.WAKES[-1]:
            awake = time >= rise
        since = time[awake] - rise
        en[awake] = VDD
        # each wake ends 3% above the one before, so only its own final value gives its figures
        for current, (tau, overshoot) in zip(currents, wakes.get(name, PLAIN)):
            current[awake] = approach(since, tau, overshoot, FINAL * (1 + 0.03 * index))
        itrim[awake] = approach(since, itrim_tau.get(name, 1e-6), 0.0, ITRIM)
        for load in loads:
            load[awake] = LOAD + (VDD - LOAD) * np.exp(-since / 0.5e-6)

    sleep = (time >= RISES[2] + AWAKE) & (time < RISES[3])
    vbp[sleep] += droop * (time[sleep] - RISES[2] - AWAKE) / (RISES[3] - RISES[2] - AWAKE)
    if extra_rise:
        en[(time >= 50e-3) & (time < 50.25e-3)] = VDD
    signals = currents + [vbp, itrim] + loads + [en]
    if stop is not None:
        keep = time <= stop
        time, signals = time[keep], [signal[keep] for signal in signals]
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def test_known_wake(tmp_path):
    # code 0 overshoots by half at the 1 ms wake on IOUT2, with 2 us, so it settles after 2 ln(50) us
    slow = list(PLAIN)
    slow[2] = (2e-6, 0.5)
    write_wake_record(tmp_path / "wake_code0.dat", {"held1m": slow}, droop=0.04)
    write_wake_record(tmp_path / "wake_code63.dat", droop=0.01)
    figures = post.wake(tmp_path)
    assert figures["held_us"] == pytest.approx(2 * math.log(50), rel=3e-3)
    assert figures["settle_us_held1m_code0"] == pytest.approx(2 * math.log(50), rel=3e-3)
    assert figures["cold_us"] == pytest.approx(math.log(100), rel=3e-3)
    assert figures["settle_us_held20u_code63"] == pytest.approx(math.log(100), rel=3e-3)
    assert figures["settle_us"] == figures["held_us"]
    assert figures["peak_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert figures["peak_ratio_cold"] == pytest.approx(1.0, rel=1e-3)
    assert figures["droop_mv"] == pytest.approx(40, rel=1e-3)
    assert figures["droop_mv_code63"] == pytest.approx(10, rel=1e-3)
    assert figures["itrim_us"] == pytest.approx(math.log(100), rel=3e-3)
    # the loads fall from 1.8 V to 1.2 V with 0.5 us into a band of 12 mV
    assert figures["load_us"] == pytest.approx(0.5 * math.log(50), rel=3e-3)
    assert figures["iout_na_code0"] == pytest.approx(250, rel=1e-3)
    assert all(type(value) is float for value in figures.values())


@pytest.mark.parametrize("slow_wake", ["held20u", "held100m"])
@pytest.mark.parametrize("slow_code", [0, 63])
def test_worst_held_wake_in_either_order(tmp_path, slow_wake, slow_code):
    fast_wake = "held100m" if slow_wake == "held20u" else "held20u"
    wakes = {slow_wake: ((3e-6, 0.0),) * 4, fast_wake: ((1.5e-6, 0.0),) * 4}
    write_wake_record(tmp_path / f"wake_code{slow_code}.dat", wakes, itrim_tau={slow_wake: 1.5e-6})
    write_wake_record(tmp_path / f"wake_code{63 - slow_code}.dat", {slow_wake: ((2e-6, 0.0),) * 4})
    figures = post.wake(tmp_path)
    assert figures["held_us"] == pytest.approx(3 * math.log(100), rel=3e-3)
    assert figures[f"held_us_code{63 - slow_code}"] == pytest.approx(2 * math.log(100), rel=3e-3)
    assert figures[f"settle_us_{fast_wake}_code{slow_code}"] == pytest.approx(1.5 * math.log(100), rel=3e-3)
    assert figures["settle_us"] == figures["held_us"]
    assert figures["cold_us"] == pytest.approx(math.log(100), rel=3e-3)
    assert figures["itrim_us"] == pytest.approx(1.5 * math.log(100), rel=3e-3)


@pytest.mark.parametrize("late", [False, True])
def test_worst_peak_in_either_order(tmp_path, late):
    first, last = ("cold", "held100m") if late else ("held100m", "cold")
    write_wake_record(tmp_path / "wake_code0.dat", {first: ((1e-6, 0.3),) * 4, last: ((1e-6, 0.1),) * 4})
    write_wake_record(tmp_path / "wake_code63.dat", {first: ((1e-6, 0.2),) * 4})
    figures = post.wake(tmp_path)
    assert figures["peak_ratio"] == pytest.approx(1.3, rel=1e-3)
    assert figures[f"peak_ratio_{last}"] == pytest.approx(1.1, rel=1e-3)
    assert figures["peak_ratio_code63"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_droop_keeps_its_sign_and_the_largest(tmp_path, order):
    droops = (-0.03, 0.01)[::order]
    write_wake_record(tmp_path / "wake_code0.dat", droop=droops[0])
    write_wake_record(tmp_path / "wake_code63.dat", droop=droops[1])
    figures = post.wake(tmp_path)
    assert figures["droop_mv"] == pytest.approx(-30, rel=1e-3)
    assert figures["droop_mv_code0"] == pytest.approx(1e3 * droops[0], rel=1e-3)


def test_wake_that_never_settles_fails(tmp_path):
    write_wake_record(tmp_path / "wake_code0.dat", {"held20u": ((40e-6, 0.0),) * 4})
    write_wake_record(tmp_path / "wake_code63.dat")
    with pytest.raises(ValueError, match="held20u"):
        post.wake(tmp_path)


@pytest.mark.parametrize("broken", [{"extra_rise": True}, {"stop": 101e-3}, {"stop": 1.2e-3}])
def test_wrong_enable_edges_fail(tmp_path, broken):
    write_wake_record(tmp_path / "wake_code0.dat", **broken)
    write_wake_record(tmp_path / "wake_code63.dat")
    with pytest.raises(ValueError, match="enable"):
        post.wake(tmp_path)


def test_missing_and_garbled_records_fail(tmp_path):
    write_wake_record(tmp_path / "wake_code0.dat")
    with pytest.raises(FileNotFoundError):
        post.wake(tmp_path)
    (tmp_path / "wake_code63.dat").write_text("0 0 0 0\n1e-9 nan 1e-9\n")
    with pytest.raises(ValueError):
        post.wake(tmp_path)
