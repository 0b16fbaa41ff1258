import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate  # noqa: E402
import model  # noqa: E402


def test_ring_fit_recovers_charge_and_fixed_delay():
    currents = np.array([150, 200, 250, 300, 350]) * 1e-9
    charge, fixed = 120e-15, 20e-9
    frequencies = 1 / (charge / currents + fixed)
    ring = model.Ring.fit(currents, frequencies)
    assert ring.charge == pytest.approx(charge, rel=1e-9)
    assert ring.fixed == pytest.approx(fixed, rel=1e-6)
    assert ring.frequency(250e-9) == pytest.approx(1 / (charge / 250e-9 + fixed))
    assert ring.worst_error_pct(currents, frequencies) < 1e-6


def test_ring_fit_needs_two_positive_points():
    with pytest.raises(ValueError):
        model.Ring.fit([250e-9], [2e6])
    with pytest.raises(ValueError):
        model.Ring.fit([250e-9, -1e-9], [2e6, 1e6])


def test_window_count_at_two_megahertz():
    assert model.window_count(2.0e6) == 128
    assert model.window_count(2.01e6) == 128
    assert model.window_count(2.02e6) == 129
    assert model.window_count(1.0e6) == 64


def test_search_keeps_129_and_clears_130():
    assert model.search(lambda c: 129 / 64 * 1e6) == 63
    assert model.search(lambda c: 130 / 64 * 1e6) == 0
    assert model.search(lambda c: 2.02e6, 0.5) == 63
    assert model.search(lambda c: 2.02e6, 0.75) == 0


def test_search_finds_the_code_at_two_megahertz():
    # 2 MHz at code 40: code 41 reads 129.23 edges and code 42 reads 130.46
    def ring(code, scale=1.0):
        return scale * 2e6 * (64 + code) / (64 + 40)

    assert model.search(ring) == 41
    assert model.search(ring, 0.76) == 41
    assert model.search(ring, 0.78) == 40
    assert model.search(lambda c: ring(c, 1.02)) == 39


def test_search_takes_a_phase_for_each_step():
    assert model.search(lambda c: 2.02e6, [0.8, 0, 0, 0, 0, 0]) == 0b011111
    assert model.search(lambda c: 2.02e6, [0, 0, 0, 0, 0, 0.8]) == 0b111110
    with pytest.raises(ValueError):
        model.search(lambda c: 2.02e6, [0.5] * 5)


def test_search_ends_at_the_rails():
    assert model.search(lambda c: 1e6) == 63
    assert model.search(lambda c: 4e6) == 0


def test_trim_figures_known_range():
    frequencies = 2e6 * (64 + np.arange(64)) / 96
    figures = model.trim_figures(frequencies)
    assert figures["down_pct"] == pytest.approx(100 * 32 / 96)
    assert figures["up_pct"] == pytest.approx(100 * 31 / 96)
    assert figures["reversals"] == 0


def test_trim_figures_counts_a_reversal_wherever_it_lies():
    frequencies = 2e6 * (64 + np.arange(64)) / 96
    low = frequencies.copy()
    low[10], low[11] = low[11], low[10]
    high = frequencies.copy()
    high[50], high[51] = high[51], high[50]
    assert model.trim_figures(low)["reversals"] == 1
    assert model.trim_figures(high)["reversals"] == 1


def test_trim_figures_wrong_length():
    with pytest.raises(ValueError):
        model.trim_figures(np.ones(63))


def test_reset_to_done_budget():
    assert model.reset_to_done_cycles() == 468


def test_parse_points_in_order_and_complete():
    output = "noise\npoint 1 2.0E-07\npoint 0 1.0E-07\n"
    assert list(calibrate.parse_points(output, 2)) == pytest.approx([1e-7, 2e-7])
    with pytest.raises(RuntimeError):
        calibrate.parse_points("point 0 1.0E-07\n", 2)
    with pytest.raises(ValueError):
        calibrate.parse_points("point 0 garbage\n", 1)


