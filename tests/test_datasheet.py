import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def test_read_values_groups_by_row(tmp_path):
    write_values(tmp_path / "values.csv", ["wake_time,tt,13.1,us,schematic", "wake_time,ss_cold,13.0,us,schematic",
                                           "sleep_current,ff_hot,1.07,nA,schematic"])
    values = datasheet.read_values(tmp_path / "values.csv")
    assert values["wake_time"] == [("tt", 13.1, "us"), ("ss_cold", 13.0, "us")]
    assert values["sleep_current"] == [("ff_hot", 1.07, "nA")]


def test_read_values_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "values.csv")
    write_values(tmp_path / "values.csv", ["wake_time,tt,fast,us,schematic"])
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("name;value\nwake;1\n")
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_nearest_to_failing_in_either_order(order):
    entries = [("tt", 13.1, "us"), ("ss_cold", 19.0, "us"), ("ff_hot", 11.7, "us")][::order]
    assert datasheet.worst({"max": 20}, entries)[0] == "ss_cold"
    assert datasheet.worst({"min": 0}, entries)[0] == "ff_hot"
    band = [("tt", 2.013, "MHz"), ("ss_cold", 1.95, "MHz"), ("ff_hot", 2.05, "MHz")][::order]
    assert datasheet.worst({"min": 1.94, "max": 2.06}, band)[0] == "ss_cold"
    band = [("tt", 2.013, "MHz"), ("ss_cold", 1.96, "MHz"), ("ff_hot", 2.055, "MHz")][::order]
    assert datasheet.worst({"min": 1.94, "max": 2.06}, band)[0] == "ff_hot"


def test_limit_text():
    assert datasheet.limit_text({"min": 1.94, "max": 2.06}) == "≥ 1.94 and ≤ 2.06"
    assert datasheet.limit_text({"max": 5, "stretch": True}) == "≤ 5 (stretch)"
    assert datasheet.limit_text({"stretch": True}) == "reported"


def test_every_row_of_the_configuration_has_a_source():
    rows = datasheet.read_rows("signoff/suntrim.toml")
    assert "function_typical" in rows and "calibration_sweep_low" in rows
    for row in rows.values():
        assert datasheet.source(row["figure"])
    with pytest.raises(KeyError):
        datasheet.source("nobench.figure")


def test_characteristics_lists_missing_rows(tmp_path):
    rows = {"wake_time": {"figure": "wake.settle_us", "max": 20, "unit": "us", "about": "Wake"},
            "loop_gain": {"figure": "loop.peak_gain_db", "max": -3, "unit": "dB", "about": "Loop"}}
    lines, missing = datasheet.characteristics(rows, {"wake_time": [("tt", 13.1, "us"), ("ss_cold", 13.0, "us")]})
    assert missing == ["loop_gain"]
    assert "     - 13.1 (13 to 13.1)" in lines


def test_ring_supply_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nf_mhz_162 = 2.58\nf_mhz_180 = 2.23\nf_mhz_198 = 1.90\nspread_pct = 30\n")
    levels, frequency = datasheet.ring_supply(log)
    assert levels == pytest.approx([1.62, 1.8, 1.98])
    assert frequency == pytest.approx([2.58, 2.23, 1.90])
    log.write_text("f_mhz_162 = 2.58\n")
    with pytest.raises(ValueError):
        datasheet.ring_supply(log)


def test_output_temperature_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i_t0_na = 266.3\ni_t70_na = 273.0\ni_t10_na = 267.8\ni0_na = 266.3\ndrift_pct = 2.5\n")
    celsius, current = datasheet.output_temperature(log)
    assert celsius == pytest.approx([0, 10, 70])
    assert current == pytest.approx([266.3, 267.8, 273.0])
    log.write_text("i_t0_na = 266.3\ni_t70_na = hot\n")
    with pytest.raises(ValueError):
        datasheet.output_temperature(log)
    with pytest.raises(FileNotFoundError):
        datasheet.output_temperature(tmp_path / "none.log")


