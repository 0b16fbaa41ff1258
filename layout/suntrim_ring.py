import sys

from primitives import (CONTACT, LI, LVTN, MET1, MET1_LABEL, MET2, MIDDLE, NSDM, NWELL, PAD, POLY, PSDM, SIDE,
                        STACK_GAP, Drawing)

# column order
# The stages are folded so that no ring node spans more than two pitches. A column with
# gate contacts at its left (stage 1 and the squarer) takes the wider pitch.
STAGE_ORDER = [1, 7, 2, 6, 3, 5, 4]
PITCH = 1.3
PITCH_LEFT = 1.8
LEFT = 1.0

# strip widths
NARROW = 0.42
WIDE = 1.0

# nfet strip: vss, pull-down, a gap that keeps the regular gate 0.415 from the lvt ones,
# the slot of stage 1's extra switch, the switch and the node
RAIL = 0.48
RAIL_GAP = 0.4
PULL_DOWN = 8.0
LVT_GAP = 0.45
SLOT_N = 0.8
SWITCH_N = 0.5
SHORT = 0.41
KEEPER_N = 0.15

# pfet strips: keeper, node, switch, slot, then the pull-up strip on the iring plate
KEEPER_P = 0.5
SWITCH_P = 1.9
HOLD = 0.3
PULL_UP = 4.0
STRIP_GAP = 0.3

LOGIC_GAP = 0.35

Y_N = RAIL + RAIL_GAP
Y_STOP = Y_N + CONTACT + PULL_DOWN + LVT_GAP + SLOT_N + SWITCH_N + MIDDLE
Y_NTOP = Y_STOP + KEEPER_N + CONTACT

# well edge between the nfet and pfet strips, where li straps collect the keepers' sources
Y_WELL = Y_NTOP + 0.34
Y_P = Y_WELL + 0.18
Y_NODE_P = Y_P + CONTACT + KEEPER_P + 0.1
Y_WIDE = Y_NODE_P + SHORT + 2 * SWITCH_P + HOLD + CONTACT + STRIP_GAP
Y_PTOP = Y_WIDE + 2 * CONTACT + PULL_UP
Y_RAIL = Y_PTOP + 0.3
SUPPLY_ROWS = {"vss": [RAIL / 2, Y_NTOP - CONTACT / 2], "vdda": [Y_P + CONTACT / 2, Y_RAIL + RAIL / 2]}

# bias chains
# Every bias device is three chains of three units. A pfet chain is one strip across three
# iring plates, the top one shared with the copies, so the well under it reaches down into the
# nfet band. An nfet chain is three strips on the vbn plate, joined at alternate ends.
CHAINS = ["a", "b", "c"]
Y_BIAS = Y_PTOP - 2 * CONTACT - 3 * PULL_UP - 2 * STACK_GAP
N_PITCH = (5 * PITCH + WIDE - NARROW) / 8
STAGE_GAP = 0.9

# met2 tracks across the band, shared by nets that never overlap
TRACK_Y = [Y_STOP - 0.15 + 0.8 * i for i in range(4)]
TRACKS = {"n3": 0, "n7": 1, "n6": 1, "n4": 1, "ring_clk": 1, "n1": 2, "n5": 2, "n2": 3, "clk_n": 3}

PORTS = ["vdda", "vss", "ring_run", "iring", "ring_clk"]

drawing = Drawing("suntrim_ring")
lines = {}


def join(points):
    """one met1 line for each net at each x, kept for the tracks"""
    groups = {}
    for net, x, y in points:
        groups.setdefault((net, x), []).append(y)
    for (net, x), ys in groups.items():
        drawing.box(MET1, x - 0.07, min(ys), x + 0.07, max(ys))
        lines.setdefault(net, []).append((x, min(ys), max(ys)))


def stage(x, k):
    """one stage cell; stage 1 fills the slots with the C-element's n3 switches"""
    node, before, up = f"n{k}", f"n{7 if k == 1 else k - 1}", f"up{k}"
    odd = k % 2
    slot_n = [(SWITCH_N, "n3", "left"), HOLD] if k == 1 else [SLOT_N]
    nfet = ["vss", (PULL_DOWN, "vbn"), LVT_GAP] + slot_n + [(SWITCH_N, before, "right")]
    # a strip without a keeper stops short of the keeper's gate line
    nfet += [node, (KEEPER_N, "stop"), "vss"] if odd else [(node, SHORT)]
    points = drawing.strip(x, NARROW, nfet, y=Y_N, bare=("vss",), rails=SUPPLY_ROWS)

    slot_p = [HOLD, (SWITCH_P, "n3", "left")] if k == 1 else []
    if odd:
        pfet = [(node, SHORT), (SWITCH_P, before, "right")] + slot_p + [up]
        points += drawing.strip(x, NARROW, pfet, y=Y_NODE_P)
    else:
        pfet = ["vdda", (KEEPER_P, "ring_run"), node, (SWITCH_P, before, "right"), up]
        points += drawing.strip(x, NARROW, pfet, y=Y_P, bare=("vdda",), rails=SUPPLY_ROWS)
    points += drawing.strip(x, WIDE, [up, (PULL_UP, "iring"), "vdda"], y=Y_WIDE, bare=("vdda",), rails=SUPPLY_ROWS)
    join(points)


