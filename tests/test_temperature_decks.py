"""The ringtemp and outtemp decks run on stand-ins whose frequency or current follows the
temperature by a known law, so that their figures have a known answer."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HEADER = ".param vdd=1.8\n.temp 27\n"

RING_STANDIN = """
.subckt suntrim_dist vdda vss en ring_en itrim iout0 iout1 iout2 iout3 iring
ritrim itrim vss 1meg
.ends
.subckt suntrim_ring vdda vss ring_run iring ring_clk
bclk ring_clk vss v = 0.9 + 0.9 * tanh(20 * sin(2 * 3.14159265 * {hz} * time))
.ends
"""

OUTPUT_STANDIN = """
vm0 load0 iout0 0
vload0 load0 0 1.8
bout iout0 0 i = {amps}
"""


def run_deck(tmp_path, name, text):
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    return result.stdout + result.stderr


def figure(output, name):
    values = re.findall(rf"(?m)^{name} = (\S+)$", output)
    return float(values[-1]) if values else None


def ringtemp(tmp_path, hz):
    title, _, body = (ROOT / "benches" / "ringtemp.sp").read_text().partition("\n")
    return run_deck(tmp_path, "ringtemp", f"{title}\n{HEADER}{RING_STANDIN.format(hz=hz)}{body}")


def outtemp(tmp_path, standin):
    title, _, body = (ROOT / "benches" / "outtemp.sp").read_text().partition("\n")
    include = ".include $ROOT/benches/include/dut.inc\n"
    assert include in body
    return run_deck(tmp_path, "outtemp", f"{title}\n{HEADER}{body.replace(include, standin)}")


@pytest.mark.parametrize("slope, expected", [(-0.001, -7.0), (0.0005, 3.5)])
def test_ringtemp_known_slope(tmp_path, slope, expected):
    output = ringtemp(tmp_path, f"2e6 * (1 + {slope} * temper)")
    assert figure(output, "f0_mhz") == pytest.approx(2.0, rel=1e-3)
    assert figure(output, "drift_pct") == pytest.approx(expected, abs=0.05)


def test_ringtemp_stopped_ring_gives_no_figure(tmp_path):
    output = ringtemp(tmp_path, "0")
    assert figure(output, "drift_pct") is None


@pytest.mark.parametrize("slope, expected", [(0.001, 7.0), (-0.0005, -3.5)])
def test_outtemp_known_slope(tmp_path, slope, expected):
    output = outtemp(tmp_path, OUTPUT_STANDIN.format(amps=f"250n * (1 + {slope} * temper)"))
    assert figure(output, "i0_na") == pytest.approx(250.0, rel=1e-3)
    assert figure(output, "i_t30_na") == pytest.approx(250.0 * (1 + slope * 30), rel=1e-3)
    assert figure(output, "drift_pct") == pytest.approx(expected, abs=0.05)


def test_outtemp_without_its_ammeter_fails(tmp_path):
    output = outtemp(tmp_path, "")
    assert figure(output, "drift_pct") is None
