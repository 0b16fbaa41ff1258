#!/usr/bin/env python3
"""Reference-noise estimate from .noise: what the current noise of itrim and iring does to one
counted window of the search. ngspice has no periodic noise analysis, so every figure here is an
estimate from the small-signal noise densities at a held code, not a simulation of the search."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import post  # noqa: E402
import waves  # noqa: E402

WINDOW_S = model.WINDOW_CYCLES / model.CLOCK_HZ
SEARCH_S = model.reset_to_done_cycles() / model.CLOCK_HZ
CODES = (32, 26)
OUTPUTS = ("itrim", "iring")
SPOT_HZ = (1e3, 1e5)
ELECTRON_CHARGE = 1.602176634e-19


def read_density(path):
    """Frequency, noise density in A/sqrt(Hz) and the DC current, as the refnoise deck writes them."""
    frequency, (density, current) = waves.read_wrdata(path, 2)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError(f"{path}: negative noise density")
    if np.ptp(current) != 0 or current[0] <= 0:
        raise ValueError(f"{path}: the DC current must be one positive value")
    return frequency, density, float(current[0])


def band_variance(frequency, density, window, low, high):
    """Integral of density^2 * sinc^2(pi f window) from low to high.

    The density is interpolated on log axes. Above 1 / window the grid takes 32 points in each
    lobe of the sinc, because the lobes are far narrower than the decade spacing of .noise.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the record, "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    high = min(high, frequency[-1])
    grid = np.geomspace(low, high, 4000)
    lobe = 1 / window
    if high > lobe:
        grid = np.union1d(grid, np.arange(max(low, lobe), high, lobe / 32))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.trapezoid(power * np.sinc(grid * window) ** 2, grid))


def flip_probability(sigma):
    """Chance that noise of `sigma` counts flips a decision whose noiseless count lies within one
    count of the threshold, its fractional distance d uniform in [0, 1): the mean of Q(d / sigma)."""
    if sigma <= 0:
        raise ValueError("sigma must be positive")
    edge = 1 / sigma
    return float(norm.sf(edge) + sigma * (norm.pdf(0) - norm.pdf(edge)))


def search_flip_probability(single, decisions=model.BITS):
    """Chance that at least one of the search's decisions flips, each one at the threshold."""
    return 1 - (1 - single) ** decisions


def estimate(frequency, density, current):
    """Figures of one record: the window's share above 1 / search time and the slow part below."""
    low = 1 / SEARCH_S
    window = math.sqrt(band_variance(frequency, density, WINDOW_S, low, frequency[-1])) / current
    slow = math.sqrt(band_variance(frequency, density, WINDOW_S, frequency[0], low)) / current
    count_sigma = model.TARGET_COUNT * model.RING_CURRENT_EXPONENT * window
    flip = flip_probability(count_sigma)
    white = np.interp(1e6, frequency, density) ** 2 / (2 * ELECTRON_CHARGE * current)
    figures = {
        "rms_pct": 100 * window,
        "slow_pct": 100 * slow,
        "count_sigma": count_sigma,
        "flip_pct": 100 * flip,
        "search_flip_pct": 100 * search_flip_probability(flip),
        "shot_ratio_1mhz": float(white),
    }
    for spot in SPOT_HZ:
        figures[f"density_{spot_name(spot)}_pa"] = 1e12 * float(np.interp(spot, frequency, density))
    return figures


def spot_name(frequency):
    return f"{frequency / 1e3:g}khz"


def worst_of(per_code):
    """Largest value of each figure over the codes, then each code's own figures."""
    names = next(iter(per_code.values()))
    return post.combine(per_code, {name: max for name in names})


def read_raw(path):
    """Vector names and values of an ngspice ascii raw file holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    header, separator, body = path.read_text().partition("\nValues:\n")
    if not separator:
        raise ValueError(f"{path}: no Values section")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    if fields.get("Flags", "").strip() != "real":
        raise ValueError(f"{path}: only a real plot can be read")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+", header.partition("\nVariables:\n")[2])
    if [int(index) for index, _ in names] != list(range(count)):
        raise ValueError(f"{path}: variable list does not match its count")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable values ({error})") from error
    if values.size != points * (count + 1):
        raise ValueError(f"{path}: expected {points} points of {count} values")
    table = values.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite noise values")
    return [name for _, name in names], table[:, 1:]


def device_group(name):
    """Group of one device's total output noise, or None for a vector that is no device total."""
    mosfet = re.match(r"^onoise\.m\.(\w+)\..*\.msky130_fd_pr__\w+$", name)
    if mosfet:
        return {"xcore": "core_fet", "xdist": "dist"}.get(mosfet.group(1), "bench")
    if re.match(r"^onoise_r\.xcore\..*\.(rbody|rhead)$", name):
        return "resistor"
    if re.match(r"^onoise_r\w*$", name) and not re.search(r"_(thermal|1overf)$", name):
        return "bench"
    return None


def device_shares(path):
    """Share of the output noise power of each device group and of the largest single device."""
    names, table = read_raw(path)
    column = {name: k for k, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in column:
            raise ValueError(f"{path}: no {needed} vector")
    frequency, total = table[:, column["frequency"]], table[:, column["onoise_spectrum"]] ** 2
    devices = {name: group for name in names if (group := device_group(name))}
    if not any(group == "resistor" for group in devices.values()):
        raise ValueError(f"{path}: no res_high_po noise in the record")
    figures = {}
    for spot in SPOT_HZ:
        point = int(np.argmin(np.abs(np.log(frequency / spot))))
        if abs(frequency[point] / spot - 1) > 0.01:
            raise ValueError(f"{path}: no point at {spot:g} Hz")
        power = {name: table[point, column[name]] ** 2 for name in devices}
        if abs(sum(power.values()) / total[point] - 1) > 0.01:
            raise ValueError(f"{path}: device contributions do not add up to the total at {spot:g} Hz")
        for group in ("resistor", "core_fet", "dist", "bench"):
            share = sum(p for name, p in power.items() if devices[name] == group) / total[point]
            figures[f"{group}_share_{spot_name(spot)}_pct"] = 100 * share
        figures[f"top_device_share_{spot_name(spot)}_pct"] = 100 * max(power.values()) / total[point]
    return figures


def refnoise(folder):
    figures = {}
    for output in OUTPUTS:
        per_code = {code: estimate(*read_density(folder / f"refnoise_{output}_code{code}.dat")) for code in CODES}
        figures.update({f"noise_est_{output}_{name}": value for name, value in worst_of(per_code).items()})
    shares = device_shares(folder / "refnoise_devices.raw")
    figures.update({f"noise_est_{name}": value for name, value in shares.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    for name, value in refnoise(Path(args.folder)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
