import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

STYLE = [
    ((64, 20), "#d8d0a0", 0.35),
    ((65, 20), "#40a040", 0.7),
    ((65, 44), "#207020", 0.7),
    ((66, 20), "#d03030", 0.6),
    ((86, 20), "#e090e0", 0.3),
    ((67, 20), "#8080f0", 0.45),
    ((68, 20), "#3060c0", 0.35),
    ((69, 20), "#c0a020", 0.35),
    ((70, 20), "#a040a0", 0.3),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(7, 9))
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in top.labels:
        x, y = label.origin
        if args.window and not (args.window[0] <= x <= args.window[2] and args.window[1] <= y <= args.window[3]):
            continue
        axes.annotate(label.text, (x, y), fontsize=6, ha="center", va="bottom")
    (x0, y0), (x1, y1) = top.bounding_box()
    if args.window:
        x0, y0, x1, y1 = args.window
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(args.png, dpi=args.dpi)


if __name__ == "__main__":
    main()
