#!/usr/bin/env python3
"""Figures of the Suntrim benches from the waveforms that their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import waves  # noqa: E402

# the ends of the trim range, which bound every code that the search can settle on
CODES = (0, 63)


def each_code(folder, stem, measure):
    """One record a code, named STEM_codeN.dat, measured alike."""
    return {code: measure(folder / f"{stem}_code{code}.dat") for code in CODES}


def combine(per_code, worst):
    """The worst over the codes under the plain name, then each code's own figures."""
    codes = sorted(per_code)
    figures = {name: pick(per_code[code][name] for code in codes) for name, pick in worst.items()}
    for code in codes:
        figures.update({f"{name}_code{code}": value for name, value in per_code[code].items()})
    return figures


# the awake intervals of the wake bench, in the order of the deck
WAKES = ("cold", "held20u", "held1m", "held100m")
HELD = WAKES[1:]

# the trim groups' drains rise to vdda within a few microseconds of the cut
DROOP_START = 20e-6


def wake_trace(path):
    """The wake bench's record and each wake's awake interval, from its EN rise to its EN fall."""
    time, signals = waves.read_wrdata(path, 11)
    return time, signals, dict(zip(WAKES, waves.awake_intervals(time, signals[10], len(WAKES))))


def wake_figures(time, signals, start, end):
    """Settling times and peak of one wake, each final value taken at the end of its interval."""
    inside = waves.during(time, start, end)
    time = time[inside]
    currents = [signal[inside] for signal in signals[:4]]
    itrim = signals[5][inside]
    loads = [signal[inside] for signal in signals[6:10]]
    return {
        "settle_us": 1e6 * waves.worst_settle(time, currents, start),
        "peak_ratio": waves.peak_ratio(time, currents, start),
        "itrim_us": 1e6 * waves.settle_time(time, itrim, start),
        "load_us": 1e6 * waves.worst_settle(time, loads, start),
        "iout_na": 1e9 * float(np.mean([current[-1] for current in currents])),
    }


def wake_record(path):
    time, signals, intervals = wake_trace(path)
    each = {}
    for name, (start, end) in intervals.items():
        try:
            each[name] = wake_figures(time, signals, start, end)
        except ValueError as error:
            raise ValueError(f"{path}: {name} wake from {1e6 * start:.3f} us: {error}") from error

    # The bus over the 100 ms sleep, from the end of the step that the cut drains give it, up to
    # the edge that ends the sleep. That step is undone at the next wake.
    droop = waves.change_over(time, signals[4], intervals["held1m"][1] + DROOP_START,
                              intervals["held100m"][0] - waves.EDGE_GUARD)
    figures = {
        "settle_us": max(each[name]["settle_us"] for name in WAKES),
        "held_us": max(each[name]["settle_us"] for name in HELD),
        "cold_us": each["cold"]["settle_us"],
        "peak_ratio": max(each[name]["peak_ratio"] for name in WAKES),
        "droop_mv": 1e3 * droop,
        "itrim_us": max(each[name]["itrim_us"] for name in WAKES),
        "load_us": max(each[name]["load_us"] for name in WAKES),
        "iout_na": each["cold"]["iout_na"],
    }
    for name in WAKES:
        figures.update({f"{figure}_{name}": value for figure, value in each[name].items() if figure != "iout_na"})
    return {figure: float(value) for figure, value in figures.items()}


def farthest(values):
    """The value of largest magnitude, its sign kept."""
    return max(values, key=abs)


def wake(folder):
    worst = {name: max for name in ("settle_us", "held_us", "cold_us", "peak_ratio", "itrim_us", "load_us")}
    worst["droop_mv"] = farthest
    for name in WAKES:
        worst.update({f"{figure}_{name}": max for figure in ("settle_us", "peak_ratio", "itrim_us", "load_us")})
    return combine(each_code(folder, "wake", wake_record), worst)


def startup(folder):
    time, (i0, i1, i2, i3, vbp, vdda) = waves.read_wrdata(folder / "startup.dat", 6)
    top = vdda[-1]
    start = time[np.nonzero(vdda >= top - 1e-3)[0][0]]
    final = float(np.mean([i0[-1], i1[-1], i2[-1], i3[-1]]))
    peak = float(np.max([i0, i1, i2, i3]))
    return {
        "settle_us": 1e6 * waves.worst_settle(time, [i0, i1, i2, i3], start),
        "vbp_settle_us": 1e6 * waves.settle_time(time, vbp, start),
        "iout_na": 1e9 * final,
        "peak_na": 1e9 * peak,
        "peak_ratio": peak / final,
    }


def supply_record(path):
    time, signals = waves.read_wrdata(path, 13)
    currents, vdda, outputs, sources = signals[:4], signals[4], signals[5:9], signals[9:13]
    steps = waves.plateau_means(time, vdda, currents + outputs + sources)
    levels = [level for level, _ in steps]
    nominal = steps[int(np.argmin(np.abs(np.array(levels) - 1.8)))][1]
    change = max(waves.spread_pct([means[k] for _, means in steps], nominal[k]) for k in range(4))
    low = steps[0][1]
    return {
        "change_pct": change,
        "iout_low_v": min(low[4:8]),
        "cascode_margin_v": min(low[4 + k] - low[8 + k] for k in range(4)),
        "supply_low_v": levels[0],
        "supply_high_v": levels[-1],
    }


def supply(folder):
    # the supply range is the one that both codes covered
    worst = {"change_pct": max, "iout_low_v": min, "cascode_margin_v": min, "supply_low_v": max,
             "supply_high_v": min}
    return combine(each_code(folder, "supply", supply_record), worst)


