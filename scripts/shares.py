#!/usr/bin/env python3
"""Share of each device group in the untrimmed frequency's mismatch spread.

Reads the sample folders of one `signoff sim signoff/suntrim.toml untrimmed` run (each holds
run.sp, which sets the sample's seed, and cells.spice, the netlists that it simulates). For
each group it runs every sample again with the kit's mismatch left on that group's devices
alone: every other device gets mult = 1e12, which the kit's models use only to scale their
mismatch draw (sigma over sqrt(l w mult)), so their draw vanishes and nothing else moves.
Prints sigma over mean of the ring frequency for each group and for all devices."""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

QUIET_MULT = "1e12"
STAGE_SOURCE_NETS = {f"{side}{k}" for side in ("up", "down") for k in range(1, 8)} | {"keep_up", "keep_down"}
DEVICE = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$", re.IGNORECASE)


def size(params, key):
    match = re.search(rf"(?<!\S){key}=(\S+)", params)
    if not match:
        return None
    text = match.group(1)
    return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)


def group_of(cell, drain, gate, source, model, params):
    """The group of one device of the extracted or schematic netlists, by its cell, nets and size."""
    w, l = size(params, "w"), size(params, "l")
    # Magic may list a device's source first, so a channel's two nets are read as a set
    ends = {drain, source}
    if cell == "suntrim_core":
        if model.endswith("nfet_01v8") and (w, l) == (4, 4):
            return "k_pair" if any(net.endswith("degen") for net in ends) else "loop_diode_ptat_copy"
        # the master's fingers and the trim units; the sense pfet on vbp is shorter
        if model.endswith("pfet_01v8") and gate == "vbp" and l >= 6:
            return "master_array"
        if gate.endswith("ctat_drive") or any(net.endswith("ctat_drive") for net in ends):
            return "ctat"
        if model.endswith("pfet_01v8") and l == 6:
            return "loop_mirror"
        if model.endswith("nfet_01v8") and l == 1 and w == 4:
            return "loop_cascodes"
        return "core_other"
    if cell == "suntrim_dist":
        if l == 8 and gate == "itrim" and ends & {"sin", "sr"}:
            return "dist_ring_copy"
        return "dist_other"
    if cell == "suntrim_ring":
        copy = bool(ends & STAGE_SOURCE_NETS)
        if (gate == "iring" and l == 4) or (gate == "vbn" and l == 8):
            return "ring_stage_sources" if copy else "ring_bias_diodes"
        return "ring_other"
    return "other"


def quiet(netlist, keep):
    """The netlist with every device outside the groups in `keep` stripped of its mismatch draw."""
    lines, cell, counts = [], None, {}
    for line in netlist.splitlines():
        start = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            cell = start.group(1)
        elif re.match(r"^\.ends", line, re.IGNORECASE):
            cell = None
        device = DEVICE.match(line)
        if device and cell is not None:
            name, drain, gate, source, _, model, params = device.groups()
            group = group_of(cell, drain, gate, source, model, params)
            counts[group] = counts.get(group, 0) + 1
            if group not in keep:
                if re.search(r"(?<!\S)mult=\S+", params):
                    line = re.sub(r"(?<!\S)mult=\S+", f"mult={QUIET_MULT}", line)
                else:
                    line = f"{line} mult={QUIET_MULT}"
        lines.append(line)
    if not counts:
        raise ValueError("no kit device found inside a subcircuit")
    return "\n".join(lines) + "\n", counts


def spread(values):
    """Sigma over mean, with the sample sigma (n - 1)."""
    if len(values) < 3:
        raise ValueError(f"{len(values)} samples are too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return sigma / mean


def frequency(log):
    found = re.findall(r"(?m)^f_mhz\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise ValueError("the run printed no single f_mhz")
    value = float(found[0])
    if not 0 < value < 100:
        raise ValueError(f"f_mhz of {value} is no ring frequency")
    return value


def run_sample(folder):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    return frequency(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", type=Path, help="the untrimmed run's spec/untrimmed folder of tt_sample_N folders")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--groups", default="all,loop_diode_ptat_copy,k_pair,loop_mirror,loop_cascodes,ctat,"
                        "master_array,core_other,dist_ring_copy,dist_other,ring_bias_diodes,ring_stage_sources,"
                        "ring_other,other")
    parser.add_argument("-j", "--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    samples = sorted(p for p in args.samples.glob("*_sample_*") if (p / "run.sp").is_file())
    if len(samples) < 3:
        sys.exit(f"no sample folders under {args.samples}")
    # signoff's own ngspice settings (one thread, hsa compatibility), which every sample ran with
    init_file = args.samples.parents[1] / "spice" / ".spiceinit"
    if not init_file.is_file():
        sys.exit(f"no {init_file}: the samples must come from a signoff sim run folder")
    init = init_file.read_text()
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for group in args.groups.split(","):
            keep = None if group == "all" else {group}
            for sample in samples:
                folder = args.out / group / sample.name
                folder.mkdir(parents=True, exist_ok=True)
                netlist = (sample / "cells.spice").read_text()
                text = netlist if keep is None else quiet(netlist, keep)[0]
                (folder / "cells.spice").write_text(text)
                (folder / "run.sp").write_text((sample / "run.sp").read_text())
                (folder / ".spiceinit").write_text(init)
                jobs[(group, sample.name)] = pool.submit(run_sample, folder)
        results = {key: job.result() for key, job in jobs.items()}
    print("group samples sigma_over_mean_pct")
    for group in args.groups.split(","):
        values = [v for (g, _), v in results.items() if g == group]
        print(f"{group} {len(values)} {100 * spread(values):.3f}")


if __name__ == "__main__":
    main()
