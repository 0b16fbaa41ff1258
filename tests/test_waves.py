import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import post  # noqa: E402
import waves  # noqa: E402


def write_wrdata(path, time, signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def first_order(time, start, tau, low, high):
    return np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))


def test_read_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "a.dat", time, [time * 2, time * 3])
    read_time, (a, b) = waves.read_wrdata(tmp_path / "a.dat", 2)
    assert np.allclose(read_time, time)
    assert np.allclose(b, 3 * time)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "none.dat", 1)


def test_read_wrdata_garbled(tmp_path):
    (tmp_path / "bad.dat").write_text("0 1\n1e-9 x\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "bad.dat", 1)


def test_read_wrdata_wrong_columns(tmp_path):
    time = np.linspace(0, 1, 5)
    write_wrdata(tmp_path / "a.dat", time, [time])
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "a.dat", 2)


def test_crossings_direction():
    time = np.linspace(0, 2e-6, 20001)
    signal = np.sin(2 * np.pi * 1e6 * time + np.pi / 4)
    rising = waves.crossings(time, signal, 0.0, rising=True)
    falling = waves.crossings(time, signal, 0.0, rising=False)
    assert np.allclose(rising, [0.875e-6, 1.875e-6], atol=1e-10)
    assert np.allclose(falling, [0.375e-6, 1.375e-6], atol=1e-10)


def test_settle_time_first_order_rise_and_fall():
    time = np.linspace(0, 40e-6, 400001)
    expected = 1e-6 * math.log(100)
    rise = first_order(time, 5e-6, 1e-6, 0.0, 250e-9)
    fall = first_order(time, 5e-6, 1e-6, 500e-9, 250e-9)
    # the fall settles into a band of 1% of 250 nA from an offset of 250 nA, the same ratio as the rise
    assert waves.settle_time(time, rise, 5e-6) == pytest.approx(expected, rel=2e-3)
    assert waves.settle_time(time, fall, 5e-6) == pytest.approx(expected, rel=2e-3)


def test_settle_time_still_moving():
    time = np.linspace(0, 10e-6, 1001)
    ramp = 1 + time * 1e5
    with pytest.raises(ValueError):
        waves.settle_time(time, ramp, 0.0)


def test_worst_settle_either_order():
    time = np.linspace(0, 60e-6, 600001)
    fast = first_order(time, 2e-6, 1e-6, 0.0, 1.0)
    slow = first_order(time, 2e-6, 2e-6, 0.0, 1.0)
    expected = 2e-6 * math.log(100)
    assert waves.worst_settle(time, [fast, slow], 2e-6) == pytest.approx(expected, rel=2e-3)
    assert waves.worst_settle(time, [slow, fast], 2e-6) == pytest.approx(expected, rel=2e-3)


def test_edge_frequency():
    edges = np.arange(0, 100) * 0.5e-6
    assert waves.edge_frequency(edges, 0, 40e-6) == pytest.approx(2e6)
    with pytest.raises(ValueError):
        waves.edge_frequency(edges, 60e-6, 60.1e-6)


def test_plateau_means_and_spread():
    time = np.linspace(0, 40e-6, 4001)
    supply = np.where(time < 20e-6, 1.62, 1.98)
    current = np.where(time < 20e-6, 240e-9, 260e-9)
    steps = waves.plateau_means(time, supply, [current])
    assert [level for level, _ in steps] == pytest.approx([1.62, 1.98])
    assert steps[0][1][0] == pytest.approx(240e-9)
    assert steps[1][1][0] == pytest.approx(260e-9)
    assert waves.spread_pct([steps[1][1][0], steps[0][1][0]], 250e-9) == pytest.approx(8.0)
    assert waves.spread_pct([steps[0][1][0], steps[1][1][0]], 250e-9) == pytest.approx(8.0)