def test_corner_needs_signoff_environment():
    with pytest.raises(RuntimeError):
        calibrate.Corner({})


def array_currents(unit=4e-9, base=38, errors=(0, 0, 0, 0, 0, 0)):
    weights = 2.0 ** np.arange(6) * (1 + np.asarray(errors, dtype=float))
    return np.array([unit * (base + model.bits(code) @ weights) for code in range(64)])


def test_trim_fit_recovers_unit_base_and_group_errors():
    errors = (0.02, -0.01, 0.0, 0.005, -0.003, 0.001)
    currents = array_currents(errors=errors)
    trim = model.TrimArray.fit(currents)
    # Iu is the mean over the 63 switched units, so the errors come back relative to it
    mean = 1 + np.dot(2.0 ** np.arange(6), errors) / 63
    assert trim.unit == pytest.approx(4e-9 * mean, rel=1e-9)
    assert trim.base == pytest.approx(38 / mean, rel=1e-9)
    assert trim.errors == pytest.approx((1 + np.array(errors)) / mean - 1, abs=1e-12)
    assert trim.worst_residual_pct(currents) < 1e-9
    assert trim.current(32) == pytest.approx(currents[32], rel=1e-12)


def test_trim_fit_sees_a_short_top_group():
    # bit 5 two units short: the 31 to 32 step reverses
    currents = array_currents(errors=(0, 0, 0, 0, 0, -2 / 32))
    trim = model.TrimArray.fit(currents)
    assert trim.errors[5] < -0.03
    assert trim.current(32) < trim.current(31)


def test_trim_fit_refuses_bad_input():
    with pytest.raises(ValueError):
        model.TrimArray.fit(np.ones(63))
    with pytest.raises(ValueError):
        model.TrimArray.fit(array_currents()[::-1])
    garbled = array_currents()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        model.TrimArray.fit(garbled)


def test_ring_period_is_charge_over_current_plus_fixed():
    ring = model.Ring(100e-15, 50e-9)
    assert ring.period(200e-9) == pytest.approx(550e-9)
    assert ring.frequency(200e-9) == pytest.approx(1 / 550e-9)


def test_step_sweep_on_a_linear_array():
    # 2 MHz at code 26 of an array of 38 base units, 1.6% step near there
    frequencies = 2e6 * (38 + np.arange(64)) / (38 + 26)
    sweep = model.step_sweep(frequencies)
    assert sweep["step_pct"] == pytest.approx(100 / 64, rel=1e-6)
    # a count of 130 clears, so the result never exceeds 130/64 MHz and stays within a step below 2.0156
    assert sweep["high_hz"] < 130 / 64 * 1e6
    assert sweep["high_hz"] > 2.0e6
    assert sweep["low_hz"] > 2.0156e6 / 1.017
    assert sweep["low_hz"] < 2.0e6


def test_step_sweep_low_and_high_are_ordered_whatever_the_scale():
    frequencies = 2e6 * (38 + np.arange(64)) / (38 + 40)
    for scale in (0.9, 1.1):
        sweep = model.step_sweep(scale * frequencies)
        assert sweep["low_hz"] < sweep["high_hz"]


def test_step_sweep_refuses_bad_input():
    with pytest.raises(ValueError):
        model.step_sweep(np.ones(10))
    falling = 2e6 * (100 - np.arange(64)) / 70
    with pytest.raises(ValueError):
        model.step_sweep(falling)


def test_phase_set_is_fixed():
    first = model.phase_set()
    second = model.phase_set()
    assert len(first) == 48
    assert all(np.array_equal(a, b) for a, b in zip(first, second))
    assert all(p.shape == (6,) for p in first)


