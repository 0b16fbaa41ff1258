import sys

from primitives import CONTACT, DEVICE_GAP, LVTN, NWELL, ROW_SPACE, TAP_HEIGHT, TAP_TO_DIFF, Drawing

# units of every stack
MIRROR_W = 1.0
MIRROR_L = 8.0
CASCODE_W = 1.0
CASCODE_L = 2.0
MIRROR_FINGERS = 4
CASCODE_FINGERS = 2
assert MIRROR_FINGERS % 4 == 0 and CASCODE_FINGERS % 2 == 0, "fingers come in whole quads and pairs"

ROW_X = 1.0
SPINE_GAP = 2.0

# each stack: mirror drain, cascode drain, cascode source
STACKS = {
    "in": ("sin", "itrim", "sin"),
    "out0": ("s0", "iout0", "s0"),
    "out1": ("s1", "iout1", "s1"),
    "out2": ("s2", "iout2", "s2"),
    "out3": ("s3", "iout3", "s3"),
    "ring": ("sr", "iring", "srs"),
}

# every row holds one pair of fingers of three stacks about their shared drains;
# the second pair of rows is the first turned about the centre, so every stack
# has its centroid at the centre of the four rows
MIRROR_ROWS = [["out0", "in", "out3"], ["out1", "ring", "out2"]]
MIRROR_ROWS = (MIRROR_ROWS + [row[::-1] for row in MIRROR_ROWS[::-1]]) * (MIRROR_FINGERS // 4)
CASCODE_ORDER = ["out0", "out1", "in", "ring", "out2", "out3"]
CASCODE_ORDER = (CASCODE_ORDER + CASCODE_ORDER[::-1]) * (CASCODE_FINGERS // 2)

PORTS = ["vdda", "vss", "en", "ring_en", "itrim", "iout0", "iout1", "iout2", "iout3", "iring"]


def mirror_strip(stacks):
    """one strip from vss, a dummy at each end and a pair about each drain"""
    gates = [(MIRROR_L, "vss")] + [(MIRROR_L, "itrim")] * (2 * len(stacks)) + [(MIRROR_L, "vss")]
    terminals = ["vss", "vss"]
    for stack in stacks:
        terminals += [STACKS[stack][0], "vss"]
    return MIRROR_W, gates, terminals + ["vss"]


def cascode(stack, turned):
    _, drain, source = STACKS[stack]
    ends = [drain, source] if turned else [source, drain]
    return CASCODE_W, [(CASCODE_L, "itrim")], ends


def strip_width(device):
    _, gates, terminals = device
    return sum(l for l, _ in gates) + 2 * CONTACT + (len(terminals) - 2) * 0.51


drawing = Drawing("suntrim_dist")


def build():
    y = 0.0
    right = 0.0

    # mirror rows
    for index, stacks in enumerate(MIRROR_ROWS):
        y, edge, _ = drawing.device_row(f"mirror{index}", y, "n", [mirror_strip(stacks)], ROW_X)
        right = max(right, edge)
        y += ROW_SPACE

    # enable complements, clamp and ring switch, then the cascodes under lvtn
    logic_n = [
        (0.42, [(0.5, "en"), (0.5, "ring_en")], ["enb", "vss", "ringb"]),
        (0.42, [(0.5, "ringb"), (0.5, "enb")], ["ringon", "vss", "itrim"]),
        (1.0, [(0.15, "ringon")], ["sr", "srs"]),
    ]
    half = len(CASCODE_ORDER) // 2
    dummy = (CASCODE_W, [(CASCODE_L, "vss")], ["vss", "vss"])
    cascodes = [dummy] + [cascode(stack, i >= half) for i, stack in enumerate(CASCODE_ORDER)] + [dummy]
    x0 = ROW_X + sum(strip_width(device) + DEVICE_GAP for device in logic_n)
    x1 = x0 + sum(strip_width(device) + DEVICE_GAP for device in cascodes) - DEVICE_GAP
    diff_y = y + TAP_HEIGHT + TAP_TO_DIFF
    drawing.box(LVTN, x0 - 0.3, diff_y - 0.3, x1 + 0.3, diff_y + CASCODE_W + 0.3)
    y, _, _ = drawing.device_row("cascode", y, "n", logic_n + cascodes, ROW_X)
    y += ROW_SPACE

    # pfets of the enable complements
    logic_p = [
        (0.42, [(0.5, "en"), (0.5, "ring_en")], ["enb", "vdda", "ringb"]),
        (0.42, [(0.5, "ringb")], ["vdda", "ringon"]),
    ]
    top, edge, _ = drawing.device_row("logic_p", y, "p", logic_p, ROW_X)
    diff_y = y + TAP_HEIGHT + TAP_TO_DIFF
    drawing.box(NWELL, ROW_X - 1.0, y - 0.3, edge + 0.4, diff_y + 0.42 + 0.4)

    drawing.spines(right + SPINE_GAP, PORTS, top)


def main():
    build()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/suntrim_dist.gds")


if __name__ == "__main__":
    main()