def keeper(x):
    """clk_n keeper: a stage from ring_clk with regular switches"""
    gap = LVT_GAP + SLOT_N + SWITCH_N - KEEPER_N
    points = drawing.strip(x, NARROW, ["vss", (PULL_DOWN, "vbn"), gap, (KEEPER_N, "ring_clk", "right"), ("clk_n", SHORT)],
                   y=Y_N, bare=("vss",), rails=SUPPLY_ROWS)
    points += drawing.strip(x, NARROW, [("clk_n", SHORT), (KEEPER_P, "ring_clk", "right"), "keep_up"], y=Y_NODE_P)
    points += drawing.strip(x, WIDE, ["keep_up", (PULL_UP, "iring"), "vdda"], y=Y_WIDE, bare=("vdda",), rails=SUPPLY_ROWS)
    join(points)


def logic(x, output, gates):
    """a static gate with its output on the band; gates (net, side) from the output out"""
    nfet, pfet = [(output, SHORT)], [(output, SHORT)]
    for index, (net, side) in enumerate(gates):
        if index:
            nfet.insert(0, LOGIC_GAP)
            pfet.append(LOGIC_GAP)
        nfet.insert(0, (KEEPER_N, net, side))
        pfet.append((KEEPER_P, net, side))
    points = drawing.strip(x, NARROW, [("vss", CONTACT)] + nfet, top=Y_STOP - 0.1)
    points += drawing.strip(x, NARROW, pfet + [("vdda", CONTACT)], y=Y_NODE_P)
    points += [("vss", x + 0.21, SUPPLY_ROWS["vss"][0]), ("vdda", x + 0.21, SUPPLY_ROWS["vdda"][1])]
    join(points)


def bias(diodes, copies, end_p, end_n):
    """the iring diode and its vbn copy from x diodes and copies, the vbn diode under them;
    the top iring plate runs on to end_p and the vbn plate to end_n"""
    pad = diodes - SIDE
    drain_y = Y_BIAS + CONTACT / 2
    vbn_top = Y_N + CONTACT + PULL_DOWN
    wire_y = (vbn_top + CONTACT + Y_BIAS) / 2

    # pfet chains
    stack = [(PULL_UP, "iring"), STACK_GAP, (PULL_UP, "iring"), STACK_GAP, (PULL_UP, "iring")]
    points = []
    for index in range(len(CHAINS)):
        for x, drain in ((diodes + index * PITCH, "iring"), (copies + index * PITCH, "vbn")):
            points += drawing.strip(x, WIDE, [drain] + stack + ["vdda"], top=Y_PTOP, bare=("vdda",), rails=SUPPLY_ROWS)

    # nfet chains
    for index, chain in enumerate(CHAINS):
        first, second = f"nd_{chain}1", f"nd_{chain}2"
        for unit, (bottom, top) in enumerate([(first, "vbn"), (first, second), ("vss", second)]):
            x = diodes + (3 * index + unit) * N_PITCH
            points += drawing.strip(x, NARROW, [bottom, (PULL_DOWN, "vbn"), top], y=Y_N, bare=("vss",), rails=SUPPLY_ROWS)

    # series links at alternate ends
    for net in {net for net, _, _ in points if net.startswith("nd_")}:
        xs = [x for other, x, _ in points if other == net]
        y = next(y for other, _, y in points if other == net)
        drawing.box(MET1, min(xs) - 0.115, y - 0.115, max(xs) + 0.115, y + 0.115)

    # gate plates, the lower two iring plates only over the chains
    right = copies + (len(CHAINS) - 1) * PITCH + WIDE
    pads = []
    for index in range(3):
        bottom = Y_BIAS + CONTACT + index * (PULL_UP + STACK_GAP)
        end = end_p if index == 2 else right
        drawing.box(POLY, pad - PAD / 2, bottom, end + 0.13, bottom + PULL_UP)
        drawing.pad_contact(pad, bottom + PULL_UP - 0.3)
        pads.append(bottom + PULL_UP - 0.3)
    drawing.box(POLY, pad - PAD / 2, vbn_top - PULL_DOWN, end_n + 0.13, vbn_top)
    drawing.pad_contact(pad, vbn_top - 0.3)

    # iring from the diode drains up the pads
    drains = [x for net, x, _ in points if net == "iring"]
    drawing.stub(pad, drain_y - 0.115, max(pads) + 0.115)
    drawing.box(MET1, pad - 0.115, drain_y - 0.115, max(drains) + 0.115, drain_y + 0.115)

    # vbn on a wire between the bands, from the pad, the nfet diodes and the copy drains
    ends = [(x, y) for net, x, y in points if net == "vbn"]
    drawing.stub(pad, vbn_top - 0.3 - 0.115, wire_y + 0.115)
    for x, y in ends:
        drawing.stub(x, min(y, wire_y) - 0.115, max(y, wire_y) + 0.115)
    drawing.box(MET1, pad - 0.115, wire_y - 0.115, max(x for x, _ in ends) + 0.115, wire_y + 0.115)
    return right