def test_fill_replaces_named_tokens_and_refuses_a_missing_one(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nvdda vdda 0 {vdd}\nr1 a b {2*rload}\n")
    assert calibrate.fill(deck, {"vdd": 1.8}) == "* title\nvdda vdda 0 1.8\nr1 a b {2*rload}\n"
    with pytest.raises(RuntimeError):
        calibrate.fill(deck, {"vdd": 1.8, "step": "1n"})


def test_model_decks_have_every_token_that_the_script_fills():
    values = {"trim": {"vdd": 1.8},
              "ring": {"vdd": 1.8, "currents": "250n", "step": "1n", "threshold": 0.9},
              "window": {"vdd": 1.8, "settle_at": 5e-6, "run_at": 5.002e-6, "step": "1n", "stop": 8e-5,
                         "name": "window", **{f"code{k}": 0 for k in range(6)}}}
    for name, fills in values.items():
        text = calibrate.fill(calibrate.DECKS / f"{name}.sp", fills)
        assert "{vdd}" not in text and text.startswith("* ")


def counts_table(counts):
    """Ring frequencies that read the given counts at no phase."""
    return np.asarray(counts, dtype=float) * model.CLOCK_HZ / model.WINDOW_CYCLES


def ramp(centre, code_at_centre, step):
    # counts rise by `step` a code, clipped to stay positive
    return counts_table(np.clip(centre + step * (np.arange(64) - code_at_centre), 20.5, 250.5))


def run_track(frequencies, start, phase=0.0):
    return model.track(lambda c: frequencies[c], start, phase)


def test_track_ends_at_once_in_the_band():
    for count in (126.0, 127.5, 129.9):
        result = run_track(ramp(count, 30, 3), 30)
        assert result == (30, 1, False, [30])


def test_track_steps_up_and_down_by_one():
    frequencies = ramp(127.5, 30, 3)
    assert run_track(frequencies, 27) == (30, 4, False, [27, 28, 29, 30])
    assert run_track(frequencies, 32) == (30, 3, False, [32, 31, 30])


def test_track_band_edges():
    # 125 raises, 126 and 129 end, 130 lowers
    frequencies = ramp(127.5, 30, 3)
    for count, expected in ((125.0, [30, 31]), (125.99, [30, 31]), (126.0, [30]), (129.99, [30]),
                            (130.0, [30, 29])):
        table = frequencies.copy()
        table[30] = counts_table([count])[0]
        assert run_track(table, 30).codes[:2] == expected


def test_track_phase_moves_a_count_across_the_band_edge():
    frequencies = ramp(127.5, 30, 3)
    frequencies[30] = counts_table([129.4])[0]
    assert run_track(frequencies, 30, 0.5).windows == 1
    assert run_track(frequencies, 30, 0.7).codes[:2] == [30, 29]


def test_track_saturates_at_the_rails_and_falls_back():
    fast = ramp(140.5, 0, 3)
    result = run_track(fast, 1)
    assert result.codes == [1, 0, 0, 0, 32, 16, 8, 4, 2, 1]
    assert result.code == 0 and result.windows == 10 and result.fell_back

    slow = ramp(60.5, 0, 1)
    result = run_track(slow, 62)
    assert result.codes[:model.TRACK_WINDOWS] == [62, 63, 63, 63]
    assert result.code == 63 and result.windows == 10 and result.fell_back


def test_track_falls_back_after_four_windows_out_of_the_band():
    frequencies = ramp(127.5, 30, 3)
    result = run_track(frequencies, 25)
    assert result.codes == [25, 26, 27, 28] + model.search_trials(30)
    assert result == (30, 10, True, result.codes)


def test_track_hunts_across_a_step_wider_than_the_band():
    # code 30 reads 124.5 and code 31 reads 130.5
    frequencies = ramp(124.5, 30, 6)
    result = run_track(frequencies, 30)
    assert result.codes[:model.TRACK_WINDOWS] == [30, 31, 30, 31]
    assert result.fell_back and result.code == 30


def test_track_search_takes_the_phases_after_the_windows():
    # code 32 reads 129.6, so the first search step keeps bit 5 below a phase of 0.4 only
    frequencies = ramp(129.6, 32, 2)
    phases = np.zeros(model.TRACK_WINDOWS + model.BITS)
    kept = run_track(frequencies, 10, phases)
    phases[model.TRACK_WINDOWS] = 0.5
    cleared = run_track(frequencies, 10, phases)
    assert kept.fell_back and cleared.fell_back
    assert kept.code == 32 and cleared.code == 31


def test_track_refuses_bad_input():
    frequencies = ramp(127.5, 30, 3)
    with pytest.raises(ValueError):
        run_track(frequencies, 64)
    with pytest.raises(ValueError):
        run_track(frequencies, -1)
    with pytest.raises(ValueError):
        run_track(frequencies, 30, [0.5] * model.BITS)


def test_track_cycles():
    assert model.track_cycles(1) == 98
    assert model.track_cycles(model.TRACK_WINDOWS) == 320
    assert model.track_cycles(model.BITS) == model.reset_to_done_cycles()


def test_track_windows_rule():
    assert model.track_windows_rule() == model.TRACK_WINDOWS
    assert model.track_windows_rule(1.0, 1.5) == 3
    assert model.track_windows_rule(3.0, 1.5) == 4
    assert model.track_windows_rule(2.9, 1.0) == 5
    # six windows take as long as a search
    with pytest.raises(ValueError):
        model.track_windows_rule(3.1, 1.0)
    with pytest.raises(ValueError):
        model.track_windows_rule(2.0, 0)


def test_track_windows_of_the_rtl():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "suntrim_ctrl.sv").read_text()
    found = re.findall(r"localparam\s+int\s+TRACK_WINDOWS\s*=\s*(\d+)\s*;", text)
    assert found == [str(model.TRACK_WINDOWS)]
    found = re.findall(r"localparam\s+logic\s*\[7:0\]\s*RAISE_COUNT\s*=\s*8'd(\d+)\s*;", text)
    assert found == [str(model.RAISE_COUNT)]


