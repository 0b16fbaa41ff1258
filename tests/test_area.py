import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import area  # noqa: E402

LEAF = """* leaf with one of each
.subckt leaf a b vss
x1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6 um2
x2 a b vss vss sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29
+ ps=2.58 pd=2.58 mult=3 m=3
xr1 a mid vss sky130_fd_pr__res_high_po w=0.35 l=10
xr2 mid b vss sky130_fd_pr__res_high_po_0p69 l=20
cw a vss 20f $ est. wire
.ends leaf
"""

TOP = """.include leaf.spice
.subckt tiny a b vss
xa a b vss leaf
xb a b vss leaf
x3 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=4
.ends tiny
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_leaf_known_answer(tmp_path):
    result = area.netlist_area(write(tmp_path, "leaf.spice", LEAF))
    assert result.transistors == 4
    assert result.gate_um2 == pytest.approx(6 + 3 * 4)
    assert result.resistors == 2
    assert result.resistor_um2 == pytest.approx(0.35 * 10 + 0.69 * 20)


def test_hierarchy_and_m_alone(tmp_path):
    write(tmp_path, "leaf.spice", LEAF)
    result = area.netlist_area(write(tmp_path, "tiny.spice", TOP))
    assert result.transistors == 2 * 4 + 4
    assert result.gate_um2 == pytest.approx(2 * 18 + 4 * 0.25)
    assert result.resistor_um2 == pytest.approx(2 * 17.3)


def test_mult_and_m_must_agree(tmp_path):
    text = LEAF.replace("mult=3 m=3", "mult=3 m=2")
    with pytest.raises(ValueError):
        area.netlist_area(write(tmp_path, "leaf.spice", text))


def test_garbled_lines_fail(tmp_path):
    for broken in (LEAF.replace("w=2 l=3", "w=2x l=3"), LEAF.replace("w=2 l=3", "l=3"),
                   LEAF.replace("sky130_fd_pr__nfet_01v8 w", "sky130_fd_pr__cap_mim_m3_1 w"),
                   LEAF.replace("cw a vss 20f", "ra a vss 1k"), LEAF.replace(".ends leaf", "")):
        with pytest.raises(ValueError):
            area.netlist_area(write(tmp_path, "leaf.spice", broken))


def test_missing_netlist_and_cell_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        area.netlist_area(tmp_path / "none.spice")
    with pytest.raises(FileNotFoundError):
        area.netlist_area(write(tmp_path, "tiny.spice", TOP))
    with pytest.raises(ValueError):
        area.netlist_area(write(tmp_path, "leaf.spice", LEAF), "other")


def test_drawn_area(tmp_path):
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("suntrim_core")
    cell.add(gdstk.rectangle((0, 0), (10, 20)), gdstk.rectangle((5, -2), (12, 3)))
    library.write_gds(tmp_path / "core.gds")
    width, height, size = area.drawn_area(tmp_path / "core.gds", "suntrim_core")
    assert (width, height) == pytest.approx((12, 22))
    assert size == pytest.approx(264)
    with pytest.raises(ValueError):
        area.drawn_area(tmp_path / "core.gds", "other")
    with pytest.raises(FileNotFoundError):
        area.drawn_area(tmp_path / "none.gds", "suntrim_core")


def test_table_rows_of_the_drawn_blocks():
    rows = [("suntrim_trim", area.Area(2, 3.0, 0, 0.0)), ("suntrim_core", area.Area(4, 10.5, 1, 2.0)),
            ("suntrim_ring", area.Area(3, 1.5, 0, 0.0))]
    text = area.table(rows, {"suntrim_core": (10.0, 20.0, 200.0), "suntrim_ring": (4.0, 2.5, 10.0)})
    assert "| suntrim_core | 4 | 10.5 | 1 | 2.0 | 200 (10.0 by 20.0 um) |" in text
    assert "| suntrim_ring | 3 | 1.5 | 0 | 0.0 | 10 (4.0 by 2.5 um) |" in text
    assert "| suntrim_trim | 2 | 3.0 | 0 | 0.0 |  |" in text
