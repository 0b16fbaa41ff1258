import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import refnoise  # noqa: E402

FREQUENCY = np.geomspace(1, 1e8, 161)


def write_density(path, frequency, density, current):
    columns = np.column_stack([frequency, density, frequency, np.full_like(frequency, current)])
    np.savetxt(path, columns)


def write_raw(path, names, rows):
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.10e}")
        lines += [f"\t{value:.10e}" for value in row[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def test_white_noise_through_the_window():
    window = 64e-6
    variance = refnoise.band_variance(FREQUENCY, np.full(FREQUENCY.size, 1e-12), window, 1, 1e8)
    # 1 / (2 T) less the band below 1 Hz and the sinc tail above 100 MHz
    expected = 1e-24 * (1 / (2 * window) - 1 - 1 / (2 * math.pi ** 2 * window ** 2 * 1e8))
    assert variance == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_on_log_axes():
    density = np.sqrt(1e-22 / FREQUENCY)
    variance = refnoise.band_variance(FREQUENCY, density, 1e-12, 1, 1e3)
    assert variance == pytest.approx(1e-22 * math.log(1e3), rel=1e-4)


def test_band_outside_the_record_fails():
    with pytest.raises(ValueError):
        refnoise.band_variance(FREQUENCY, np.ones(FREQUENCY.size), 64e-6, 0.1, 1e3)
    with pytest.raises(ValueError):
        refnoise.band_variance(FREQUENCY, np.ones(FREQUENCY.size), 64e-6, 10, 1e9)


def test_flip_probability_against_quadrature():
    for sigma in (0.02, 0.3, 1.0, 4.0):
        numeric, _ = integrate.quad(lambda d: norm.sf(d / sigma), 0, 1)
        assert refnoise.flip_probability(sigma) == pytest.approx(numeric, rel=1e-9)
    assert refnoise.flip_probability(1.0) == pytest.approx(0.315626, abs=1e-6)
    assert refnoise.flip_probability(1e-3) == pytest.approx(1e-3 / math.sqrt(2 * math.pi), rel=1e-6)
    with pytest.raises(ValueError):
        refnoise.flip_probability(0)


def test_search_flip_probability():
    assert refnoise.search_flip_probability(0.1) == pytest.approx(1 - 0.9 ** 6)
    assert refnoise.search_flip_probability(0.1, decisions=1) == pytest.approx(0.1)


def test_estimate_of_white_noise(tmp_path):
    current = 250e-9
    write_density(tmp_path / "a.dat", FREQUENCY, np.full(FREQUENCY.size, 1e-12), current)
    figures = refnoise.estimate(*refnoise.read_density(tmp_path / "a.dat"))
    low, window = 1 / refnoise.SEARCH_S, refnoise.WINDOW_S
    below, _ = integrate.quad(lambda f: np.sinc(f * window) ** 2, 0, low)
    slow, _ = integrate.quad(lambda f: np.sinc(f * window) ** 2, 1, low)
    expected = math.sqrt(1e-24 * (1 / (2 * window) - below)) / current
    assert figures["rms_pct"] == pytest.approx(100 * expected, rel=1e-3)
    assert figures["count_sigma"] == pytest.approx(128 * 1.06 * expected, rel=1e-3)
    assert figures["slow_pct"] == pytest.approx(100 * math.sqrt(1e-24 * slow) / current, rel=1e-3)
    assert figures["density_1khz_pa"] == pytest.approx(1.0)
    # 2 q I of 250 nA is (0.283 pA)^2 per Hz
    assert figures["shot_ratio_1mhz"] == pytest.approx(1e-24 / (2 * 1.602176634e-19 * current), rel=1e-6)


def test_worst_of_codes_in_both_orders():
    low, high = {"rms_pct": 1.0, "flip_pct": 3.0}, {"rms_pct": 2.0, "flip_pct": 0.5}
    for per_code in ({32: low, 26: high}, {32: high, 26: low}):
        figures = refnoise.worst_of(per_code)
        assert figures["rms_pct"] == 2.0
        assert figures["flip_pct"] == 3.0
    assert refnoise.worst_of({32: low, 26: high})["rms_pct_code32"] == 1.0


def test_read_density_rejects_bad_records(tmp_path):
    with pytest.raises(FileNotFoundError):
        refnoise.read_density(tmp_path / "none.dat")
    (tmp_path / "garbled.dat").write_text("1 2e-12 1 2.5e-7\n10 x 10 2.5e-7\n")
    with pytest.raises(ValueError):
        refnoise.read_density(tmp_path / "garbled.dat")
    # a current of the wrong sign means the ammeter is turned round
    write_density(tmp_path / "negative.dat", FREQUENCY, np.full(FREQUENCY.size, 1e-12), -250e-9)
    with pytest.raises(ValueError):
        refnoise.read_density(tmp_path / "negative.dat")
    write_density(tmp_path / "nan.dat", FREQUENCY, np.full(FREQUENCY.size, np.nan), 250e-9)
    with pytest.raises(ValueError):
        refnoise.read_density(tmp_path / "nan.dat")


RAW_NAMES = ["frequency", "onoise_spectrum", "onoise.m.xcore.xm1.msky130_fd_pr__pfet_01v8",
             "onoise.m.xcore.xm1.msky130_fd_pr__pfet_01v8.id", "onoise_r.xcore.x2.x0.rbody",
             "onoise_r.xcore.x2.x0.rbody_thermal", "onoise.m.xdist.xmin.msky130_fd_pr__nfet_01v8",
             "onoise_rc0", "onoise_rc0_thermal"]


def raw_rows(resistor=2.0):
    rows = []
    for frequency in (1e3, 1e5):
        parts = {"core": 3.0, "resistor": resistor, "dist": 1.0, "bench": 0.5}
        total = math.sqrt(sum(v ** 2 for v in parts.values()))
        rows.append([frequency, total, parts["core"], parts["core"], parts["resistor"], parts["resistor"],
                     parts["dist"], parts["bench"], parts["bench"]])
    return rows


def test_device_shares(tmp_path):
    write_raw(tmp_path / "a.raw", RAW_NAMES, raw_rows())
    shares = refnoise.device_shares(tmp_path / "a.raw")
    total = 9 + 4 + 1 + 0.25
    assert shares["resistor_share_1khz_pct"] == pytest.approx(100 * 4 / total)
    assert shares["core_fet_share_100khz_pct"] == pytest.approx(100 * 9 / total)
    assert shares["dist_share_1khz_pct"] == pytest.approx(100 * 1 / total)
    assert shares["top_device_share_1khz_pct"] == pytest.approx(100 * 9 / total)


def test_device_shares_reject_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        refnoise.device_shares(tmp_path / "none.raw")
    write_raw(tmp_path / "a.raw", RAW_NAMES, raw_rows())
    text = (tmp_path / "a.raw").read_text().replace("2.0000000000e+00", "2.0e+0x", 1)
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(ValueError):
        refnoise.device_shares(tmp_path / "garbled.raw")
    write_raw(tmp_path / "nan.raw", RAW_NAMES, raw_rows(resistor=float("nan")))
    with pytest.raises(ValueError):
        refnoise.device_shares(tmp_path / "nan.raw")


def test_device_shares_must_add_up(tmp_path):
    rows = raw_rows()
    for row in rows:
        row[1] *= 2
    write_raw(tmp_path / "a.raw", RAW_NAMES, rows)
    with pytest.raises(ValueError):
        refnoise.device_shares(tmp_path / "a.raw")


def test_device_shares_need_the_resistors(tmp_path):
    names = [name for name in RAW_NAMES if "rbody" not in name]
    rows = [[value for name, value in zip(RAW_NAMES, row) if "rbody" not in name] for row in raw_rows(resistor=0.0)]
    write_raw(tmp_path / "a.raw", names, rows)
    with pytest.raises(ValueError):
        refnoise.device_shares(tmp_path / "a.raw")