def test_search_trials():
    assert model.search_trials(0b101101) == [0b100000, 0b110000, 0b101000, 0b101100, 0b101110, 0b101101]
    assert model.search_trials(0) == [32, 16, 8, 4, 2, 1]


def test_phase_set_for_a_track():
    first = model.phase_set(windows=10)
    second = model.phase_set(windows=10)
    assert len(first) == 48
    assert all(np.array_equal(a, b) for a, b in zip(first, second))
    assert all(p.shape == (10,) for p in first)
    assert np.all(first[1] == 1 / 16)


def test_track_sweep_picks_the_worst_in_either_order():
    # code 30 reads 127.5, code 40 reads 126.2 and code 50 reads 129.8: each ends at once
    frequencies = ramp(127.5, 30, 3)
    frequencies[40] = counts_table([126.2])[0]
    frequencies[50] = counts_table([129.8])[0]
    phases = [np.zeros(10)]
    for starts in ([40, 30, 50], [50, 30, 40]):
        sweep = model.track_sweep(frequencies, starts, phases)
        assert sweep["low_hz"] == pytest.approx(126.2 / 64 * 1e6)
        assert sweep["high_hz"] == pytest.approx(129.8 / 64 * 1e6)
        assert (sweep["low_start"], sweep["high_start"]) == (40, 50)
        assert sweep["windows"] == 1 and sweep["fallbacks"] == 0 and sweep["tracks"] == 3


def test_track_sweep_counts_windows_and_fallbacks_in_either_order():
    frequencies = ramp(127.5, 30, 3)
    for starts in ([29, 25], [25, 29]):
        sweep = model.track_sweep(frequencies, starts, [np.zeros(10)])
        assert sweep["windows"] == 10 and sweep["fallbacks"] == 1


