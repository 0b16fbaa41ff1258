import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model  # noqa: E402
import post  # noqa: E402

CODES = np.arange(model.CODES)
UNIT = 2.6e-9


def linear(base):
    return UNIT * (base + CODES)


def predicted_error_pct(low, high):
    """Worst error with a fine sweep where the largest relative step is from low to high units:
    above, just under 130 counts at phase 0; below, one step under a code that reads 130 counts
    at the latest phase, 7/8."""
    above = 130 / 128 - 1
    step = (high / low) ** model.RING_CURRENT_EXPONENT
    below = 1 - (130 - 7 / 8) / 128 / step
    return 100 * max(above, below)


def write_levels(path, levels):
    lines = ["code itrim"] + [f"{code} {level:.5E}" for code, level in enumerate(levels)]
    path.write_text("\n".join(lines) + "\n")


def test_linear_array_known_answers():
    assert model.calibrated_error_pct(linear(64)) == pytest.approx(predicted_error_pct(64, 65), abs=0.02)
    assert predicted_error_pct(64, 65) == pytest.approx(1.5625)
    for base in (20, 10):
        found = model.calibrated_error_pct(linear(base), points=4000)
        assert found == pytest.approx(predicted_error_pct(base, base + 1), rel=0.025)
    assert predicted_error_pct(10, 11) > 1.9 * predicted_error_pct(20, 21)


def test_swapped_order_shows():
    assert model.calibrated_error_pct(linear(44)[::-1]) > 20


def test_reversed_major_step_costs_nothing_but_a_wide_one_does():
    # the halves overlap when the step reverses, so every target stays in reach
    reversed_step = linear(44)
    reversed_step[32:] -= 2 * UNIT
    wide_step = linear(44)
    wide_step[32:] += 2 * UNIT
    assert np.diff(reversed_step)[31] < 0
    linear_error = model.calibrated_error_pct(linear(44))
    assert model.calibrated_error_pct(reversed_step) == pytest.approx(linear_error, abs=0.02)
    assert model.calibrated_error_pct(wide_step) == pytest.approx(predicted_error_pct(75, 78), abs=0.1)


@pytest.mark.parametrize("code", [1, 61])
def test_wide_step_at_either_end_shows(code):
    levels = linear(44)
    levels[code + 1:] += 3 * UNIT
    assert model.calibrated_error_pct(levels) > model.calibrated_error_pct(linear(44)) + 1


def test_levels_must_be_64_positive_values():
    with pytest.raises(ValueError):
        model.calibrated_error_pct(linear(44)[:63])
    levels = linear(44)
    levels[5] = np.nan
    with pytest.raises(ValueError):
        model.calibrated_error_pct(levels)


def test_trimstep_figures_from_a_known_file(tmp_path):
    levels = linear(64)
    levels[40], levels[41] = levels[41], levels[40]
    write_levels(tmp_path / "itrim.dat", levels)
    assert np.allclose(post.read_levels(tmp_path / "itrim.dat"), levels, rtol=1e-5)
    figures = post.trimstep(tmp_path)
    assert figures["reversals"] == 1
    assert figures["worst_error_pct"] == pytest.approx(model.calibrated_error_pct(levels), rel=1e-3)


def test_trimstep_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.trimstep(tmp_path)


@pytest.mark.parametrize("damage", ["no title", "short", "garbled", "twice", "extra field"])
def test_trimstep_garbled_file(tmp_path, damage):
    write_levels(tmp_path / "itrim.dat", linear(64))
    lines = (tmp_path / "itrim.dat").read_text().splitlines()
    if damage == "no title":
        lines = lines[1:]
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "garbled":
        lines[10] = "9 x.5E-07"
    elif damage == "twice":
        lines[10] = lines[11]
    else:
        lines[10] += " 1.0"
    (tmp_path / "itrim.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post.trimstep(tmp_path)
