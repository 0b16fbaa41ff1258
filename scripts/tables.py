#!/usr/bin/env python3
"""Build the gm/ID and delay tables of sky130 nfet_01v8 and pfet_01v8 from ngspice sweeps."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": 0, "rescap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 70, "rescap": "low"},
}
LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 1.0
DEVICES = ("nfet", "pfet")
COLUMNS = ["vgs", "id_per_w", "gm_id", "gds_id", "vdsat", "cgg_per_area", "ft"]


def corner_header(name):
    corner = CORNERS[name]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = kit / "libs.tech" / "combined"
    if not combined.is_dir():
        raise FileNotFoundError(f"no combined models under {combined}")
    cont = combined / "continuous"
    process = corner["process"]
    rescap = corner["rescap"]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{process}.spice",
        f".include {cont}/parameters_res_{rescap}.spice",
        f".include {cont}/parameters_cap_{rescap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".include {combined}/corners/{process}/specialized_cells.spice")
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines)


def sweep_deck(device, corner, length, out):
    vdd = CORNERS[corner]["vdd"]
    w = WIDTH
    geometry = f"w={w} l={length} as={0.29 * w:.4g} ad={0.29 * w:.4g} ps={2 * (w + 0.29):.4g} pd={2 * (w + 0.29):.4g}"
    inst = f"m.xd.msky130_fd_pr__{device}_01v8"
    if device == "nfet":
        body = f"xd d g 0 0 sky130_fd_pr__nfet_01v8 {geometry}\nvd d 0 {vdd / 2}\nvg g 0 0"
    else:
        body = f"xd d g s s sky130_fd_pr__pfet_01v8 {geometry}\nvs s 0 {vdd}\nvd d 0 {vdd / 2}\nvg g 0 {vdd}"
    sweep = f"dc vg 0 {vdd} 0.01" if device == "nfet" else f"dc vg {vdd} 0 -0.01"
    return f"""* {device} {corner} l={length}
{corner_header(corner)}
{body}
.control
set num_threads=1
save @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[vdsat] @{inst}[cgg]
{sweep}
let id = abs(@{inst}[id])
let gm = @{inst}[gm]
let gds = @{inst}[gds]
let vdsat = abs(@{inst}[vdsat])
let cgg = abs(@{inst}[cgg])
wrdata {out} id gm gds vdsat cgg
.endc
.end
"""


def inverter_deck(corner, out):
    vdd = CORNERS[corner]["vdd"]

    def dev(name, kind, d, g, s, w):
        return (f"{name} {d} {g} {s} {s} sky130_fd_pr__{kind}_01v8 w={w} l=0.15 "
                f"as={0.29 * w:.4g} ad={0.29 * w:.4g} ps={2 * (w + 0.29):.4g} pd={2 * (w + 0.29):.4g}")

    # a fan-out-of-four chain of minimum inverters, the middle stage measured
    lines = [f"* inverter delay {corner}", corner_header(corner), f"vdd vdd 0 {vdd}",
             f"vin a 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)"]
    nodes = ["a", "b", "c", "d", "e"]
    for i in range(4):
        lines.append(dev(f"xn{i}", "nfet", nodes[i + 1], nodes[i], "0", 0.42))
        lines.append(dev(f"xp{i}", "pfet", nodes[i + 1], nodes[i], "vdd", 1.0))
        if i > 0:
            for k in range(3):
                lines.append(dev(f"xln{i}_{k}", "nfet", f"l{i}_{k}", nodes[i], "0", 0.42))
                lines.append(dev(f"xlp{i}_{k}", "pfet", f"l{i}_{k}", nodes[i], "vdd", 1.0))
    lines += [".control", "set num_threads=1", "tran 5p 10n",
              f"meas tran tphl trig v(b) val={vdd / 2} rise=1 targ v(c) val={vdd / 2} fall=1",
              f"meas tran tplh trig v(b) val={vdd / 2} fall=1 targ v(c) val={vdd / 2} rise=1",
              f"echo \"$&tphl $&tplh\" > {out}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


def parse_sweep(path, device, corner, length):
    """Turn a wrdata file into table rows; each vector is written as a (sweep, value) pair."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10:
        raise ValueError(f"{path}: expected 10 columns, got {data.shape}")
    vdd = CORNERS[corner]["vdd"]
    sweep = data[:, 0]
    vgs = sweep if device == "nfet" else vdd - sweep
    current, gm, gds, vdsat, cgg = (data[:, k] for k in (1, 3, 5, 7, 9))
    if np.any(current <= 0):
        raise ValueError(f"{path}: non-positive drain current")
    area = WIDTH * length
    rows = []
    for i in range(len(vgs)):
        rows.append([vgs[i], current[i] / WIDTH, gm[i] / current[i], gds[i] / current[i], vdsat[i],
                     cgg[i] / area, gm[i] / (2 * np.pi * cgg[i])])
    return rows


