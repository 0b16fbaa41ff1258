#!/usr/bin/env python3
"""Datasheet tables and plots from the output of one signoff run of signoff/suntrim.toml."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import model  # noqa: E402
import post  # noqa: E402
import waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#2060b0", "ss_cold": "#30a040", "ff_hot": "#c03030"}

# where each figure comes from
TRANSISTORS = "transistors: extracted core, distribution and ring"
SOURCES = {
    "system": "transistors: extracted core, distribution and ring, logic in d_cosim",
    "calibration.ring_mhz": TRANSISTORS + ", one counted window",
    "calibration.agree_pct": "model against transistors",
    "calibration.done_us": "model with the RTL in Icarus",
    "calibration.sweep_low_mhz": "model on block benches of the three extracted blocks",
    "calibration.sweep_high_mhz": "model on block benches of the three extracted blocks",
    "calibration.drift_pct": TRANSISTORS,
    "trim": "model on block benches of the three extracted blocks",
    "trimstep.worst_error_pct": "model on the extracted core's levels, mismatch",
    "trimstep": "extracted core, mismatch",
    "untrimmed": TRANSISTORS + ", mismatch",
    "mismatch": "extracted core and distribution, mismatch",
    "loop": "schematic reference",
    "refstate": "schematic reference",
    "refnoise": "estimate from .noise: extracted core and distribution",
    "logic": "RTL in Icarus",
    "flow": "routed logic, stock OpenROAD flow, slow and fast Liberty",
    "suntrim_core": "extracted layout",
    "ctatloop": "schematic reference",
    "ringtemp": "extracted distribution and ring from an ideal 250 nA",
    "outtemp": "transistors: extracted core and distribution",
    "track": "transistors: extracted core, distribution and ring, logic in d_cosim",
    "trackmodel": "model on block benches of the three extracted blocks",
}
for bench in ("wake", "supply", "quiescent", "sleep", "startup", "ringcharge", "ringsupply"):
    SOURCES[bench] = TRANSISTORS


def source(figure):
    """The source of a figure, by its own name first and then by its bench."""
    if figure in SOURCES:
        return SOURCES[figure]
    bench = figure.split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    raise KeyError(f"no source known for {figure}")


def read_rows(config):
    """Every [[spec]] row of a configuration, those of the files that it includes first."""
    data = tomllib.loads((ROOT / config).read_text())
    includes = data.get("include", [])
    rows = {}
    for path in [includes] if isinstance(includes, str) else includes:
        rows.update(read_rows(path))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    """row -> list of (where, value, unit) from a spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected the columns row, where, value and unit")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: unreadable value in {line}") from error
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not values:
        raise ValueError(f"{path}: no rows")
    return values


def worst(row, entries):
    """The entry nearest to failing the row's limit, or to either end of a two-sided one."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(entries, key=lambda e: min(e[1] - low, high - e[1]))
    if low is not None:
        return min(entries, key=lambda e: e[1])
    return max(entries, key=lambda e: e[1])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    if not parts:
        return "reported"
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def characteristics(rows, values):
    """Lines of an RST list-table: every row with a figure, its limit and its worst figure."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 12 12 8 10 24", "",
             "   * - Parameter", "     - Limit", "     - Worst", "     - Unit", "     - Where", "     - Source"]
    missing = []
    for name, row in rows.items():
        if name not in values:
            missing.append(name)
            continue
        entries = values[name]
        where, value, unit = worst(row, entries)
        spread = [v for _, v, _ in entries]
        figure = f"{value:.4g}"
        if len({w for w, _, _ in entries}) > 1 and min(spread) != max(spread):
            figure += f" ({min(spread):.4g} to {max(spread):.4g})"
        about = row.get("about", name).replace("*", r"\*")
        lines += [f"   * - {about}", f"     - {limit_text(row)}", f"     - {figure}", f"     - {unit or row.get('unit', '')}",
                  f"     - {where}", f"     - {source(row['figure'])}"]
    return lines, missing