def test_track_sweep_refuses_a_garbled_table():
    frequencies = ramp(127.5, 30, 3)
    phases = [np.zeros(10)]
    with pytest.raises(ValueError):
        model.track_sweep(frequencies[:63], [30], phases)
    for bad in (0.0, -2e6, np.nan):
        garbled = frequencies.copy()
        garbled[5] = bad
        with pytest.raises(ValueError):
            model.track_sweep(garbled, [30], phases)
    with pytest.raises(ValueError):
        model.track_sweep(frequencies, [], phases)


def test_track_after_a_move():
    # the search finds code 30 before the move; after it every code reads 6 counts more
    before = ramp(127.5, 30, 3)
    after = before * (133.5 / 127.5)
    move = model.track_after_move(before, after, [np.zeros(10)])
    assert move["found"] == [30]
    assert move["windows"] == 3 and move["low_code"] == 28
    back = model.track_after_move(after, before, [np.zeros(10)])
    assert back["found"] == [28] and back["high_code"] == 30
    with pytest.raises(ValueError):
        model.track_after_move(before[:10], after, [np.zeros(10)])


HEADER = "* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n"


def fake_corner(tmp_path, vdd="1.8", temp="27", header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* cells\n")
    return calibrate.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                             "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                             "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp})


def test_deck_moves_supply_and_temperature(tmp_path):
    corner = fake_corner(tmp_path)
    text = corner.deck("trim", {}, temp=70, vdd=1.62)
    assert ".param vdd=1.62\n" in text and ".temp 70\n" in text
    assert "vdda vdda 0 1.62\n" in text
    assert "1.8" not in text and ".temp 27" not in text

    text = corner.deck("trim", {})
    assert ".param vdd=1.8\n" in text and "vdda vdda 0 1.8\n" in text and ".temp 27\n" in text


def test_deck_refuses_a_header_without_one_supply_line(tmp_path):
    corner = fake_corner(tmp_path, header="* tt\n.temp 27\n")
    with pytest.raises(RuntimeError):
        corner.deck("trim", {}, vdd=1.62)
    corner = fake_corner(tmp_path, header=HEADER + ".param vdd=1.8\n")
    with pytest.raises(RuntimeError):
        corner.deck("trim", {}, vdd=1.62)


def test_track_conditions_of_each_corner(tmp_path):
    assert calibrate.conditions(fake_corner(tmp_path)) == [(1.8, 27), (1.62, 0), (1.98, 70), (1.8, 0), (1.8, 70)]
    assert calibrate.conditions(fake_corner(tmp_path, "1.62", "0")) == [(1.62, 0), (1.98, 70), (1.62, 70)]
    assert calibrate.conditions(fake_corner(tmp_path, "1.98", "70")) == [(1.98, 70), (1.62, 0), (1.98, 0)]
    assert calibrate.condition_name(1.62, 0) == "1v62_0c"


def test_track_figures_on_known_tables():
    # the temperature moves the crossing by one code each way, the supply by five from low to high
    tables = {(1.8, 27): ramp(127.5, 30, 3), (1.8, 0): ramp(127.5, 31, 3), (1.8, 70): ramp(127.5, 29, 3),
              (1.62, 0): ramp(128.5, 25, 3), (1.98, 70): ramp(126.5, 35, 3)}
    figures, rows = calibrate.track_figures(tables, (1.8, 27))
    assert figures["code"] == 30
    # two steps of 3 counts from code 28 or 32, then a window in the band
    assert figures["windows"] == 3
    assert figures["temp_windows"] == 3
    assert figures["supply_windows"] == 10
    # the search at the high end finds code 35 or 36 with the phase, and both fall back at the low end
    assert figures["fallbacks"] == 3 * 48
    # lowest at code 35 of the high end, highest at code 36 there, which reads 129 or 130
    assert figures["end_low_mhz"] == pytest.approx(126.5 / 64)
    assert figures["end_high_mhz"] == pytest.approx(129.5 / 64)
    assert (figures["code_1v62_0c"], figures["code_1v98_70c"]) == (25, 36)
    assert (figures["code_1v80_0c"], figures["code_1v80_70c"]) == (31, 29)
    assert figures["track_windows"] == model.TRACK_WINDOWS

    assert [start for start, _ in rows] == list(range(64))
    assert rows[30][1]["windows"] == 1 and rows[0][1]["fallbacks"] == 48