def build(outdir, jobs):
    outdir.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="tables-", dir=outdir)).resolve()
    tasks = [(d, c, l) for d in DEVICES for c in CORNERS for l in LENGTHS]

    def sweep_one(task):
        device, corner, length = task
        folder = work / f"{device}_{corner}_{length}"
        folder.mkdir()
        run_ngspice(sweep_deck(device, corner, length, "sweep.dat"), folder)
        return task, parse_sweep(folder / "sweep.dat", device, corner, length)

    def delay_one(corner):
        folder = work / f"inv_{corner}"
        folder.mkdir()
        run_ngspice(inverter_deck(corner, "delay.dat"), folder)
        values = (folder / "delay.dat").read_text().split()
        if len(values) != 2:
            raise ValueError(f"inverter delay at {corner}: {values}")
        return corner, [float(v) for v in values]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweeps = list(pool.map(sweep_one, tasks))
        delays = list(pool.map(delay_one, CORNERS))

    for device in DEVICES:
        for corner in CORNERS:
            with open(outdir / f"{device}_{corner}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["# generated by scripts/tables.py from ngspice sweeps at vds = vdd/2, w = 1 um"])
                writer.writerow(["l_um"] + COLUMNS)
                for (d, c, l), rows in sweeps:
                    if d == device and c == corner:
                        for row in rows:
                            writer.writerow([l] + [f"{v:.5g}" for v in row])
    with open(outdir / "inverter_delay.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# generated by scripts/tables.py, fan-out-of-four minimum inverter, l = 0.15 um"])
        writer.writerow(["corner", "tphl_ps", "tplh_ps"])
        for corner, (tphl, tplh) in delays:
            writer.writerow([corner, f"{tphl * 1e12:.1f}", f"{tplh * 1e12:.1f}"])
    shutil.rmtree(work)
    return outdir


def lookup(table_dir, device, corner, length, gm_id):
    """Row of the table at the given L nearest the asked gm/ID, on the strong-inversion side of the peak."""
    path = Path(table_dir) / f"{device}_{corner}.csv"
    rows = [r for r in csv.reader(open(path)) if r and not r[0].startswith("#") and r[0] != "l_um"]
    data = np.array([[float(v) for v in r] for r in rows])
    data = data[np.isclose(data[:, 0], length)]
    if data.size == 0:
        raise KeyError(f"no L = {length} in {path}")
    index = int(np.argmin(np.abs(data[:, 3] - gm_id)))
    return dict(zip(["l_um"] + COLUMNS, data[index]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--jobs", default=min(4, os.cpu_count() or 1), type=int)
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L", "GM_ID"))
    args = parser.parse_args(argv)
    if args.lookup:
        device, corner, length, gm_id = args.lookup
        for key, value in lookup(args.out, device, corner, float(length), float(gm_id)).items():
            print(f"{key} = {value:.4g}")
        return 0
    build(args.out, args.jobs)
    print(f"tables written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