def trim_curves(run):
    """Ring frequency against code at each corner, from the trim bench's block benches."""
    curves = {}
    for corner in CORNERS:
        folder = run / "spec" / "trim" / corner
        itrim = calibrate.parse_points((folder / "trim.log").read_text(), model.CODES)
        ring_f = calibrate.parse_points((folder / "ring.log").read_text(), len(calibrate.RING_CURRENTS_NA))
        ring = model.Ring.fit(np.array(calibrate.RING_CURRENTS_NA) * 1e-9, ring_f)
        curves[corner] = ring.frequency(itrim)
    return curves


def search_trace(path):
    """Trial code against time from reset release, and the time of DONE, from system.dat."""
    time, signals, release, done_at, edges = post.search_record(path)
    cycles, word = waves.code_trace(edges, time, signals[4:10], signals[0].max() / 2)
    return cycles - release, word, done_at - release


def track_trace(path):
    """Code against time from EN rising, and the time of DONE, from a track bench's record."""
    time, signals = waves.read_wrdata(path, 17)
    clk, _, en, _, done = signals[:5]
    threshold = clk.max() / 2
    en_rise = waves.crossings(time, en, threshold)
    if en_rise.size != 1:
        raise ValueError(f"{path}: expected one EN edge, found {en_rise.size}")
    done_rise = waves.crossings(time, done, threshold)
    done_rise = done_rise[done_rise > en_rise[0]]
    if done_rise.size < 1:
        raise ValueError(f"{path}: no DONE after EN rises")
    edges = waves.crossings(time, clk, threshold)
    cycles, word = waves.code_trace(edges[edges > en_rise[0]], time, signals[5:11], threshold)
    return cycles - en_rise[0], word, done_rise[0] - en_rise[0]


def plot_track(traces, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.0))
    for (name, (time, word, done)), colour in zip(traces.items(), (COLOURS["tt"], COLOURS["ff_hot"])):
        axes.step(time * 1e6, word, where="post", color=colour, label=name)
        axes.axvline(done * 1e6, color=colour, ls="--", lw=0.8)
    axes.set(xlabel="time from EN rising (µs)", ylabel="CODE", xlim=(0, None))
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_trim(curves, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner, frequencies in curves.items():
        axes.plot(np.arange(model.CODES), frequencies * 1e-6, ".-", ms=3, lw=0.8, color=COLOURS[corner],
                  label=corner)
    axes.axhspan(1.94, 2.06, color="0.85", zorder=0, label="1.94 to 2.06 MHz")
    axes.set(xlabel="code", ylabel="ring frequency (MHz)", xlim=(0, 63))
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_search(trace, path):
    time, word, done = trace
    figure, axes = plt.subplots(figsize=(5.5, 3.0))
    axes.step(time * 1e6, word, where="post", color=COLOURS["tt"])
    axes.axvline(done * 1e6, color="0.4", ls="--", lw=0.8)
    axes.text(done * 1e6, 2, " DONE", fontsize=8, color="0.3")
    axes.set(xlabel="time from RST_N release (µs)", ylabel="CODE", ylim=(-1, 64), xlim=(0, time[-1] * 1e6))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_wake(folder, path):
    wakes = (("cold", "cold wake"), ("held100m", "held wake after 100 ms of sleep"))
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 4.6), sharex=True, sharey="row")
    for code, colour in ((0, COLOURS["tt"]), (63, COLOURS["ff_hot"])):
        time, signals, intervals = post.wake_trace(folder / f"wake_code{code}.dat")
        for column, (wake, title) in enumerate(wakes):
            start, end = intervals[wake]
            shown = (time >= start - 2e-6) & (time <= end)
            since = (time[shown] - start) * 1e6
            for k, current in enumerate(signals[:4]):
                axes[0, column].plot(since, current[shown] * 1e9, lw=0.8, color=colour,
                                     label=f"IOUT0 to IOUT3, code {code}" if k == 0 else None)
            axes[1, column].plot(since, signals[4][shown], lw=0.8, color=colour, label=f"vbp, code {code}")
            axes[0, column].set_title(title, fontsize=9)
    for panel in axes[1]:
        panel.set(xlabel="time from EN rising (µs)", xlim=(-2, 50))
    axes[0, 0].set(ylabel="output current (nA)")
    axes[1, 0].set(ylabel="vbp (V)")
    for row in axes:
        row[0].legend(fontsize=7)
        for panel in row:
            panel.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def supply_curve(path):
    """Supply levels and the mean output current at each, from one supply record."""
    time, signals = waves.read_wrdata(path, 13)
    steps = waves.plateau_means(time, signals[4], signals[:4])
    return np.array([level for level, _ in steps]), np.array([np.mean(means) for _, means in steps])


