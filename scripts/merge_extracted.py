#!/usr/bin/env python3
"""Magic's flat extraction of a drawn block with its parallel units merged.

Transistors with the same model, size and nets (drain and source in either order) become one
kit device with mult and m, which keeps the mismatch of their summed current because the kit
divides each draw by sqrt(l w mult). Devices with every terminal on one net, the tied-off
dummies, are dropped. Resistors and every wiring capacitor are kept as extracted.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
AREAS = ("ad", "as", "pd", "ps")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


def parameters(fields, line):
    values = {}
    for field in fields:
        match = PARAMETER.match(field)
        if not match:
            raise ValueError(f"unreadable parameter {field!r} in: {line}")
        values[match.group(1)] = match.group(2)
    return values


def merge(text):
    lines = text.splitlines()
    header, body, footer = [], [], []
    state = "header"
    for line in lines:
        stripped = line.strip()
        if state == "header":
            header.append(line)
            if stripped.lower().startswith(".subckt"):
                state = "body"
        elif stripped.lower().startswith(".ends"):
            footer.append(line)
            state = "footer"
        elif state == "body":
            body.append(line)
        else:
            footer.append(line)
    if state != "footer":
        raise ValueError("no .subckt ... .ends block in the netlist")

    groups = {}
    order = []
    kept = []
    dropped = 0
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"unreadable capacitor: {line}")
            float(fields[3])
            kept.append(line)
            continue
        if fields[0][0] not in "Xx" or len(fields) < 6:
            raise ValueError(f"unexpected line: {line}")
        model = fields[5] if len(fields) > 5 and "=" not in fields[5] else fields[4]
        if model not in MOS_MODELS:
            nets = fields[1:4]
            if len(set(nets)) == 1:
                dropped += 1
            else:
                kept.append(line)
            continue
        drain, gate, source, bulk = fields[1:5]
        values = parameters(fields[6:], line)
        if "w" not in values or "l" not in values or "m" in values or "mult" in values:
            raise ValueError(f"transistor without w and l, or already multiplied: {line}")
        if len({drain, gate, source, bulk}) == 1:
            dropped += 1
            continue
        key = (model, gate, bulk, tuple(sorted((drain, source))), values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((drain, source, values))

    merged = []
    for index, key in enumerate(order):
        model, gate, bulk, _, width, length = key
        members = groups[key]
        drain, source, _ = members[0]
        count = len(members)
        areas = dict.fromkeys(AREAS, 0.0)
        for member_drain, _, values in members:
            # a member drawn the other way round brings its source junction to this drain
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if member_drain != drain else {}
            for name in AREAS:
                areas[name] += float(values.get(swap.get(name, name), 0)) / count
        line = (f"Xm{index} {drain} {gate} {source} {bulk} {model} "
                + " ".join(f"{name}={areas[name]:.6g}" for name in AREAS)
                + f" w={width} l={length}")
        if count > 1:
            line += f" mult={count} m={count}"
        merged.append(line)

    report = {"transistors": sum(len(m) for m in groups.values()), "merged": len(merged), "dropped": dropped}
    return "\n".join(header + merged + kept + footer) + "\n", report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    text, report = merge(args.extracted.read_text())
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(text)
    print(f"{report['transistors']} transistors into {report['merged']}, {report['dropped']} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
