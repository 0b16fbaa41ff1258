#!/usr/bin/env python3
"""Calibration of Suntrim at one corner: block benches feed the model, the model searches,
and one counted window on transistors checks the code that it finds."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
RING_CURRENTS_NA = [150, 180, 210, 240, 270, 300, 330, 360]
DRIFT_TEMPS = (0, 35, 70)
DRIFT_CYCLES = 16
SUPPLY_RANGE = (1.62, 1.98)
TEMP_RANGE = (0, 70)
# largest transient step of the ring sweep and the counted windows. At tt 1 ns reads within
# 0.01% of 0.5 ns and 0.25 ns run with reltol = 1e-5, while 5 ns reads the ring 0.6% low.
RING_STEP = "1n"


class Corner:
    def __init__(self, environ):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(k)]
        if missing:
            raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])

    def deck(self, name, values, temp=None, vdd=None):
        """A deck of benches/model/ with the corner's header, the netlists and the analog top after its title."""
        header = self.header
        if temp is not None:
            header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", header)
            if count != 1:
                raise RuntimeError("the corner header has no single .temp line")
        if vdd is not None:
            header, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", header)
            if count != 1:
                raise RuntimeError("the corner header has no single .param vdd line")
        supply = self.vdd if vdd is None else vdd
        title, _, body = fill(DECKS / f"{name}.sp", {"vdd": supply, **values}).partition("\n")
        top = (ROOT / "analog" / "suntrim_analog.spice").read_text()
        return f"{title}\n{header}\n{self.netlist}\n{top}\n{body}"


def fill(path, values):
    """The deck's text with every {name} of `values` replaced; a name that the deck lacks is an error."""
    text = path.read_text()
    for key, value in values.items():
        token = "{" + key + "}"
        if token not in text:
            raise RuntimeError(f"{path.name} has no {token}")
        text = text.replace(token, str(value))
    return text


def ngspice(corner, name, text):
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True,
                            timeout=1800)
    (corner.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def levels(code, vdd):
    return [vdd if (code >> k) & 1 else 0.0 for k in range(model.BITS)]


def trim_sweep(corner, vdd=None, temp=None, suffix=""):
    """itrim of the core into the distribution mirror, at every code."""
    output = ngspice(corner, f"trim{suffix}", corner.deck("trim", {}, temp, vdd))
    return parse_points(output, model.CODES)


def ring_sweep(corner, vdd=None, temp=None, suffix=""):
    """Ring frequency against the current into the distribution mirror."""
    supply = corner.vdd if vdd is None else vdd
    values = {"currents": " ".join(f"{current}n" for current in RING_CURRENTS_NA),
              "step": RING_STEP, "threshold": supply / 2}
    output = ngspice(corner, f"ring{suffix}", corner.deck("ring", values, temp, vdd))
    return parse_points(output, len(RING_CURRENTS_NA))


def parse_points(output, count):
    values = {}
    for line in output.splitlines():
        match = re.match(r"^point (\d+) (\S+)$", line.strip())
        if match:
            values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(count)):
        raise RuntimeError(f"expected {count} points, got {len(values)}")
    return np.array([values[k] for k in range(count)])


def counted_window(corner, code, temp=None, name="window", cycles=model.WINDOW_CYCLES):
    """The analog top at a fixed code: ring preset, 8 cycles to settle, one 64-cycle window."""
    vdd = corner.vdd
    settle_at = 5e-6
    start = settle_at + model.SETTLE_CYCLES / model.CLOCK_HZ
    stop = start + cycles / model.CLOCK_HZ
    values = {f"code{k}": level for k, level in enumerate(levels(code, vdd))}
    values.update({"settle_at": settle_at, "run_at": settle_at + 2e-9, "step": RING_STEP,
                   "stop": stop + 1e-6, "name": name})
    ngspice(corner, name, corner.deck("window", values, temp))
    time, (ring_clk,) = waves.read_wrdata(corner.folder / f"{name}.dat", 1)
    edges = waves.crossings(time, ring_clk, vdd / 2)
    count = int(np.sum((edges >= start) & (edges < stop)))
    return count, waves.edge_frequency(edges, start, stop)