def test_code_trace_and_windows():
    period = 1e-6
    edges = np.arange(200) * period
    codes = np.array([32] * 80 + [48] * 80 + [40] * 40)
    time = np.arange(0, 200 * period, period / 10)
    index = np.minimum((time / period).astype(int), 199)
    bits = [((codes[index] >> k) & 1) * 1.8 for k in range(6)]
    samples, word = waves.code_trace(edges, time, bits, 0.9)
    assert list(word[:3]) == [32, 32, 32]
    assert word[85] == 48
    windows = waves.search_windows(samples, word)
    assert [w[0] for w in windows] == [32, 48]
    assert windows[0][2] - windows[0][1] == pytest.approx(64 * period)
    assert windows[0][2] == pytest.approx(samples[78])


def write_supply(path, slope, cascode_low):
    """Output current rising by `slope` of its 1.8 V value per volt, and the output and
    cascode source voltages at the lowest supply step."""
    time = np.linspace(0, 100e-6, 10001)
    steps = [1.62, 1.71, 1.8, 1.89, 1.98]
    vdda = np.array(steps)[np.minimum((time / 20e-6).astype(int), 4)]
    current = 250e-9 * (1 + slope * (vdda - 1.8))
    output = 0.6 + 0.5 * (vdda - 1.62)
    source = output - cascode_low
    write_wrdata(path, time, [current] * 4 + [vdda] + [output] * 4 + [source] * 4)


@pytest.mark.parametrize("steep_code", [0, 63])
def test_supply_worst_of_both_codes(tmp_path, steep_code):
    flat_code = 63 - steep_code
    write_supply(tmp_path / f"supply_code{steep_code}.dat", 0.1, 0.45)
    write_supply(tmp_path / f"supply_code{flat_code}.dat", 0.05, 0.3)
    figures = post.supply(tmp_path)
    # 0.36 V of supply at 10 % a volt is 3.6 %
    assert figures["change_pct"] == pytest.approx(3.6, rel=1e-6)
    assert figures[f"change_pct_code{flat_code}"] == pytest.approx(1.8, rel=1e-6)
    assert figures["cascode_margin_v"] == pytest.approx(0.3, rel=1e-6)
    assert figures[f"cascode_margin_v_code{steep_code}"] == pytest.approx(0.45, rel=1e-6)
    assert figures["iout_low_v"] == pytest.approx(0.6, rel=1e-6)
    assert figures["supply_low_v"] == pytest.approx(1.62)
    assert figures["supply_high_v"] == pytest.approx(1.98)


def test_supply_needs_both_codes(tmp_path):
    write_supply(tmp_path / "supply_code63.dat", 0.1, 0.45)
    with pytest.raises(FileNotFoundError):
        post.supply(tmp_path)


def test_supply_garbled_record_fails(tmp_path):
    write_supply(tmp_path / "supply_code0.dat", 0.1, 0.45)
    (tmp_path / "supply_code63.dat").write_text("0 1.62 0 1.62\n")
    with pytest.raises(ValueError):
        post.supply(tmp_path)


def test_system_figures_from_a_known_record(tmp_path):
    step = 5e-9
    time = np.arange(0, 600e-6, step)
    clk = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.8)
    rst_n = np.where(time < 3.2e-6, 0.0, 1.8)
    ring_period = 1 / 2.02e6
    ring_clk = np.where((time % ring_period) < ring_period / 2, 0.0, 1.8)
    code = np.full(time.shape, 32)
    code[time > 100e-6] = 48
    code[time > 180e-6] = 40
    code[time > 260e-6] = 36
    done = np.where(time < 400e-6, 0.0, 1.8)
    bits = [((code >> k) & 1) * 1.8 for k in range(6)]
    write_wrdata(tmp_path / "system.dat", time, [clk, rst_n, ring_clk, done] + bits)
    figures = post.system(tmp_path)
    assert figures["code"] == 36
    assert figures["ring_mhz"] == pytest.approx(2.02, rel=2e-3)
    assert figures["done_us"] == pytest.approx(400 - 3.2, abs=0.01)


