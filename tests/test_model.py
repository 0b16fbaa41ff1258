import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate  # noqa: E402
import model  # noqa: E402


def test_ring_fit_recovers_charge_and_fixed_delay():
    currents = np.array([150, 200, 250, 300, 350]) * 1e-9
    charge, fixed = 120e-15, 20e-9
    frequencies = 1 / (charge / currents + fixed)
    ring = model.Ring.fit(currents, frequencies)
    assert ring.charge == pytest.approx(charge, rel=1e-9)
    assert ring.fixed == pytest.approx(fixed, rel=1e-6)
    assert ring.frequency(250e-9) == pytest.approx(1 / (charge / 250e-9 + fixed))
    assert ring.worst_error_pct(currents, frequencies) < 1e-6


def test_ring_fit_needs_two_positive_points():
    with pytest.raises(ValueError):
        model.Ring.fit([250e-9], [2e6])
    with pytest.raises(ValueError):
        model.Ring.fit([250e-9, -1e-9], [2e6, 1e6])


def test_window_count_at_two_megahertz():
    assert model.window_count(2.0e6) == 128
    assert model.window_count(2.01e6) == 128
    assert model.window_count(2.02e6) == 129
    assert model.window_count(1.0e6) == 64


def test_search_keeps_129_and_clears_130():
    assert model.search(lambda c: 129 / 64 * 1e6) == 63
    assert model.search(lambda c: 130 / 64 * 1e6) == 0
    assert model.search(lambda c: 2.02e6, 0.5) == 63
    assert model.search(lambda c: 2.02e6, 0.75) == 0


def test_search_finds_the_code_at_two_megahertz():
    # 2 MHz at code 40: code 41 reads 129.23 edges and code 42 reads 130.46
    def ring(code, scale=1.0):
        return scale * 2e6 * (64 + code) / (64 + 40)

    assert model.search(ring) == 41
    assert model.search(ring, 0.76) == 41
    assert model.search(ring, 0.78) == 40
    assert model.search(lambda c: ring(c, 1.02)) == 39


def test_search_takes_a_phase_for_each_step():
    assert model.search(lambda c: 2.02e6, [0.8, 0, 0, 0, 0, 0]) == 0b011111
    assert model.search(lambda c: 2.02e6, [0, 0, 0, 0, 0, 0.8]) == 0b111110
    with pytest.raises(ValueError):
        model.search(lambda c: 2.02e6, [0.5] * 5)


def test_search_ends_at_the_rails():
    assert model.search(lambda c: 1e6) == 63
    assert model.search(lambda c: 4e6) == 0


def test_trim_figures_known_range():
    frequencies = 2e6 * (64 + np.arange(64)) / 96
    figures = model.trim_figures(frequencies)
    assert figures["down_pct"] == pytest.approx(100 * 32 / 96)
    assert figures["up_pct"] == pytest.approx(100 * 31 / 96)
    assert figures["reversals"] == 0


def test_trim_figures_counts_a_reversal_wherever_it_lies():
    frequencies = 2e6 * (64 + np.arange(64)) / 96
    low = frequencies.copy()
    low[10], low[11] = low[11], low[10]
    high = frequencies.copy()
    high[50], high[51] = high[51], high[50]
    assert model.trim_figures(low)["reversals"] == 1
    assert model.trim_figures(high)["reversals"] == 1


def test_trim_figures_wrong_length():
    with pytest.raises(ValueError):
        model.trim_figures(np.ones(63))


def test_reset_to_done_budget():
    assert model.reset_to_done_cycles() == 468


def test_parse_points_in_order_and_complete():
    output = "noise\npoint 1 2.0E-07\npoint 0 1.0E-07\n"
    assert list(calibrate.parse_points(output, 2)) == pytest.approx([1e-7, 2e-7])
    with pytest.raises(RuntimeError):
        calibrate.parse_points("point 0 1.0E-07\n", 2)
    with pytest.raises(ValueError):
        calibrate.parse_points("point 0 garbage\n", 1)


def test_corner_needs_signoff_environment():
    with pytest.raises(RuntimeError):
        calibrate.Corner({})


def array_currents(unit=4e-9, base=38, errors=(0, 0, 0, 0, 0, 0)):
    weights = 2.0 ** np.arange(6) * (1 + np.asarray(errors, dtype=float))
    return np.array([unit * (base + model.bits(code) @ weights) for code in range(64)])