def reset_to_done(corner, frequencies):
    """The RTL searches against a ring that runs at the model's frequency for each code."""
    table = corner.folder / "ring_periods.hex"
    table.write_text("\n".join(f"{int(round(1e12 / f)):08x}" for f in frequencies) + "\n")
    binary = corner.folder / "model_search.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_model_search",
                                  str(ROOT / "tests" / "logic" / "tb_model_search.sv")] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+periods={table}"], capture_output=True, text=True,
                         timeout=600)
    found = dict(re.findall(r"(?m)^(done_cycles|code) (\d+)$", run.stdout))
    if run.returncode != 0 or set(found) != {"done_cycles", "code"}:
        raise RuntimeError(f"logic run failed:\n{run.stdout}\n{run.stderr}")
    return int(found["done_cycles"]), int(found["code"])


def block_model(corner, vdd=None, temp=None, suffix=""):
    """The trim array and the ring, each fitted to its block bench at this corner."""
    itrim = trim_sweep(corner, vdd, temp, suffix)
    ring_f = ring_sweep(corner, vdd, temp, suffix)
    currents = np.array(RING_CURRENTS_NA) * 1e-9
    return itrim, model.TrimArray.fit(itrim), ring_f, model.Ring.fit(currents, ring_f)


def calibrate(corner):
    itrim, trim, ring_f, ring = block_model(corner)
    frequencies = ring.frequency(trim.currents())
    code = model.search(lambda c: frequencies[c])
    f_model = float(frequencies[code])
    sweep = model.step_sweep(frequencies)
    count, f_window = counted_window(corner, code)
    # the drift needs a frequency, not a count, so its windows are cut short to save run time
    drift = [counted_window(corner, code, temp, f"window_{temp}c", cycles=DRIFT_CYCLES)[1] for temp in DRIFT_TEMPS]
    done_cycles, logic_code = reset_to_done(corner, frequencies)
    figures = {
        "ring_mhz": f_window * 1e-6,
        "agree_pct": abs(f_model / f_window - 1) * 100,
        "drift_pct": model.drift_span_pct(drift, f_window),
        **{f"ring_{temp}c_mhz": f * 1e-6 for temp, f in zip(DRIFT_TEMPS, drift)},
        "done_us": done_cycles / model.CLOCK_HZ * 1e6,
        "code": code,
        "logic_code": logic_code,
        "window_count": count,
        "model_mhz": f_model * 1e-6,
        "sweep_low_mhz": sweep["low_hz"] * 1e-6,
        "sweep_high_mhz": sweep["high_hz"] * 1e-6,
        "sweep_low_code": sweep["low_code"],
        "sweep_high_code": sweep["high_code"],
        "sweep_step_pct": sweep["step_pct"],
        "untrimmed_mhz": float(frequencies[model.START_CODE]) * 1e-6,
        "unit_na": trim.unit * 1e9,
        "base_units": trim.base,
        **{f"group{k}_error_pct": 100 * float(e) for k, e in enumerate(trim.errors)},
        "trim_fit_error_pct": trim.worst_residual_pct(itrim),
        "ring_charge_fc": ring.charge * 1e15,
        "ring_fixed_ns": ring.fixed * 1e9,
        "ring_fit_error_pct": ring.worst_error_pct(np.array(RING_CURRENTS_NA) * 1e-9, ring_f),
        "itrim_code32_na": float(itrim[model.START_CODE]) * 1e9,
    }
    return figures


def trim_range(corner):
    """Trim range and monotonicity of the ring frequency over the 64 codes, on the measured currents."""
    itrim, _, _, ring = block_model(corner)
    figures = model.trim_figures(ring.frequency(itrim))
    figures["untrimmed_mhz"] = float(ring.frequency(itrim[model.START_CODE])) * 1e-6
    figures["smallest_step_pct"] = float(np.min(np.diff(itrim) / itrim[1:])) * 100
    figures["largest_step_pct"] = float(np.max(np.diff(itrim) / itrim[1:])) * 100
    return figures