def test_system_without_done_fails(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    flat = np.zeros_like(time)
    write_wrdata(tmp_path / "system.dat", time, [flat] * 10)
    with pytest.raises(ValueError):
        post.system(tmp_path)


def write_startup(path, peak_output, peak):
    """A 1 us ramp, then every output settling to 250 nA; one of them overshoots to `peak`."""
    time = np.linspace(0, 60e-6, 60001)
    vdda = np.minimum(time / 1e-6, 1.0) * 1.8
    currents = []
    for k in range(4):
        current = first_order(time, 1e-6, 2e-6, 0.0, 250e-9)
        if k == peak_output:
            current = current + (peak - 250e-9) * np.exp(-((time - 20e-6) / 0.3e-6) ** 2)
        currents.append(current)
    vbp = first_order(time, 1e-6, 1e-6, 1.8, 0.8)
    write_wrdata(path, time, currents + [vbp, vdda])


@pytest.mark.parametrize("peak_output", [0, 3])
def test_startup_peak_from_any_output(tmp_path, peak_output):
    write_startup(tmp_path / "startup.dat", peak_output, 1.6e-6)
    figures = post.startup(tmp_path)
    assert figures["peak_na"] == pytest.approx(1600, rel=0.02)
    assert figures["peak_ratio"] == pytest.approx(6.4, rel=0.02)
    assert figures["iout_na"] == pytest.approx(250, rel=1e-3)


def test_startup_garbled_record_fails(tmp_path):
    (tmp_path / "startup.dat").write_text("0 0 0\n")
    with pytest.raises(ValueError):
        post.startup(tmp_path)


def test_awake_intervals_and_samples():
    time = np.arange(0, 100e-6, 10e-9)
    en = np.where((time >= 10e-6) & (time < 40e-6) | (time >= 70e-6), 1.8, 0.0)
    first, second = waves.awake_intervals(time, en, 2)
    # halfway up and down, the end 10 ns before the fall
    assert first == pytest.approx((10e-6 - 5e-9, 40e-6 - 15e-9), abs=1e-12)
    assert second[0] == pytest.approx(70e-6 - 5e-9, abs=1e-12)
    assert second[1] == time[-1]
    inside = waves.during(time, *first)
    assert time[inside][0] == pytest.approx(10e-6) and time[inside][-1] == pytest.approx(40e-6 - 20e-9)
    assert waves.during(time, *second)[-1]
    with pytest.raises(ValueError):
        waves.awake_intervals(time, en, 3)
    with pytest.raises(ValueError):
        waves.awake_intervals(time, 1.8 - en, 2)
    with pytest.raises(ValueError):
        waves.during(time, 50e-6, 50.005e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_ratio_of_the_highest_output(order):
    time = np.linspace(0, 20e-6, 2001)
    high = first_order(time, 2e-6, 1e-6, 375e-9, 250e-9)
    low = first_order(time, 2e-6, 1e-6, 0.0, 100e-9) + 20e-9 * np.exp(-((time - 5e-6) / 0.5e-6) ** 2)
    assert waves.peak_ratio(time, [high, low][::order], 2e-6) == pytest.approx(1.5, rel=1e-3)
    # the overshoot before the start is not counted
    assert waves.peak_ratio(time, [high], 10e-6) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(ValueError):
        waves.peak_ratio(time, [-high], 2e-6)


def test_change_over_keeps_its_sign():
    time = np.linspace(0, 10e-3, 10001)
    rising = 0.9 + 5.0 * time
    assert waves.change_over(time, rising, 2e-3, 6e-3) == pytest.approx(0.02 - 5e-6, rel=1e-3)
    assert waves.change_over(time, 1.8 - rising, 2e-3, 6e-3) == pytest.approx(-0.02 + 5e-6, rel=1e-3)
    with pytest.raises(ValueError):
        waves.change_over(time, rising, 6e-3, 2e-3)
