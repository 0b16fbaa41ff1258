import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import post  # noqa: E402

VDD = 1.8
STEP = 10e-9
CYCLE = 1e-6
FIRST_EDGE = 0.5e-6
DELAY = 25e-9
RELEASE = 3.2e-6
EN_RISE = 10.2e-6

# clock edges of the deck: the load on edge 5 (5.5 us), DONE lowered on edge 13
LOAD_EDGE = 5
FALL_EDGE = 13
OUTSIDE_MHZ = 3.0


def edge_time(index):
    return FIRST_EDGE + index * CYCLE


def write_found(path, found, offset):
    (path / "track_code.txt").write_text(f"found offset\n{found} {offset}\n")


def write_track(path, codes, window_mhz, asked=None, final=None, done_fall=True, done_rise=True,
                extra_cycles=0, found=None, offset=0):
    """A track with one counted window a code of `codes`, the ring at `window_mhz` inside each
    window and at OUTSIDE_MHZ elsewhere. `final` is written on the last read edge. The deck's
    found code defaults to the asked code less `offset`."""
    count = len(codes)
    asked = codes[0] if asked is None else asked
    final = codes[-1] if final is None else final
    write_found(path, asked - offset if found is None else found, offset)
    rise_edge = FALL_EDGE + 94 + 74 * (count - 1) + extra_cycles
    stop = edge_time(rise_edge) + 0.3e-6
    time = np.arange(0, stop, STEP)

    clk = np.where(time >= FIRST_EDGE, ((time - FIRST_EDGE) % CYCLE < CYCLE / 2) * VDD, 0.0)
    rst_n = (time > RELEASE) * VDD
    en = (time > EN_RISE) * VDD

    done = (time > edge_time(LOAD_EDGE) + DELAY) * VDD
    if done_fall:
        done[time > edge_time(FALL_EDGE) + DELAY] = 0.0
        if done_rise:
            done[time > edge_time(rise_edge) + DELAY] = VDD

    # code: reset value, the load, then one write on each read edge
    code = np.full(time.shape, 32)
    code[time > edge_time(LOAD_EDGE) + DELAY] = codes[0]
    for k in range(1, count):
        code[time > edge_time(FALL_EDGE + 93 + 74 * (k - 1)) + DELAY] = codes[k]
    code[time > edge_time(rise_edge - 1) + DELAY] = final

    # ring by phase, so the edges inside a window hold its frequency exactly
    frequency = np.full(time.shape, OUTSIDE_MHZ * 1e6)
    for k, mhz in enumerate(window_mhz):
        start = edge_time(FALL_EDGE + 27 + 74 * k)
        frequency[(time >= start) & (time <= start + 64 * CYCLE)] = mhz * 1e6
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * STEP)])
    ring_clk = ((phase % 1) >= 0.5) * VDD

    bits = [((code >> k) & 1) * VDD for k in range(6)]
    asked_bits = [np.full(time.shape, ((asked >> k) & 1) * VDD) for k in range(6)]
    columns = []
    for signal in [clk, rst_n, en, ring_clk, done] + bits + asked_bits:
        columns += [time, signal]
    np.savetxt(path / "track.dat", np.column_stack(columns), fmt="%.9g")
    return edge_time(rise_edge) + DELAY


def test_one_window(tmp_path):
    done_at = write_track(tmp_path, [22], [2.01])
    figures = post.track(tmp_path)
    assert figures["ring_mhz"] == pytest.approx(2.01, rel=1e-3)
    assert figures["windows"] == 1
    assert figures["code"] == 22
    assert figures["start_code"] == 22
    assert figures["track_us"] == pytest.approx(1e6 * (done_at - EN_RISE), abs=0.02)
    assert figures["track_us"] == pytest.approx(97.3 + 1e6 * DELAY, abs=0.01)


@pytest.mark.parametrize("codes", [[20, 21, 22], [24, 23, 22]])
def test_three_windows_either_way(tmp_path, codes):
    write_track(tmp_path, codes, [1.9, 1.95, 2.01])
    figures = post.track(tmp_path)
    assert figures["ring_mhz"] == pytest.approx(2.01, rel=1e-3)
    assert figures["windows"] == 3
    assert figures["code"] == 22
    assert figures["start_code"] == codes[0]
    assert figures["track_us"] == pytest.approx(97.3 + 148 + 1e6 * DELAY, abs=0.01)


@pytest.mark.parametrize("mhz", [(2.05, 2.01), (2.01, 2.05)])
def test_last_window_at_the_final_code(tmp_path, mhz):
    write_track(tmp_path, [22, 21, 22], [mhz[0], 1.9, mhz[1]])
    assert post.track(tmp_path)["ring_mhz"] == pytest.approx(mhz[1], rel=1e-3)


