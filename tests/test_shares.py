import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import shares  # noqa: E402

NETLIST = """\
.subckt suntrim_core vdda vss en itrim
Xm3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=0.46 as=0.46 w=1 l=6 mult=20 m=20
Xm13 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 mult=34 m=34
Xm23 sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 mult=2 m=2
Xm10 ratio_drain vbn degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 mult=8 m=8
Xm49 vbn vbn diode_a vss sky130_fd_pr__nfet_01v8 w=4 l=4
.ends suntrim_core
.subckt suntrim_dist vdda vss en ring_en itrim iout0 iout1 iout2 iout3 iring
Xm0 vss itrim sr vss sky130_fd_pr__nfet_01v8 w=1 l=8 mult=4 m=4
Xm5 vss itrim s3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 mult=4 m=4
.ends suntrim_dist
.subckt suntrim_ring vdda vss ring_run iring ring_clk
X10 vdda iring pb_a2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4
X4 vdda iring up1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4
X15 down1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
.ends suntrim_ring
"""


def test_groups_of_known_devices():
    _, counts = shares.quiet(NETLIST, set())
    assert counts == {"master_array": 2, "core_other": 1, "k_pair": 1, "loop_diode_ptat_copy": 1,
                      "dist_ring_copy": 1, "dist_other": 1,
                      "ring_bias_diodes": 1, "ring_stage_sources": 2}


def test_quiet_keeps_the_group_and_silences_the_rest():
    text, _ = shares.quiet(NETLIST, {"k_pair"})
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "mult=8 m=8" in lines["Xm10"]
    assert "mult=1e12 m=20" in lines["Xm3"]
    assert lines["Xm49"].endswith("mult=1e12")
    assert lines["X4"].endswith("mult=1e12")


def test_quiet_refuses_a_netlist_without_devices():
    with pytest.raises(ValueError):
        shares.quiet("* nothing here\n", set())


def test_spread_known_answer():
    # mean 2, sample sigma 0.2
    assert shares.spread([1.8, 2.0, 2.2]) == pytest.approx(0.1)
    assert shares.spread([2.2, 2.0, 1.8]) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        shares.spread([2.0, 2.1])


@pytest.mark.parametrize("log", ["", "f_mhz = nan\n", "f_mhz = 2.1\nf_mhz = 2.2\n", "f_mhz = -2\n", "f_mhz = abc\n"])
def test_frequency_refuses_a_missing_or_garbled_figure(log):
    with pytest.raises(ValueError):
        shares.frequency(log)


def test_frequency_reads_the_figure():
    assert shares.frequency("first = 1e-6\nf_mhz = 2.47061\n") == pytest.approx(2.47061)
