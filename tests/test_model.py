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
