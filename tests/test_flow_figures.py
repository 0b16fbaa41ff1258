import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import figures  # noqa: E402

MARKER = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def write_run(root, slack=None, final=None, route=None, markers=0, layout="0"):
    reports = root / "reports"
    logs = root / "logs"
    reports.mkdir()
    logs.mkdir()

    if slack is None:
        slack = "setup slow 2.5000\nhold slow 0.3000\nsetup fast 4.0000\nhold fast 0.1000\n"
    (reports / "6_corner_slack.rpt").write_text(slack)

    metrics = {
        "finish__timing__setup__ws": 2.5,
        "finish__timing__hold__ws": 0.1,
        "finish__timing__drv__max_slew": 0,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0,
        "finish__design__instance__count__stdcell": 275,
    }
    metrics.update(final or {})
    (logs / "6_report.json").write_text(json.dumps(metrics))

    routing = {
        "detailedroute__route__drc_errors": markers,
        "detailedroute__antenna__violating__nets": 0,
    }
    routing.update(route or {})
    (logs / "5_2_route.json").write_text(json.dumps(routing))

    (reports / "5_route_drc.rpt").write_text(MARKER * markers)
    (reports / "6_drc.lyrdb").write_text("<report-database/>\n")
    (reports / "6_drc_count.rpt").write_text(layout + "\n")
    return reports, logs


def test_known_run(tmp_path):
    result = figures.figures(*write_run(tmp_path))
    assert result["setup_slack_ns"] == 2.5
    assert result["hold_slack_ns"] == 0.1
    assert result["setup_slack_fast_ns"] == 4.0
    assert result["hold_slack_slow_ns"] == 0.3
    assert result["violations"] == 0
    assert result["cells"] == 275


def test_worst_corner_in_both_orders(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    metrics = {"finish__timing__setup__ws": 9.0, "finish__timing__hold__ws": 9.0}
    slow_worse = "setup slow -0.2000\nhold slow 0.0500\nsetup fast 1.0000\nhold fast 0.4000\n"
    fast_worse = "setup slow 1.0000\nhold slow 0.4000\nsetup fast -0.2000\nhold fast 0.0500\n"
    for folder, text in ((first, slow_worse), (second, fast_worse)):
        result = figures.figures(*write_run(folder, slack=text, final=metrics))
        assert result["setup_slack_ns"] == -0.2
        assert result["hold_slack_ns"] == 0.05


def test_stock_metric_lower_than_corners(tmp_path):
    metrics = {"finish__timing__setup__ws": -1.5, "finish__timing__hold__ws": -0.02}
    result = figures.figures(*write_run(tmp_path, final=metrics))
    assert result["setup_slack_ns"] == -1.5
    assert result["hold_slack_ns"] == -0.02


def test_violations_add_up(tmp_path):
    run = write_run(tmp_path, markers=3, layout="2",
                    route={"detailedroute__antenna__violating__nets": 1},
                    final={"finish__timing__drv__max_slew": 4})
    result = figures.figures(*run)
    assert result["route_markers"] == 3
    assert result["violations"] == 3 + 1 + 2 + 4


def test_marker_count_disagrees(tmp_path):
    reports, logs = write_run(tmp_path, markers=2)
    (reports / "5_route_drc.rpt").write_text(MARKER)
    with pytest.raises(figures.ReportError, match="markers"):
        figures.figures(reports, logs)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_drc_count.rpt", "6_drc.lyrdb"])
def test_missing_report(tmp_path, name):
    reports, logs = write_run(tmp_path)
    (reports / name).unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(reports, logs)


@pytest.mark.parametrize("key", ["finish__timing__hold__ws", "finish__timing__drv__max_cap"])
def test_missing_metric(tmp_path, key):
    reports, logs = write_run(tmp_path)
    metrics = json.loads((logs / "6_report.json").read_text())
    del metrics[key]
    (logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(figures.ReportError, match=key):
        figures.figures(reports, logs)


@pytest.mark.parametrize("slack", [
    "setup slow 2.5\nhold slow 0.3\nsetup fast 4.0\n",
    "setup slow 2.5\nhold slow 0.3\nsetup fast 4.0\nhold fast INF\n",
    "setup slow 2.5\nhold slow 0.3\nsetup fast 4.0\nhold fast 1e+30\n",
    "setup slow 2.5\nhold slow 0.3\nsetup fast 4.0\nhold fast 0.1 ns\n",
    "setup slow 2.5\nhold slow 0.3\nsetup fast 4.0\nhold fast 0.1\nhold fast 0.2\n",
    "",
])
def test_garbled_slack(tmp_path, slack):
    with pytest.raises(figures.ReportError):
        figures.figures(*write_run(tmp_path, slack=slack))


@pytest.mark.parametrize("layout", ["", "x", "-1"])
def test_garbled_klayout_count(tmp_path, layout):
    with pytest.raises(figures.ReportError):
        figures.figures(*write_run(tmp_path, layout=layout))


def test_garbled_metrics(tmp_path):
    reports, logs = write_run(tmp_path)
    (logs / "5_2_route.json").write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(figures.ReportError):
        figures.figures(reports, logs)


def test_main_fails_and_prints_nothing(tmp_path, capsys):
    reports, logs = write_run(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    assert figures.main(["--reports", str(reports), "--logs", str(logs)]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_figures(tmp_path, capsys):
    reports, logs = write_run(tmp_path)
    assert figures.main(["--reports", str(reports), "--logs", str(logs)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 2.5000" in lines
    assert "hold_slack_ns = 0.1000" in lines
    assert "violations = 0" in lines
