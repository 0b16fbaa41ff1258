#!/usr/bin/env python3
"""Gate and resistor area of each schematic block, and the drawn area of each drawn block."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("suntrim_bmref", "suntrim_trim", "suntrim_core", "suntrim_dist", "suntrim_ring")
DRAWN = ("suntrim_core", "suntrim_dist", "suntrim_ring")
RESISTOR_WIDTH = re.compile(r"^sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


@dataclass
class Area:
    transistors: int = 0
    gate_um2: float = 0.0
    resistors: int = 0
    resistor_um2: float = 0.0

    def add(self, other, times=1):
        self.transistors += times * other.transistors
        self.gate_um2 += times * other.gate_um2
        self.resistors += times * other.resistors
        self.resistor_um2 += times * other.resistor_um2


@dataclass
class Subcircuit:
    name: str
    lines: list = field(default_factory=list)


def logical_lines(path, seen=None):
    """Lines of a netlist with continuations joined and comments dropped, .include followed."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise FileNotFoundError(f"no netlist {path}")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        if text.lower().startswith(".include"):
            target = text.split(None, 1)[1].strip().strip("\"'")
            lines += logical_lines(path.parent / target, seen)
            continue
        lines.append((f"{path}:{number}", text.strip()))
    return lines


def read_subcircuits(path):
    subcircuits, current = {}, None
    for where, text in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"{where}: unexpected .subckt")
            current = Subcircuit(words[1])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.lines.append((where, words))
        elif keyword not in (".end",):
            raise ValueError(f"{where}: line outside a subcircuit: {text!r}")
    if current is not None:
        raise ValueError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits


def parameters(where, words):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        if not NUMBER.match(value):
            raise ValueError(f"{where}: unreadable value {word!r}")
        values[key.lower()] = float(value)
    return values


def copies(where, values):
    """Parallel copies of one instance. The kit's mult only scales the mismatch draw, so a line that
    gives mult and m gives the same count twice, and the two must agree."""
    m, mult = values.get("m"), values.get("mult")
    if m is not None and mult is not None and m != mult:
        raise ValueError(f"{where}: m={m:g} and mult={mult:g} disagree")
    count = m if m is not None else mult if mult is not None else 1
    if count < 1 or count != int(count):
        raise ValueError(f"{where}: {count:g} copies")
    return int(count)


def block_area(subcircuits, name, stack=()):
    if name in stack:
        raise ValueError(f"subcircuit {name} instantiates itself")
    if name not in subcircuits:
        raise ValueError(f"no subcircuit {name}")
    area = Area()
    for where, words in subcircuits[name].lines:
        letter = words[0][0].lower()
        if letter == "c":
            continue
        if letter != "x":
            raise ValueError(f"{where}: only instances and wire capacitors are expected: {' '.join(words)}")
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise ValueError(f"{where}: instance with no cell")
        cell = positional[-1]
        values = parameters(where, [word for word in words[1:] if "=" in word])
        count = copies(where, values)
        resistor = RESISTOR_WIDTH.match(cell)
        if cell in subcircuits:
            area.add(block_area(subcircuits, cell, stack + (name,)), count)
        elif re.match(r"^sky130_fd_pr__[np]fet_\w+$", cell):
            if "w" not in values or "l" not in values:
                raise ValueError(f"{where}: transistor without w and l")
            area.transistors += count
            area.gate_um2 += count * values["w"] * values["l"]
        elif resistor:
            width = float(f"{resistor.group(1)}.{resistor.group(2)}") if resistor.group(1) else values.get("w")
            if width is None or "l" not in values:
                raise ValueError(f"{where}: resistor without w and l")
            area.resistors += count
            area.resistor_um2 += count * width * values["l"]
        else:
            raise ValueError(f"{where}: unknown cell {cell}")
    return area


def netlist_area(path, name=None):
    path = Path(path)
    return block_area(read_subcircuits(path), name or path.stem)


def drawn_area(gds, cell):
    """Width, height and area of the cell's bounding box in um."""
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}; run make layout")
    library = gdstk.read_gds(str(gds), unit=1e-6)
    cells = {c.name: c for c in library.cells}
    if cell not in cells:
        raise ValueError(f"{gds}: no cell {cell}")
    box = cells[cell].bounding_box()
    if box is None:
        raise ValueError(f"{gds}: cell {cell} is empty")
    (x0, y0), (x1, y1) = box
    return x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0)


def table(rows, drawn):
    lines = ["| Block | Transistors | Gate area (um2) | Resistors | Resistor area (um2) | Drawn area (um2) |",
             "|---|---|---|---|---|---|"]
    for name, area in rows:
        box = ""
        if name in drawn:
            width, height, size = drawn[name]
            box = f"{size:.0f} ({width:.1f} by {height:.1f} um)"
        lines.append(f"| {name} | {area.transistors} | {area.gate_um2:.1f} | {area.resistors} | "
                     f"{area.resistor_um2:.1f} | {box} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--analog", default=str(ROOT / "analog"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of the drawn blocks' GDS")
    args = parser.parse_args(argv)
    rows = [(name, netlist_area(Path(args.analog) / f"{name}.spice")) for name in BLOCKS]
    drawn = {name: drawn_area(Path(args.gds) / f"{name}.gds", name) for name in DRAWN}
    print(table(rows, drawn))
    return 0


if __name__ == "__main__":
    sys.exit(main())