def log_sweep(log, prefix, suffix="", scale=1.0):
    """Points of a swept figure printed as PREFIX<N>SUFFIX = value, with N times `scale` as abscissa."""
    pattern = re.compile(rf"^{re.escape(prefix)}(\d+){re.escape(suffix)}\s*=\s*(\S+)$")
    points = {}
    for line in Path(log).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            points[int(match.group(1)) * scale] = float(match.group(2))
    if len(points) < 2:
        raise ValueError(f"{log}: fewer than two points of {prefix}N{suffix}")
    abscissa = np.array(sorted(points))
    return abscissa, np.array([points[x] for x in abscissa])


def ring_supply(log):
    """Ring frequency at each supply, from the ringsupply bench's log."""
    return log_sweep(log, "f_mhz_", scale=0.01)


def output_temperature(log):
    """Output current in nA at each temperature, from the outtemp bench's log."""
    return log_sweep(log, "i_t", "_na")


def plot_supply(run, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for corner in CORNERS:
        for code, style in ((0, "o-"), (63, "s--")):
            levels, current = supply_curve(run / "spec" / "supply" / corner / f"supply_code{code}.dat")
            left.plot(levels, current * 1e9, style, ms=3, lw=0.8, color=COLOURS[corner],
                      label=f"{corner}, code {code}")
        levels, frequency = ring_supply(run / "spec" / "ringsupply" / corner / "run.log")
        right.plot(levels, frequency, "o-", ms=3, lw=0.8, color=COLOURS[corner], label=corner)
    left.set(xlabel="VDDA (V)", ylabel="mean output current (nA)", ylim=(0, 720))
    right.set(xlabel="VDDA (V)", ylabel="ring frequency, code 100000 (MHz)")
    left.legend(fontsize=6, ncol=3, loc="upper left")
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_temperature(run, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        celsius, current = output_temperature(run / "spec" / "outtemp" / corner / "run.log")
        axes.plot(celsius, current, "o-", ms=3, lw=0.8, color=COLOURS[corner], label=corner)
    axes.set(xlabel="temperature (°C)", ylabel="IOUT0 at code 100000 (nA)", xlim=(0, 70))
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="output folder of the signoff run, such as build/signoff/suntrim")
    parser.add_argument("--config", default="signoff/suntrim.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--name", required=True, help="the run, as the tables name it")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    rows = read_rows(args.config)
    values = read_values(args.run / "spec" / "values.csv")
    header = [f".. Generated by scripts/datasheet.py from {args.name}. Do not edit.", ""]
    missing = []
    for name, stretch in (("characteristics.inc", False), ("reported.inc", True)):
        chosen = {key: row for key, row in rows.items() if bool(row.get("stretch")) == stretch}
        lines, absent = characteristics(chosen, values)
        missing += absent
        (args.out / name).write_text("\n".join(header + lines) + "\n")

    plot_trim(trim_curves(args.run), args.out / "trim_curve.png")
    plot_search(search_trace(args.run / "spec" / "system" / "tt" / "system.dat"), args.out / "search_trace.png")
    plot_wake(args.run / "spec" / "wake" / "ss_cold", args.out / "wake_ss_cold.png")
    plot_supply(args.run, args.out / "supply_curve.png")
    plot_temperature(args.run, args.out / "temperature_curve.png")
    tracks = {f"loaded {label} the search's code": track_trace(args.run / "spec" / "track" / f"tt_offset_{offset}"
                                                               / "track.dat")
              for label, offset in (("two below", "-2"), ("two above", "2"))}
    plot_track(tracks, args.out / "track_trace.png")
    for name in missing:
        print(f"datasheet: row {name} has no figure in this run", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
