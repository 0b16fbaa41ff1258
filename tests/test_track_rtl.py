import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402


def periods_ps(counts):
    """Ring periods that read the given counts at no phase, rounded to even picoseconds so that the
    bench's half periods are whole picoseconds."""
    frequencies = np.asarray(counts, dtype=float) * model.CLOCK_HZ / model.WINDOW_CYCLES
    return 2 * np.round(1e12 / frequencies / 2).astype(np.int64)


def ramp(centre, code_at_centre, step):
    # Every count ends in .5, so each window reads the same whichever its phase, and no code
    # reads between 125 and 126 or between 129 and 130.
    return periods_ps(np.clip(centre + step * (np.arange(model.CODES) - code_at_centre), 20.5, 250.5))


CASES = [
    ("ends at once", ramp(127.5, 30, 3), 30),
    ("steps up", ramp(127.5, 30, 3), 27),
    ("steps down", ramp(127.5, 30, 3), 33),
    ("steps up to code 45", ramp(128.5, 45, 2), 42),
    ("steps down to code 45", ramp(128.5, 45, 2), 48),
    ("falls back from below", ramp(127.5, 30, 3), 25),
    ("falls back from above", ramp(128.5, 45, 2), 52),
    ("saturates at 0", ramp(140.5, 0, 3), 1),
    ("saturates at 63", ramp(60.5, 0, 1), 62),
    ("hunts across a wide step", ramp(124.5, 30, 6), 30),
]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("track") / "model_track.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_model_track",
                          str(ROOT / "tests" / "logic" / "tb_model_track.sv")] + sources,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return binary


def rtl_track(bench, folder, periods, start):
    table = folder / "ring_periods.hex"
    table.write_text("\n".join(f"{int(p):08x}" for p in periods) + "\n")
    run = subprocess.run(["vvp", "-n", str(bench), f"+periods={table}", f"+start={start}"],
                         capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"(?m)^(done_cycles|windows|code) (\d+)$", run.stdout))
    assert run.returncode == 0 and set(found) == {"done_cycles", "windows", "code"}, run.stdout + run.stderr
    codes = [int(c) for c in re.findall(r"(?m)^window (\d+)$", run.stdout)]
    return int(found["code"]), int(found["windows"]), int(found["done_cycles"]), codes


@pytest.mark.parametrize("name,periods,start", CASES, ids=[name for name, _, _ in CASES])
def test_model_track_matches_rtl(bench, tmp_path, name, periods, start):
    frequencies = 1e12 / periods
    expected = model.track(lambda c: frequencies[c], start)
    assert model.track(lambda c: frequencies[c], start, 0.999) == expected

    code, windows, done_cycles, codes = rtl_track(bench, tmp_path, periods, start)
    assert codes == expected.codes
    assert (code, windows) == (expected.code, expected.windows)
    assert done_cycles == model.track_cycles(expected.windows)


def test_cases_cover_every_ending():
    outcomes = set()
    for _, periods, start in CASES:
        frequencies = 1e12 / periods
        result = model.track(lambda c: frequencies[c], start)
        outcomes.add((result.windows, result.fell_back))
        if result.fell_back:
            outcomes.add(("rail", result.codes[model.TRACK_WINDOWS - 1] in (0, model.CODES - 1)))
    assert {(1, False), (3, False), (4, False), (10, True), ("rail", True), ("rail", False)} <= outcomes