def search_record(path):
    """The system bench's record: time, signals, reset release, DONE and the clock edges after the release."""
    time, signals = waves.read_wrdata(path, 10)
    clk, rst_n, _, done = signals[:4]
    threshold = clk.max() / 2
    release = waves.crossings(time, rst_n, threshold)
    done_rise = waves.crossings(time, done, threshold)
    if release.size < 1 or done_rise.size < 1:
        raise ValueError(f"{path}: no reset release or no DONE in the record")
    edges = waves.crossings(time, clk, threshold)
    return time, signals, release[0], done_rise[0], edges[edges > release[0]]


def system(folder):
    time, signals, release, done_at, edges = search_record(folder / "system.dat")
    threshold = signals[0].max() / 2
    cycles, word = waves.code_trace(edges[edges < done_at], time, signals[4:10], threshold)
    ring_clk = signals[2]
    final = int(word[-1])
    windows = [w for w in waves.search_windows(cycles, word) if w[0] == final]
    if not windows:
        raise ValueError(f"no count window at the final code {final}")
    _, start, stop = windows[-1]
    ring_edges = waves.crossings(time, ring_clk, threshold)
    return {
        "ring_mhz": 1e-6 * waves.edge_frequency(ring_edges, start, stop),
        "done_us": 1e6 * (done_at - release),
        "code": final,
    }


def first_after(edges, instant, what):
    later = edges[edges > instant]
    if later.size == 0:
        raise ValueError(what)
    return later[0]


def track(folder):
    path = folder / "track.dat"
    time, signals = waves.read_wrdata(path, 17)
    clk, rst_n, en, ring_clk, done = signals[:5]
    code_bits, asked_bits = signals[5:11], signals[11:17]
    threshold = clk.max() / 2
    edges = waves.crossings(time, clk, threshold)
    done_rises = waves.crossings(time, done, threshold)
    done_falls = waves.crossings(time, done, threshold, rising=False)

    # load
    releases = waves.crossings(time, rst_n, threshold)
    if releases.size == 0:
        raise ValueError(f"{path}: RST_N is never released")
    release = releases[0]
    en_rise = first_after(waves.crossings(time, en, threshold), release,
                          f"{path}: EN never rises after the release")
    loaded = first_after(done_rises, release, f"{path}: DONE never rises from the load")
    if loaded > en_rise:
        raise ValueError(f"{path}: DONE never rises from the load before EN rises")
    asked = int(waves.word_at(edges[waves.edge_before(edges, loaded)], time, asked_bits, threshold)[0])
    start_code = int(waves.word_at(en_rise, time, code_bits, threshold)[0])
    if start_code != asked:
        raise ValueError(f"{path}: the load gave code {start_code}, but CODE_IN asked for {asked}")

    # track
    fall = first_after(done_falls, en_rise, f"{path}: DONE never falls after EN rises")
    rise = first_after(done_rises, fall, f"{path}: DONE never rises again after the track, "
                       f"within the {1e6 * time[-1]:.1f} us of the record")
    windows = waves.track_windows(edges, waves.edge_before(edges, fall),
                                  waves.edge_before(edges, rise))
    middles = [(start + stop) / 2 for start, stop in windows]
    window_codes = waves.word_at(middles, time, code_bits, threshold)
    final = int(waves.word_at(rise, time, code_bits, threshold)[0])
    at_final = [window for window, code in zip(windows, window_codes) if code == final]
    if not at_final:
        raise ValueError(f"{path}: no counted window at the final code {final}")
    start, stop = at_final[-1]
    ring_edges = waves.crossings(time, ring_clk, threshold)

    # the deck's assumed search code, which the final code must follow
    found, offset = read_found(folder / "track_code.txt")
    if start_code != found + offset:
        raise ValueError(f"{path}: the load gave code {start_code}, but the deck's found code "
                         f"{found} and offset {offset} make {found + offset}")

    return {
        "ring_mhz": 1e-6 * waves.edge_frequency(ring_edges, start, stop),
        "windows": len(windows),
        "track_us": 1e6 * (rise - en_rise),
        "code": final,
        "start_code": start_code,
        "code_shift": final - start_code,
        "found_error": final - found,
    }


def read_found(path):
    """The track deck's found code and offset: a title line, then the two whole numbers."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 2 or lines[0] != ["found", "offset"] or len(lines[1]) != 2:
        raise ValueError(f"{path}: expected the line 'found offset' and one line of two numbers")
    values = [float(field) for field in lines[1]]
    if not all(value.is_integer() for value in values):
        raise ValueError(f"{path}: found and offset must be whole numbers, got {lines[1]}")
    return int(values[0]), int(values[1])


def read_levels(path):
    """itrim at every code, as the trimstep deck writes it: a title line, then code and current."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["code", "itrim"]:
        raise ValueError(f"{path}: no title line")
    levels = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: unreadable line {line!r}")
        code, level = int(fields[0]), float(fields[1])
        if code in levels:
            raise ValueError(f"{path}: code {code} twice")
        levels[code] = level
    if sorted(levels) != list(range(model.CODES)):
        raise ValueError(f"{path}: expected codes 0 to {model.CODES - 1}, got {len(levels)} codes")
    return np.array([levels[code] for code in range(model.CODES)])


def trimstep(folder):
    levels = read_levels(folder / "itrim.dat")
    return {
        "worst_error_pct": model.calibrated_error_pct(levels),
        "reversals": int(np.sum(np.diff(levels) < 0)),
    }


BENCHES = {"wake": wake, "startup": startup, "supply": supply, "system": system, "track": track,
           "trimstep": trimstep}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    figures = BENCHES[args.bench](Path(args.folder))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