def test_final_write_on_the_last_read(tmp_path):
    # a search's last step can clear bit 0, so the final code was counted in an earlier window
    write_track(tmp_path, [22, 23, 23], [2.01, 1.95, 1.97], final=22)
    figures = post.track(tmp_path)
    assert figures["code"] == 22
    assert figures["ring_mhz"] == pytest.approx(2.01, rel=1e-3)


def test_no_window_at_the_final_code(tmp_path):
    write_track(tmp_path, [20, 21, 21], [1.9, 1.95, 2.0], final=22)
    with pytest.raises(ValueError, match="final code"):
        post.track(tmp_path)


def test_load_of_another_code(tmp_path):
    write_track(tmp_path, [20], [2.0], asked=21)
    with pytest.raises(ValueError, match="CODE_IN"):
        post.track(tmp_path)


def test_done_never_falls(tmp_path):
    write_track(tmp_path, [22], [2.0], done_fall=False)
    with pytest.raises(ValueError, match="never falls"):
        post.track(tmp_path)


def test_done_never_rises_again(tmp_path):
    write_track(tmp_path, [22, 22], [2.0, 2.0], done_rise=False)
    with pytest.raises(ValueError, match="never rises again"):
        post.track(tmp_path)


def test_done_off_the_window_grid(tmp_path):
    write_track(tmp_path, [22, 22], [2.0, 2.0], extra_cycles=3)
    with pytest.raises(ValueError, match="whole number of windows"):
        post.track(tmp_path)


def test_no_load(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    clk = ((time % CYCLE) >= CYCLE / 2) * VDD
    rst_n = (time > RELEASE) * VDD
    flat = np.zeros_like(time)
    columns = []
    for signal in [clk, rst_n, rst_n, flat, flat] + [flat] * 12:
        columns += [time, signal]
    np.savetxt(tmp_path / "track.dat", np.column_stack(columns))
    with pytest.raises(ValueError, match="load"):
        post.track(tmp_path)


@pytest.mark.parametrize("codes, offset, shift", [([21, 22, 23], -2, 2), ([25, 24, 23], 2, -2)])
def test_track_back_to_the_found_code(tmp_path, codes, offset, shift):
    write_track(tmp_path, codes, [1.9, 1.95, 2.01], offset=offset)
    figures = post.track(tmp_path)
    assert figures["code_shift"] == shift
    assert figures["found_error"] == 0


@pytest.mark.parametrize("codes, offset, shift, error", [([21, 22], -2, 1, -1), ([25, 24], 2, -1, 1)])
def test_track_one_code_short(tmp_path, codes, offset, shift, error):
    write_track(tmp_path, codes, [1.95, 2.0], offset=offset)
    figures = post.track(tmp_path)
    assert figures["code_shift"] == shift
    assert figures["found_error"] == error


@pytest.mark.parametrize("found, offset, error", [(25, -2, -2), (21, 2, 2), (29, -6, -6)])
def test_stale_found_code(tmp_path, found, offset, error):
    # the loaded code is the search's own, so the track makes no step and ends where it began
    write_track(tmp_path, [23], [2.0], found=found, offset=offset)
    figures = post.track(tmp_path)
    assert figures["code_shift"] == 0
    assert figures["found_error"] == error


def test_found_and_offset_disagree_with_the_load(tmp_path):
    write_track(tmp_path, [21, 22, 23], [1.9, 1.95, 2.0], found=23, offset=2)
    with pytest.raises(ValueError, match="offset"):
        post.track(tmp_path)


def test_missing_found_code(tmp_path):
    write_track(tmp_path, [22], [2.0])
    (tmp_path / "track_code.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.track(tmp_path)


@pytest.mark.parametrize("text", ["", "found offset\n", "23 -2\n", "offset found\n23 -2\n",
                                  "found offset\n23\n", "found offset\n23 -2 1\n",
                                  "found offset\n23.5 -2\n", "found offset\nnan -2\n",
                                  "found offset\n23 x\n", "found offset\n23 -2\n23 -2\n"])
def test_garbled_found_code(tmp_path, text):
    write_track(tmp_path, [21], [2.0])
    (tmp_path / "track_code.txt").write_text(text)
    with pytest.raises(ValueError):
        post.track(tmp_path)


def test_missing_record(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.track(tmp_path)


def test_garbled_record(tmp_path):
    write_track(tmp_path, [22], [2.0])
    lines = (tmp_path / "track.dat").read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    (tmp_path / "track.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post.track(tmp_path)


def test_record_missing_columns(tmp_path):
    write_track(tmp_path, [22], [2.0])
    data = np.loadtxt(tmp_path / "track.dat")
    np.savetxt(tmp_path / "track.dat", data[:, :-2])
    with pytest.raises(ValueError, match="columns"):
        post.track(tmp_path)


def test_command_line(tmp_path, capsys):
    write_track(tmp_path, [21, 22], [1.95, 2.0], offset=-1)
    assert post.main(["track", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "windows = 2" in lines
    assert "code = 22" in lines
    assert "start_code = 21" in lines
    assert "code_shift = 1" in lines
    assert "found_error = 0" in lines