def test_search_trace_known_record(tmp_path):
    # clock at 1 MHz, release at 3.2 us, code 100000 then 010000 from 50 us, DONE at 90 us
    time = np.arange(0, 100e-6, 10e-9)
    clk = np.where((time % 1e-6) >= 0.5e-6, 1.8, 0.0)
    rst_n = np.where(time > 3.2e-6, 1.8, 0.0)
    done = np.where(time > 90e-6, 1.8, 0.0)
    word = np.where(time < 50e-6, 32, 16)
    bits = [np.where((word >> k) & 1, 1.8, 0.0) for k in range(6)]
    columns = []
    for signal in [clk, rst_n, clk, done] + bits:
        columns += [time, signal]
    np.savetxt(tmp_path / "system.dat", np.column_stack(columns))
    cycles, trace, done_at = datasheet.search_trace(tmp_path / "system.dat")
    assert done_at == pytest.approx(86.8e-6, abs=20e-9)
    assert trace[0] == 32 and trace[-1] == 16
    assert cycles[np.argmax(trace == 16)] == pytest.approx(46.8e-6, abs=1e-6)


def test_track_trace_known_record(tmp_path):
    # EN rises at 10.2 us, code 24 from the load, 23 from 110 us, DONE low from 14 us, high at 190 us
    time = np.arange(0, 200e-6, 10e-9)
    clk = np.where((time % 1e-6) >= 0.5e-6, 1.8, 0.0)
    rst_n = np.where(time > 3.2e-6, 1.8, 0.0)
    en = np.where(time > 10.2e-6, 1.8, 0.0)
    done = np.where((time > 5.5e-6) & ((time < 14e-6) | (time > 190e-6)), 1.8, 0.0)
    word = np.where(time < 110e-6, 24, 23)
    bits = [np.where((word >> k) & 1, 1.8, 0.0) for k in range(6)]
    columns = []
    for signal in [clk, rst_n, en, clk, done] + bits + bits:
        columns += [time, signal]
    np.savetxt(tmp_path / "track.dat", np.column_stack(columns))
    cycles, trace, done_at = datasheet.track_trace(tmp_path / "track.dat")
    assert done_at == pytest.approx(179.8e-6, abs=20e-9)
    assert trace[0] == 24 and trace[-1] == 23
    assert cycles[np.argmax(trace == 23)] == pytest.approx(99.8e-6, abs=1e-6)


def test_track_trace_needs_the_track_done(tmp_path):
    time = np.arange(0, 50e-6, 10e-9)
    clk = np.where((time % 1e-6) >= 0.5e-6, 1.8, 0.0)
    en = np.where(time > 10.2e-6, 1.8, 0.0)
    done = np.where(time > 5.5e-6, 1.8, 0.0)
    columns = []
    for signal in [clk, clk, en, clk, done] + [clk] * 12:
        columns += [time, signal]
    np.savetxt(tmp_path / "track.dat", np.column_stack(columns))
    with pytest.raises(ValueError):
        datasheet.track_trace(tmp_path / "track.dat")
    with pytest.raises(FileNotFoundError):
        datasheet.track_trace(tmp_path / "none.dat")


def test_plot_wake_from_both_codes(tmp_path):
    from test_post_wake import write_wake_record

    write_wake_record(tmp_path / "wake_code0.dat", {"held100m": ((1e-6, 0.3),) * 4}, droop=0.05)
    datasheet_png = tmp_path / "wake.png"
    with pytest.raises(FileNotFoundError):
        datasheet.plot_wake(tmp_path, datasheet_png)
    write_wake_record(tmp_path / "wake_code63.dat", stop=1.2e-3)
    with pytest.raises(ValueError):
        datasheet.plot_wake(tmp_path, datasheet_png)
    write_wake_record(tmp_path / "wake_code63.dat")
    datasheet.plot_wake(tmp_path, datasheet_png)
    assert datasheet_png.stat().st_size > 10000
