import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_extracted  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"
NETLIST = f"""* extracted
.subckt cell vdda vss a b
X0 a g vdda vdda {PFET} ad=0.3 pd=2 as=0.1 ps=1 w=1 l=12
X1 vdda g a vdda {PFET} ad=0.1 pd=1 as=0.3 ps=2 w=1 l=12
X2 a g vdda vdda {PFET} ad=0.3 pd=2 as=0.1 ps=1 w=1 l=12
X3 b g vdda vdda {PFET} ad=0.3 pd=2 as=0.1 ps=1 w=1 l=12
X4 a g vdda vdda {PFET} ad=0.3 pd=2 as=0.1 ps=1 w=2 l=12
X5 vdda vdda vdda vdda {PFET} ad=0.3 pd=2 as=0.3 ps=2 w=1 l=12
X6 a b vss sky130_fd_pr__res_high_po_0p35 l=35
X7 vss vss vss sky130_fd_pr__res_high_po_0p35 l=35
C0 a b 1.5e-15
C1 a vss 2e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_one_multiplied_device():
    text, report = merge_extracted.merge(NETLIST)
    rows = devices(text)
    merged = [row for row in rows if "mult=3" in row]
    assert len(merged) == 1
    assert merged[0][1:5] == ["a", "g", "vdda", "vdda"]
    assert "m=3" in merged[0]
    # the member drawn the other way round brings its areas in swapped
    assert "ad=0.3" in merged[0] and "as=0.1" in merged[0]
    assert report == {"transistors": 5, "merged": 3, "dropped": 2}


def test_other_sizes_and_nets_stay_apart():
    rows = devices(merge_extracted.merge(NETLIST)[0])
    singles = [row for row in rows if row[5] == PFET and not any(f.startswith("mult=") for f in row)]
    assert sorted((row[1], row[-1], row[-2]) for row in singles) == [("a", "l=12", "w=2"), ("b", "l=12", "w=1")]


def test_dummies_go_and_wiring_stays():
    text, _ = merge_extracted.merge(NETLIST)
    assert "vdda vdda vdda vdda" not in text
    assert "vss vss vss" not in text
    assert "X6 a b vss sky130_fd_pr__res_high_po_0p35 l=35" in text
    assert "C0 a b 1.5e-15" in text and "C1 a vss 2e-15" in text
    assert text.splitlines()[1].startswith(".subckt cell")
    assert text.rstrip().endswith(".ends cell")


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        merge_extracted.merge(NETLIST.replace(".ends cell\n", ""))
    with pytest.raises(ValueError):
        merge_extracted.merge(NETLIST.replace("w=2 l=12", "w=2 l=12 m=4"))
    with pytest.raises(ValueError):
        merge_extracted.merge(NETLIST.replace("ad=0.3 pd=2 as=0.1 ps=1 w=1 l=12\nX3", "ad=0.3 pd=2 as0.1 ps=1 w=1 l=12\nX3"))
    with pytest.raises(ValueError):
        merge_extracted.merge(NETLIST.replace("C1 a vss 2e-15", "C1 a vss"))
    with pytest.raises(ValueError):
        merge_extracted.merge(NETLIST.replace("C1 a vss 2e-15", "R1 a vss 1k"))