def conditions(corner):
    """Supply and temperature of the corner, then the ends of the ranges, each once."""
    found = [(corner.vdd, corner.temp), (SUPPLY_RANGE[0], TEMP_RANGE[0]), (SUPPLY_RANGE[1], TEMP_RANGE[1]),
             (corner.vdd, TEMP_RANGE[0]), (corner.vdd, TEMP_RANGE[1])]
    return list(dict.fromkeys(found))


def condition_name(vdd, temp):
    return f"{vdd:.2f}".replace(".", "v") + f"_{temp:g}c"


def condition_tables(corner):
    """Model frequency of every code at each condition, from its own trim and ring sweeps."""
    tables = {}
    for vdd, temp in conditions(corner):
        _, trim, _, ring = block_model(corner, vdd, temp, f"_{condition_name(vdd, temp)}")
        tables[vdd, temp] = model.frequency_table(ring.frequency(trim.currents()))
    return tables


def track_figures(tables, own):
    """Tracks from every code at the corner's own condition and after each move across the ranges."""
    phases = model.phase_set(windows=model.TRACK_WINDOWS + model.BITS)
    table = tables[own]
    low, high = (SUPPLY_RANGE[0], TEMP_RANGE[0]), (SUPPLY_RANGE[1], TEMP_RANGE[1])
    cold, hot = (own[0], TEMP_RANGE[0]), (own[0], TEMP_RANGE[1])

    rows = [(start, model.track_sweep(table, [start], phases)) for start in range(model.CODES)]
    found = model.search(lambda c: table[c])
    reach = model.track_reach()
    near = [c for c in range(found - reach, found + reach + 1) if 0 <= c < model.CODES]
    nearby = model.track_sweep(table, near, phases)

    supply_moves = [model.track_after_move(tables[a], tables[b], phases) for a, b in ((low, high), (high, low))]
    temp_moves = [model.track_after_move(tables[a], tables[b], phases) for a, b in ((cold, hot), (hot, cold))]
    every = [sweep for _, sweep in rows] + supply_moves + temp_moves

    figures = {
        "end_low_mhz": min(s["low_hz"] for s in every) * 1e-6,
        "end_high_mhz": max(s["high_hz"] for s in every) * 1e-6,
        "windows": nearby["windows"],
        "temp_windows": max(s["windows"] for s in temp_moves),
        "supply_windows": max(s["windows"] for s in supply_moves),
        "fallbacks": nearby["fallbacks"] + sum(s["fallbacks"] for s in supply_moves + temp_moves),
        "track_windows": model.TRACK_WINDOWS,
        "code": found,
    }
    for vdd_end, temp_end in dict.fromkeys([low, high, cold, hot]):
        end = tables[vdd_end, temp_end]
        figures[f"code_{condition_name(vdd_end, temp_end)}"] = model.search(lambda c: end[c])
    return figures, rows


def write_track_table(path, rows):
    lines = ["start windows end_code_low end_code_high end_mhz_low end_mhz_high fell_back"]
    for start, sweep in rows:
        lines.append(f"{start} {sweep['windows']} {sweep['low_code']} {sweep['high_code']} "
                     f"{sweep['low_hz'] * 1e-6:.4f} {sweep['high_hz'] * 1e-6:.4f} "
                     f"{sweep['fallbacks']}/{sweep['tracks']}")
    path.write_text("\n".join(lines) + "\n")


def track(corner):
    tables = condition_tables(corner)
    figures, rows = track_figures(tables, (corner.vdd, corner.temp))
    write_track_table(corner.folder / "track_table.txt", rows)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--trim", action="store_true", help="print the trim range figures only")
    modes.add_argument("--track", action="store_true",
                       help="print the model's track figures over the supply and temperature ranges")
    args = parser.parse_args(argv)
    corner = Corner(os.environ)
    if args.trim:
        figures = trim_range(corner)
    elif args.track:
        figures = track(corner)
    else:
        figures = calibrate(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