def test_track_figures_worst_end_in_either_direction():
    # the same moves with the supply ends swapped
    tables = {(1.8, 27): ramp(127.5, 30, 3), (1.8, 0): ramp(127.5, 31, 3), (1.8, 70): ramp(127.5, 29, 3),
              (1.62, 0): ramp(126.5, 35, 3), (1.98, 70): ramp(128.5, 25, 3)}
    figures, _ = calibrate.track_figures(tables, (1.8, 27))
    assert figures["end_low_mhz"] == pytest.approx(126.5 / 64)
    assert figures["end_high_mhz"] == pytest.approx(129.5 / 64)


def test_track_table_file(tmp_path):
    tables = {key: ramp(127.5, 30, 3) for key in [(1.8, 27), (1.8, 0), (1.8, 70), (1.62, 0), (1.98, 70)]}
    _, rows = calibrate.track_figures(tables, (1.8, 27))
    calibrate.write_track_table(tmp_path / "track_table.txt", rows)
    lines = (tmp_path / "track_table.txt").read_text().splitlines()
    assert len(lines) == 65
    assert lines[31].split() == ["30", "1", "30", "30", "1.9922", "1.9922", "0/48"]
    assert lines[1].split()[1] == "10" and lines[1].split()[-1] == "48/48"


@pytest.mark.parametrize("script", ["exit 1", "echo 'point 0 1e-7'", "echo 'Error: no such model'"])
def test_track_bench_fails_when_a_simulation_fails(tmp_path, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    corner = fake_corner(tmp_path)
    env = {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(corner.folder),
           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    run = subprocess.run([sys.executable, str(Path(calibrate.__file__)), "--track"], env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "end_low_mhz" not in run.stdout


def test_track_from_reach_ends_past_a_search_code_at_the_top_of_the_band():
    # 2 MHz exactly 0.2% above code 25, steps of 2.2%: the search keeps 25 (129.7 edges), while
    # a window with a late phase reads 130 there and the track steps on to 24
    frequencies = 2e6 * 1.002 * 1.022 ** (np.arange(model.CODES) - 25) * 129.7 / 128.26
    found = model.search(lambda c: frequencies[c])
    assert found == 25
    assert model.track_reach() == 2
    for start in (found - model.track_reach(), found + model.track_reach()):
        for phase in (0.0, 0.5, 0.9):
            result = model.track(lambda c: frequencies[c], start, phase)
            assert not result.fell_back
            assert result.windows <= model.TRACK_WINDOWS
    late = model.track(lambda c: frequencies[c], found + model.track_reach(), 0.9)
    assert late.code == found - 1
    assert late.windows == model.TRACK_WINDOWS


def test_drift_span_takes_the_whole_range():
    # a bowed curve whose ends are equal still drifts by its middle
    assert model.drift_span_pct([2.00e6, 2.03e6, 2.00e6], 2.0e6) == pytest.approx(1.5)
    assert model.drift_span_pct([2.00e6, 1.96e6, 2.02e6], 2.0e6) == pytest.approx(3.0)
    assert model.drift_span_pct([2.02e6, 1.96e6, 2.00e6], 2.0e6) == pytest.approx(3.0)
    assert model.drift_span_pct([1.9e6, 2.1e6], 1.0e6) == pytest.approx(20.0)


@pytest.mark.parametrize("frequencies,reference", [([2e6], 2e6), ([2e6, float("nan")], 2e6), ([2e6, -1.0], 2e6),
                                                   ([2e6, 2.1e6], 0.0), ([[2e6, 2.1e6]], 2e6)])
def test_drift_span_refuses_bad_input(frequencies, reference):
    with pytest.raises(ValueError):
        model.drift_span_pct(frequencies, reference)