def test_trim_fit_recovers_unit_base_and_group_errors():
    errors = (0.02, -0.01, 0.0, 0.005, -0.003, 0.001)
    currents = array_currents(errors=errors)
    trim = model.TrimArray.fit(currents)
    # Iu is the mean over the 63 switched units, so the errors come back relative to it
    mean = 1 + np.dot(2.0 ** np.arange(6), errors) / 63
    assert trim.unit == pytest.approx(4e-9 * mean, rel=1e-9)
    assert trim.base == pytest.approx(38 / mean, rel=1e-9)
    assert trim.errors == pytest.approx((1 + np.array(errors)) / mean - 1, abs=1e-12)
    assert trim.worst_residual_pct(currents) < 1e-9
    assert trim.current(32) == pytest.approx(currents[32], rel=1e-12)


def test_trim_fit_sees_a_short_top_group():
    # bit 5 two units short: the 31 to 32 step reverses
    currents = array_currents(errors=(0, 0, 0, 0, 0, -2 / 32))
    trim = model.TrimArray.fit(currents)
    assert trim.errors[5] < -0.03
    assert trim.current(32) < trim.current(31)


def test_trim_fit_refuses_bad_input():
    with pytest.raises(ValueError):
        model.TrimArray.fit(np.ones(63))
    with pytest.raises(ValueError):
        model.TrimArray.fit(array_currents()[::-1])
    garbled = array_currents()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        model.TrimArray.fit(garbled)


def test_ring_period_is_charge_over_current_plus_fixed():
    ring = model.Ring(100e-15, 50e-9)
    assert ring.period(200e-9) == pytest.approx(550e-9)
    assert ring.frequency(200e-9) == pytest.approx(1 / 550e-9)


def test_step_sweep_on_a_linear_array():
    # 2 MHz at code 26 of an array of 38 base units, 1.6% step near there
    frequencies = 2e6 * (38 + np.arange(64)) / (38 + 26)
    sweep = model.step_sweep(frequencies)
    assert sweep["step_pct"] == pytest.approx(100 / 64, rel=1e-6)
    # a count of 130 clears, so the result never exceeds 130/64 MHz and stays within a step below 2.0156
    assert sweep["high_hz"] < 130 / 64 * 1e6
    assert sweep["high_hz"] > 2.0e6
    assert sweep["low_hz"] > 2.0156e6 / 1.017
    assert sweep["low_hz"] < 2.0e6


def test_step_sweep_low_and_high_are_ordered_whatever_the_scale():
    frequencies = 2e6 * (38 + np.arange(64)) / (38 + 40)
    for scale in (0.9, 1.1):
        sweep = model.step_sweep(scale * frequencies)
        assert sweep["low_hz"] < sweep["high_hz"]


def test_step_sweep_refuses_bad_input():
    with pytest.raises(ValueError):
        model.step_sweep(np.ones(10))
    falling = 2e6 * (100 - np.arange(64)) / 70
    with pytest.raises(ValueError):
        model.step_sweep(falling)


def test_phase_set_is_fixed():
    first = model.phase_set()
    second = model.phase_set()
    assert len(first) == 48
    assert all(np.array_equal(a, b) for a, b in zip(first, second))
    assert all(p.shape == (6,) for p in first)


def test_fill_replaces_named_tokens_and_refuses_a_missing_one(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nvdda vdda 0 {vdd}\nr1 a b {2*rload}\n")
    assert calibrate.fill(deck, {"vdd": 1.8}) == "* title\nvdda vdda 0 1.8\nr1 a b {2*rload}\n"
    with pytest.raises(RuntimeError):
        calibrate.fill(deck, {"vdd": 1.8, "step": "1n"})


def test_model_decks_have_every_token_that_the_script_fills():
    values = {"trim": {"vdd": 1.8},
              "ring": {"vdd": 1.8, "currents": "250n", "step": "1n", "threshold": 0.9},
              "window": {"vdd": 1.8, "settle_at": 5e-6, "run_at": 5.002e-6, "step": "1n", "stop": 8e-5,
                         "name": "window", **{f"code{k}": 0 for k in range(6)}}}
    for name, fills in values.items():
        text = calibrate.fill(calibrate.DECKS / f"{name}.sp", fills)
        assert "{vdd}" not in text and text.startswith("* ")