def build():
    column = [LEFT, LEFT + len(CHAINS) * PITCH]
    column.append(column[1] + (len(CHAINS) - 1) * PITCH + WIDE + STAGE_GAP)
    for index in range(3, 13):
        column.append(column[-1] + (PITCH_LEFT if index in (3, 10) else PITCH))
    right = column[-1] + 1.8
    left = LEFT - 0.8

    # bias chains, preset, stages, keeper, squarer and output inverter
    bias_right = bias(column[0], column[1], column[11] + WIDE, column[11] + NARROW)
    logic(column[2], "stop", [("ring_run", "right")])
    for index, k in enumerate(STAGE_ORDER):
        stage(column[3 + index], k)
    logic(column[10], "clk_n", [("n5", "right"), ("n3", "left")])
    keeper(column[11])
    logic(column[12], "ring_clk", [("clk_n", "right")])

    vbn_top = Y_N + CONTACT + PULL_DOWN

    # keeper gate lines from the preset, stop over the odd stages and ring_run over the even ones
    drawing.box(POLY, column[2] - SIDE - PAD / 2, Y_STOP, column[8] + NARROW + 0.13, Y_STOP + KEEPER_N)
    drawing.pad_contact(column[2] - SIDE, Y_STOP + 0.075)
    drawing.box(MET1, column[2] - SIDE - 0.115, Y_STOP - 0.16, column[2] + 0.325, Y_STOP + 0.22)
    run_y = Y_P + CONTACT
    drawing.box(POLY, column[2] + NARROW + SIDE - PAD / 2, run_y, column[9] + NARROW + 0.13, run_y + KEEPER_P)
    drawing.pad_contact(column[2] + NARROW + SIDE, run_y + KEEPER_P / 2)

    # ring nodes, clk_n and ring_clk on met2 across the band
    for net, index in TRACKS.items():
        y = TRACK_Y[index]
        xs = [x for x, y0, y1 in lines[net] if y0 < y < y1]
        assert len(xs) == len(lines[net]) >= 2, f"{net} does not cross its track"
        for x in xs:
            drawing.via1(x, y)
        drawing.box(MET2, min(xs), y - 0.07, max(xs), y + 0.07)

    # lvt switches of the stages
    drawing.box(LVTN, column[3] - 0.5, vbn_top + LVT_GAP / 2, column[9] + NARROW + 0.5, Y_STOP - MIDDLE / 2)

    # rails, and the keepers' li straps tied to them at the right
    drawing.tap_strip(left, 0, right, RAIL, PSDM)
    drawing.tap_strip(left, Y_RAIL, right, Y_RAIL + RAIL, NSDM)
    for net, (low, high) in SUPPLY_ROWS.items():
        rail, band = (low, high) if net == "vss" else (high, low)
        drawing.box(LI, column[3] - 0.6, band - 0.165, right, band + 0.165)
        drawing.mcon(right - 0.4, band)
        drawing.stub(right - 0.4, band, rail)
    drawing.box(NWELL, left - 0.2, Y_WELL, right + 0.2, Y_RAIL + RAIL + 0.18)
    drawing.box(NWELL, left - 0.2, Y_BIAS - 0.2, bias_right + 0.2, Y_WELL)
    drawing.box(NSDM, left, Y_N - 0.125, right, Y_BIAS - 0.125)
    drawing.box(NSDM, bias_right + 0.125, Y_N - 0.125, right, Y_NTOP + 0.125)
    drawing.box(PSDM, left, Y_P - 0.125, right, Y_PTOP + 0.125)
    drawing.box(PSDM, left, Y_BIAS - 0.125, bias_right + 0.125, Y_P)

    # port labels on met1
    spots = {"vdda": (right - 1.0, Y_RAIL + RAIL / 2), "vss": (right - 1.0, RAIL / 2),
             "ring_run": (column[2] + NARROW + SIDE, TRACK_Y[0]), "iring": (column[0] - SIDE, Y_WIDE + CONTACT / 2),
             "ring_clk": (column[12] + 0.21, TRACK_Y[1])}
    for net in PORTS:
        drawing.label(MET1_LABEL, net, *spots[net])


def main():
    build()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/suntrim_ring.gds")


if __name__ == "__main__":
    main()
