import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

CORNERS = "ss_cold_hv_high,ff_hot_lv_low"

BENCHES_LOG = """\
calibration ss_cold_hv_high: ring_mhz=2.0056, agree_pct=0.25902, drift_pct=12.327, done_us=468, code=32, logic_code=32
calibration ff_hot_lv_low: ring_mhz=1.9871, agree_pct=0.61, drift_pct=3.25, done_us=468, code=27, logic_code=26
trim ss_cold_hv_high: down_pct=32.3, up_pct=30.3, reversals=0, untrimmed_mhz=2.0004
trim ff_hot_lv_low: down_pct=31.1, up_pct=29.4, reversals=1, untrimmed_mhz=2.7433
wake ss_cold_hv_high: settle_us=7.6479, vbp_settle_us=2.3405
wake ff_hot_lv_low: the post of bench wake exited with 1: FileNotFoundError: no waveform file wake_code0.dat
supply ss_cold_hv_high: change_pct=3.5587, iout_low_v=0.51391
supply ff_hot_lv_low: change_pct=2.0619
loop ss_cold_hv_high: iref_na=206.04, peak_gain_db=-9.1085
loop ff_hot_lv_low: iref_na=318.28, peak_gain_db=-9.171
sleep ss_cold_hv_high: idd=-8.3942e-10, idd_na=0.83942, retention_na=0.1936
sleep ff_hot_lv_low: idd_na=1.3669
wake tt: settle_us=99
row wake_time, met on the schematic: 7.6479 us (at most 20) at ss_cold_hv_high
Not a sign-off. Schematic of suntrim_core; runs in build/crossings/benches/spec
"""

STARTUP_LOG = """\
startup ss_cold_hv_high tramp=1u: settle_us=4.0047, vbp_settle_us=1.8583
startup ff_hot_lv_low tramp=1u: settle_us=2.7353, vbp_settle_us=0.9079
"""


def write_logs(tmp_path, benches=BENCHES_LOG, startup=STARTUP_LOG):
    (tmp_path / "benches.log").write_text(benches)
    (tmp_path / "startup.log").write_text(startup)
    return [str(tmp_path / "benches.log"), str(tmp_path / "startup.log")]


def rows_by_crossing(output):
    lines = output.strip().splitlines()
    header = lines[0].split()
    rows = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) == len(header):
            rows[fields[0]] = dict(zip(header, fields))
    return rows


def test_table_from_known_logs(tmp_path, capsys):
    status = crossings.main(["--corners", CORNERS] + write_logs(tmp_path))
    rows = rows_by_crossing(capsys.readouterr().out)
    slow = rows["ss_cold_hv_high"]
    assert slow["ring_mhz"] == "2.0056"
    assert slow["code"] == "32"
    assert slow["drift_pct"] == "12.327"
    assert slow["untrimmed_mhz"] == "2.0004"
    assert rows["ff_hot_lv_low"]["drift_pct"] == "3.25"
    assert (rows["ff_hot_lv_low"]["code"], rows["ff_hot_lv_low"]["logic_code"]) == ("27", "26")
    assert slow["reversals"] == "0"
    assert slow["wake_settle_us"] == "7.6479"
    assert slow["startup_settle_us"] == "4.0047"
    assert slow["peak_gain_db"] == "-9.1085"
    assert slow["idd_na"] == "0.83942"
    assert rows["ff_hot_lv_low"]["reversals"] == "1"
    assert rows["ff_hot_lv_low"]["startup_settle_us"] == "2.7353"
    # the wake failed at one crossing, so the table is printed and the run fails
    assert rows["ff_hot_lv_low"]["wake_settle_us"] == "failed"
    assert status == 1


def test_complete_table_passes(tmp_path, capsys):
    benches = BENCHES_LOG.replace(
        "wake ff_hot_lv_low: the post of bench wake exited with 1: FileNotFoundError: no waveform file wake_code0.dat",
        "wake ff_hot_lv_low: settle_us=4.6116")
    status = crossings.main(["--corners", CORNERS] + write_logs(tmp_path, benches=benches))
    rows = rows_by_crossing(capsys.readouterr().out)
    assert rows["ff_hot_lv_low"]["wake_settle_us"] == "4.6116"
    assert status == 0


def test_missing_bench_is_missing_not_zero(tmp_path, capsys):
    status = crossings.main(["--corners", CORNERS] + write_logs(tmp_path, startup=""))
    rows = rows_by_crossing(capsys.readouterr().out)
    assert rows["ss_cold_hv_high"]["startup_settle_us"] == "missing"
    assert status == 1


def test_missing_figure_is_missing(tmp_path, capsys):
    benches = BENCHES_LOG.replace("iref_na=206.04, peak_gain_db=-9.1085", "iref_na=206.04")
    crossings.main(["--corners", CORNERS] + write_logs(tmp_path, benches=benches))
    rows = rows_by_crossing(capsys.readouterr().out)
    assert rows["ss_cold_hv_high"]["peak_gain_db"] == "missing"
    assert rows["ff_hot_lv_low"]["peak_gain_db"] == "-9.171"


def test_crossing_with_no_runs_is_all_missing(tmp_path, capsys):
    status = crossings.main(["--corners", CORNERS + ",ss_cold_low"] + write_logs(tmp_path))
    rows = rows_by_crossing(capsys.readouterr().out)
    assert set(rows["ss_cold_low"].values()) == {"ss_cold_low", "missing"}
    assert status == 1


def test_garbled_value_is_unreadable(tmp_path, capsys):
    benches = BENCHES_LOG.replace("change_pct=3.5587", "change_pct=3.5x87")
    status = crossings.main(["--corners", CORNERS] + write_logs(tmp_path, benches=benches))
    rows = rows_by_crossing(capsys.readouterr().out)
    assert rows["ss_cold_hv_high"]["change_pct"] == "unreadable"
    assert status == 1


def test_two_results_for_one_run_fail(tmp_path, capsys):
    startup = STARTUP_LOG + "startup ss_cold_hv_high tramp=10m: settle_us=0\n"
    crossings.main(["--corners", CORNERS] + write_logs(tmp_path, startup=startup))
    rows = rows_by_crossing(capsys.readouterr().out)
    assert rows["ss_cold_hv_high"]["startup_settle_us"] == "failed"


def test_missing_log_fails(tmp_path):
    logs = write_logs(tmp_path)
    assert crossings.main(["--corners", CORNERS, logs[0], str(tmp_path / "none.log")]) == 2
