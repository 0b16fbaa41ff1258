import sys

from primitives import (CONTACT, DEVICE_GAP, DIFF, LI, LICON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY,
                        POLYRES, PSDM, ROW_SPACE, RPM, SPINE_PITCH, SPINE_WIDTH, TAP, TAP_HEIGHT,
                        TRACK_PITCH, TRACK_WIDTH, Drawing, cuts, fet, fingers, snap)

# trim and mirror array
BASE_UNITS = 34
UNIT_SPACE = 0.54
TRIM_ROWS = 3
# the fewest columns that hold the base and the 63 bit units, made odd for a centre unit
TRIM_COLUMNS = -(-(BASE_UNITS + 63) // TRIM_ROWS) | 1
TRIM_W = 1.15
TRIM_L = 12.0
MIRROR_W = 1.0
MIRROR_L = 6.0
ROW_GAP = 1.2
SIDE_GAP = 0.62
END_GAP = 0.34
PLATE_GAP = 0.4
RING_GAP = 1.2

# steering switches
SWITCH_PITCH = 0.72
SWITCH_W = 0.42
SWITCH_L = 0.5
GROUP_GAP = 1.8

# resistor segments
RES_W = 0.35
RES_L = 35.0
RES_PITCH = 0.83
RES_HEAD = 2.0
RISER_PITCH = 0.6
BANK_GAP = 1.2

CTAT_SEGMENTS = 86

# each pair of mirror rows: a centre segment on its own gate strip, and a flank
# segment split to both sides of it on another. The upper row holds half of
# every group and the lower row is the upper one turned about the array's centre.
MIRROR_PAIRS = [
    (("vbp_loop", {"vbp_loop": 15, "cascode": 15, "ctat_drive": 2}), ("vbp", {"vbp": 26})),
]

# resistor chains: first net, last net, segments; folded over banks of equal
# size, stacked at the left
RESISTOR_CHAINS = [("degen", "degen_bottom", 15), ("ctat", "vss", CTAT_SEGMENTS)]
RESISTOR_BANKS = 3

BITS = ["base", "bit0", "bit1", "bit2", "bit3", "bit4", "bit5"]
PORTS = ["vdda", "vss", "en", "code0", "code1", "code2", "code3", "code4", "code5", "itrim"]

drawing = Drawing("suntrim_core")


def switch_row(region, y0, x0, groups, devices=()):
    """groups: (drain net, units, steer gate, dump gate); every unit is a strip
    from vss through the dump gate and the group drain to the steer gate and itrim.
    Plain pfets in devices follow the groups on the same tap and tracks."""
    tap_y = y0
    y0 += TAP_HEIGHT + 0.45
    vss_y = y0 + 0.205
    dump = (y0 + CONTACT, y0 + CONTACT + SWITCH_L)
    mid_y = dump[1] + 0.255
    steer = (dump[1] + 0.51, dump[1] + 0.51 + SWITCH_L)
    itrim_y = steer[1] + 0.255
    top = steer[1] + CONTACT
    pad_y = top + 0.45
    points = []
    middles = {}
    x = x0 + GROUP_GAP
    for drain, units, steer_gate, dump_gate in groups:
        xs = [x + i * SWITCH_PITCH for i in range(units)]
        right = xs[-1] + SWITCH_W
        for sx in xs:
            cx = sx + SWITCH_W / 2
            drawing.box(DIFF, sx, y0, sx + SWITCH_W, top)
            for cy in (vss_y, mid_y, itrim_y):
                drawing.square(LICON, cx, cy, 0.17)
            for cy in (vss_y, itrim_y):
                drawing.box(LI, cx - 0.085, cy - 0.175, cx + 0.085, cy + 0.175)
                drawing.mcon(cx, cy)
                drawing.via1(cx, cy)
        drawing.box(LI, x + 0.045, mid_y - 0.085, right - 0.045, mid_y + 0.085)
        drawing.box(POLY, x - 0.765, steer[0], right + 0.13, steer[1])
        drawing.box(POLY, x - 1.365, dump[0], right + 0.13, dump[1])
        drawing.box(PSDM, x - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
        for gx, (g0, g1), net in ((x - 0.6, steer, steer_gate), (x - 1.2, dump, dump_gate)):
            gy = (g0 + g1) / 2
            drawing.square(LICON, gx, gy, 0.17)
            drawing.square(NPC, gx, gy, 0.37)
            drawing.box(LI, gx - 0.085, gy - 0.165, gx + 0.085, pad_y + 0.175)
            drawing.mcon(gx, pad_y)
            points.append((net, gx, pad_y))
        middles[drain] = (x, right, mid_y)
        x = right + GROUP_GAP
    x1 = x - GROUP_GAP
    groups_end = x1

    widest = 0
    for w, gates, terminals in devices:
        x, found = drawing.transistor(x, y0, w, gates, terminals)
        points += found
        widest = max(widest, w)
        x1 = x
        x += DEVICE_GAP
    if devices:
        drawing.box(PSDM, groups_end + GROUP_GAP - 0.125, y0 - 0.125, x1 + 0.125, y0 + widest + 0.125)

    drawing.box(TAP, x0 - 0.7, tap_y, x1, tap_y + TAP_HEIGHT)
    for tx in cuts(x0 - 0.7 + 0.13, x1 - 0.13, 0.17, 0.17):
        drawing.square(LICON, tx, tap_y + TAP_HEIGHT / 2, 0.17)
    drawing.box(LI, x0 - 0.7, tap_y + 0.02, x1, tap_y + TAP_HEIGHT - 0.02)
    drawing.box(NSDM, x0 - 0.825, tap_y - 0.125, x1 + 0.125, tap_y + TAP_HEIGHT + 0.125)
    drawing.mcon(x0 - 0.45, tap_y + TAP_HEIGHT / 2)
    points.append(("vdda", x0 - 0.45, tap_y + TAP_HEIGHT / 2))
    drawing.track(region, "vss", x0, groups_end, vss_y)
    drawing.track(region, "itrim", x0, groups_end, itrim_y)
    return drawing.route(region, points, pad_y + 0.7)[0], x1, middles


def array_row(y_gate, length, width, strips, buses, ring):
    """strips: (left edge, drain net, gate net); the first and last are the end
    dummies, whose gates are tied to vdda. Neighbouring strips on one gate net
    share a plate, contacted at both ends. A row without gate nets is all dummies."""
    dummy = all(gate is None for _, _, gate in strips)
    s_y = y_gate - 0.255
    d_y = y_gate + length + 0.255
    left = strips[0][0]
    right = strips[-1][0] + width
    bus_y = {net: y_gate + length - 0.7 - i * TRACK_PITCH for i, net in enumerate(buses)}
    gate_ys = cuts(y_gate + 0.4, y_gate + length - 0.4, 0.17, 0.17)

    for index, (sx, net, _) in enumerate(strips):
        drawing.box(DIFF, sx, y_gate - CONTACT, sx + width, y_gate + length + CONTACT)
        for cx in cuts(sx + 0.14, sx + width - 0.14, 0.17, 0.17):
            drawing.square(LICON, cx, s_y, 0.17)
            drawing.square(LICON, cx, d_y, 0.17)
        drawing.box(LI, sx + 0.04, d_y - 0.085, sx + width - 0.04, d_y + 0.085)
        if dummy or index in (0, len(strips) - 1):
            continue
        cx = sx + width / 2
        drawing.mcon(cx, d_y)
        drawing.stub(cx, bus_y[net], d_y)
        drawing.via1(cx, bus_y[net])
    drawing.box(LI, ring[0] - 0.1, s_y - 0.085, ring[1] + 0.1, s_y + 0.085)
    drawing.box(PSDM, ring[0] + 0.3, y_gate - CONTACT - 0.125, ring[1] - 0.3, y_gate + length + CONTACT + 0.125)

    # end dummy gates and drains tied to vdda on li
    if dummy:
        drawing.box(POLY, left - 0.7, y_gate, right + 0.7, y_gate + length)
        drawing.box(LI, ring[0] - 0.1, d_y - 0.085, ring[1] + 0.1, d_y + 0.085)
    else:
        drawing.box(POLY, left - 0.7, y_gate, left + width + 0.13, y_gate + length)
        drawing.box(POLY, right - width - 0.13, y_gate, right + 0.7, y_gate + length)
        drawing.box(LI, left - 0.9, d_y - 0.085, left + width - 0.02, d_y + 0.085)
        drawing.box(LI, right - width + 0.02, d_y - 0.085, right + 0.9, d_y + 0.085)
    for cx in (left - 0.45, right + 0.45):
        for cy in gate_ys:
            drawing.square(LICON, cx, cy, 0.17)
        drawing.box(NPC, cx - 0.185, gate_ys[0] - 0.185, cx + 0.185, gate_ys[-1] + 0.185)
        drawing.box(LI, cx - 0.085 - (0.365 if cx < left else 0), s_y - 0.085,
            cx + 0.085 + (0.365 if cx > right else 0), d_y + 0.085)
    plate = (left + width + END_GAP, strips[-1][0] - END_GAP)
    if dummy:
        return plate, bus_y

    plates = []
    for sx, _, gate in strips[1:-1]:
        if plates and plates[-1][2] == gate:
            plates[-1][1] = sx + width + SIDE_GAP
        else:
            plates.append([sx - SIDE_GAP, sx + width + SIDE_GAP, gate])
    for x0, x1, _ in plates:
        drawing.box(POLY, x0, y_gate, x1, y_gate + length)
        for cx in (x0 + 0.165, x1 - 0.165):
            for cy in gate_ys:
                drawing.square(LICON, cx, cy, 0.17)
            drawing.box(NPC, cx - 0.185, gate_ys[0] - 0.185, cx + 0.185, gate_ys[-1] + 0.185)
            drawing.box(LI, cx - 0.165, gate_ys[0] - 0.085, cx + 0.165, gate_ys[-1] + 0.085)
            for cy in gate_ys[::2]:
                drawing.mcon(cx, cy)
            drawing.box(MET1, cx - 0.115, gate_ys[0] - 0.145, cx + 0.115, gate_ys[::2][-1] + 0.145)

    for net, y in bus_y.items():
        if net in BITS:
            drawing.box(MET2, plate[0] + 0.3, y - TRACK_WIDTH / 2, plate[1] - 0.3, y + TRACK_WIDTH / 2)
            continue
        end = ring[1] + 1.0
        drawing.box(MET2, plate[0] - 0.2, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
        drawing.tracks.append(("array", net, end, end, y))
        for x0, x1, gate in plates:
            if net == gate:
                drawing.via1(x0 + 0.165, y)
                drawing.via1(x1 - 0.165, y)
        if net == "vdda":
            drawing.via1(ring[1] + 0.145, y)
    return plate, bus_y


def trim_assignment():
    """point-symmetric placement: bit0 at the centre, every other group in
    mirrored pairs dealt from the centre outwards"""
    assert TRIM_ROWS % 2 and TRIM_COLUMNS % 2, "the trim array needs a centre unit"
    assert BASE_UNITS % 2 == 0, "the base group must split into mirrored pairs"
    grid = [[None] * TRIM_COLUMNS for _ in range(TRIM_ROWS)]
    centre = (TRIM_ROWS // 2, TRIM_COLUMNS // 2)
    grid[centre[0]][centre[1]] = "bit0"
    # spare cells stay empty in mirrored pairs, from the ends of the outer rows
    spare = TRIM_ROWS * TRIM_COLUMNS - (BASE_UNITS + 63)
    assert 0 <= spare <= 2 * TRIM_COLUMNS - 2, f"{spare} spare cells in the trim array"
    for k in range(spare // 2):
        column = k // 2 if k % 2 == 0 else TRIM_COLUMNS - 1 - k // 2
        grid[0][column] = ""
        grid[-1][TRIM_COLUMNS - 1 - column] = ""
    free = sorted((abs(c - centre[1]) + 6 * abs(r - centre[0]), r, c)
                  for r in range(TRIM_ROWS) for c in range(TRIM_COLUMNS) if grid[r][c] is None)
    pairs = []
    taken = set()
    for _, r, c in free:
        if (r, c) in taken:
            continue
        mate = (2 * centre[0] - r, 2 * centre[1] - c)
        taken |= {(r, c), mate}
        pairs.append(((r, c), mate))
    # interleave the groups in proportion to their size
    need = {"bit1": 1, "bit2": 2, "bit3": 4, "bit4": 8, "bit5": 16, "base": BASE_UNITS // 2}
    total = sum(need.values())
    dealt = {net: 0 for net in need}
    for step, pair in enumerate(pairs):
        net = max(need, key=lambda n: (need[n] * (step + 1) / total - dealt[n], need[n]))
        dealt[net] += 1
        for r, c in pair:
            grid[r][c] = net
    assert all(dealt[n] == need[n] for n in need)
    return grid


def mirror_sequence(groups):
    """upper row of a mirror pair and the exchange that the lower row makes.
    Even groups are dealt forwards and backwards in turn. Two odd groups of one
    size are a matched pair: they alternate from both ends with one more of the
    first, the even groups sit at the middle, and the lower row exchanges the
    two, so that each keeps its full count."""
    odd = [net for net, count in groups.items() if count % 2]
    assert not odd or len(odd) == 2 and groups[odd[0]] == groups[odd[1]], \
        "odd mirror groups must come as one matched pair"
    left = {net: count // 2 for net, count in groups.items() if net not in odd}
    order = list(left)
    middle = []
    while any(left.values()):
        for net in order:
            if left[net]:
                middle.append(net)
                left[net] -= 1
        order.reverse()
    if not odd:
        return middle, {}
    first, second = odd
    pair = [first if i % 2 == 0 else second for i in range(groups[first])]
    half = len(pair) // 2 + 1
    return pair[:half] + middle + pair[half:], {first: second, second: first}


def bank_chains(chains, banks):
    """the chains cut into banks of equal size, in order; a chain that runs
    on into the next bank does so through a fold net"""
    size = -(-sum(count for _, _, count in chains) // banks)
    pieces = [[] for _ in range(banks)]
    bank, room = 0, size
    for first, last, count in chains:
        start, folds = first, 0
        while count:
            if not room:
                bank, room = bank + 1, size
            take = min(count, room)
            count -= take
            room -= take
            end = last if not count else f"{first}_fold{folds}"
            folds += 1
            pieces[bank].append((start, end, take))
            start = end
    return pieces


def bank_width(chains):
    risers = sum(count % 2 for _, _, count in chains)
    segments = 2 + sum(count for _, _, count in chains)
    return risers * RISER_PITCH + 0.92 + (segments - 1) * RES_PITCH + RES_W


def resistor(x0, y0, chains, region, spine, lines):
    """chains: (first net, last net, segments) side by side between one dummy
    at each end; x0 is the left edge and y0 the lowest track. Segments run
    along y, each chain snakes through its own with li joints and every end
    leaves on a track under the resistor. The last end of an odd chain is at
    the top and comes down a met1 riser at the left. A net in lines stretches
    its track to a met3 line at that x."""
    risers = [last for _, last, count in chains if count % 2]
    riser_x = {net: x0 + 0.115 + i * RISER_PITCH for i, net in enumerate(risers)}
    left = x0 + len(risers) * RISER_PITCH + 0.46
    segments = 2 + sum(count for _, _, count in chains)
    xs = [left + i * RES_PITCH for i in range(segments)]

    nets = {"vss"} | {net for first, last, _ in chains for net in (first, last)}
    length = RES_L + 2 * (RES_HEAD + 0.08)
    bottom = y0 + len(nets) * TRACK_PITCH + 0.6
    top = bottom + length
    heads = {"bottom": bottom + 0.08, "top": top - 0.08 - RES_HEAD}
    pads = {"bottom": bottom + 0.4, "top": top - 0.4}
    for sx in xs:
        drawing.box(POLY, sx, bottom, sx + RES_W, top)
        drawing.box(POLYRES, sx, bottom + RES_HEAD + 0.08, sx + RES_W, top - RES_HEAD - 0.08)
        for hy in heads.values():
            drawing.box(LICON, sx + 0.08, hy, sx + 0.27, hy + RES_HEAD)
            drawing.box(LI, sx, hy - 0.08, sx + RES_W, hy + RES_HEAD + 0.08)
        drawing.box(NPC, sx - 0.095, bottom - 0.095, sx + RES_W + 0.095, top + 0.095)
    drawing.box(RPM, xs[0] - 0.46, bottom - 0.2, xs[-1] + RES_W + 0.46, top + 0.2)
    drawing.box(PSDM, xs[0] - 0.11, bottom - 0.11, xs[-1] + RES_W + 0.11, top + 0.11)

    # dummies tied to vss at both heads through a met1 strap
    points = []
    for sx in (xs[0], xs[-1]):
        cx = sx + RES_W / 2
        drawing.mcon(cx, pads["bottom"])
        drawing.mcon(cx, pads["top"])
        drawing.stub(cx, pads["bottom"], pads["top"])
        points.append(("vss", cx, pads["bottom"]))

    # snakes: a chain's first joint is at the top, so its first end is at the bottom
    top_points = []
    start = 1
    for first, last, count in chains:
        for j in range(count - 1):
            hy = heads["top" if j % 2 == 0 else "bottom"]
            drawing.box(LI, xs[start + j], hy - 0.08, xs[start + j + 1] + RES_W, hy + RES_HEAD + 0.08)
        ends = [(first, start, "bottom"), (last, start + count - 1, "top" if count % 2 else "bottom")]
        for net, segment, side in ends:
            cx = xs[segment] + RES_W / 2
            drawing.mcon(cx, pads[side])
            if side == "bottom":
                points.append((net, cx, pads["bottom"]))
            else:
                top_points += [(net, cx, pads["top"]), (net, riser_x[net], pads["top"])]
        start += count

    edge = top + 0.2
    if top_points:
        above, risen = drawing.route(region + "_top", top_points, top + 1.0, spine=False)
        edge = above - TRACK_PITCH + 0.13
        points += [(net, riser_x[net], y) for net, y in risen.items()]
    points += [(net, lx, None) for net, lx in lines.items() if net in nets]
    floor, ys = drawing.route(region, points, y0, spine)
    for net, lx in lines.items():
        if net in ys:
            drawing.via2(lx, ys[net])
    return edge, xs[-1] + RES_W + 0.46, floor, ys


def resistor_banks(right, y0):
    """the banks stacked upwards from y0 with their right edges at most at
    right. Only the lowest bank's tracks reach the spines; a net that two banks
    share runs on a met3 line at the left of the column. Returns the lowest
    bank's right edge, the column's top and the first free track above the
    lowest bank's tracks."""
    banks = bank_chains(RESISTOR_CHAINS, RESISTOR_BANKS)
    x0 = right - max(bank_width(chains) for chains in banks)
    nets = [{"vss"} | {net for first, last, _ in chains for net in (first, last)} for chains in banks]
    shared = [net for net in dict.fromkeys(n for found in nets for n in sorted(found))
              if sum(net in found for found in nets) > 1]
    lines = {net: x0 - 0.5 - index * SPINE_PITCH for index, net in enumerate(shared)}
    reach = {net: [] for net in shared}
    y = y0
    for index, chains in enumerate(banks):
        top, bank_right, floor, ys = resistor(x0, y, chains, f"resistor{index}", index == 0, lines)
        if index == 0:
            lowest = (bank_right, floor)
        for net in shared:
            if net in ys:
                reach[net].append(ys[net])
        y = top + BANK_GAP
    for net, lx in lines.items():
        drawing.box(MET3, lx - SPINE_WIDTH / 2, min(reach[net]) - 0.165, lx + SPINE_WIDTH / 2, max(reach[net]) + 0.165)
    return lowest[0], y - BANK_GAP, lowest[1]


def build():
    # trim and mirror array, bottom row at y = array_y
    grid = trim_assignment()
    pitch = TRIM_W + UNIT_SPACE
    mirror_pitch = MIRROR_W + UNIT_SPACE
    trim_x = [c * pitch for c in range(TRIM_COLUMNS)]
    centre_x = (trim_x[-1] + TRIM_W) / 2

    def with_ends(units, width):
        left = units[0][0] - SIDE_GAP - END_GAP - width
        right = units[-1][0] + width + SIDE_GAP + END_GAP
        return [(left, "vdda", None)] + units + [(right, "vdda", None)]

    trim_strips = []
    for r in range(TRIM_ROWS):
        units = [(x, net, "vbp") for x, net in zip(trim_x, grid[r]) if net]
        trim_strips.append(with_ends(units, TRIM_W))

    # the centre segment sits on the array's centre and the flank takes one
    # more unit at the left; the lower row of each pair is the upper one turned
    # about the centre
    jump = MIRROR_W + 2 * SIDE_GAP + PLATE_GAP
    lower_mirrors, upper_mirrors = [], []
    for (gate, groups), flank in MIRROR_PAIRS:
        nets, exchange = mirror_sequence(groups)
        span = (len(nets) - 1) * mirror_pitch + MIRROR_W
        units = [(snap(centre_x - span / 2 + u * mirror_pitch), net, gate) for u, net in enumerate(nets)]
        buses = [gate] + [net for net in groups if net != gate]
        if flank:
            flank_gate, flank_groups = flank
            flank_nets, flank_exchange = mirror_sequence(flank_groups)
            assert not flank_exchange, "a flank segment takes no matched pair"
            split = (len(flank_nets) + 1) // 2
            start = units[0][0] - jump - (split - 1) * mirror_pitch
            after = units[-1][0] + jump
            units = ([(snap(start + u * mirror_pitch), net, flank_gate) for u, net in enumerate(flank_nets[:split])]
                     + units
                     + [(snap(after + u * mirror_pitch), net, flank_gate) for u, net in enumerate(flank_nets[split:])])
            buses += [flank_gate] + [net for net in flank_groups if net not in buses + [flank_gate]]
        buses.append("vdda")
        turned = [(snap(2 * centre_x - x - MIRROR_W), exchange.get(net, net), net_gate)
                  for x, net, net_gate in reversed(units)]
        lower_mirrors.insert(0, (buses, with_ends(turned, MIRROR_W)))
        upper_mirrors.append((buses, with_ends(units, MIRROR_W)))
    unit_rows = [(strips, TRIM_W) for strips in trim_strips]
    unit_rows += [(strips, MIRROR_W) for _, strips in lower_mirrors + upper_mirrors]
    outer_left = min(strips[0][0] for strips, _ in unit_rows)
    outer_right = max(strips[-1][0] + width for strips, width in unit_rows)
    grid_x = [x + (TRIM_W - MIRROR_W) / 2 for x in trim_x]
    dummy_strips = [(x, "vdda", None) for x in [outer_left] + grid_x + [outer_right - MIRROR_W]]
    ring_left = outer_left - RING_GAP
    ring_right = outer_right + RING_GAP
    ring_span = (ring_left, ring_right)

    # resistor banks at the left, nfet rows beside the lowest
    res_right, _, y = resistor_banks(ring_left - 2.0, 0.0)
    rows_x = res_right + 1.8
    # diode and copy chains on one strip, ordered diode, copy, copy, diode
    diode_and_copy = (4, [(4, "vbn")] * 8, ["vbn", None, "vss", None, "copy_drain", None, "vss", None, "vbn"])
    rows_n = [
        [fet(4, 4, "vbn", "ratio_drain", "degen")] * 4
        + [diode_and_copy]
        + [fet(4, 4, "vbn", "ratio_drain", "degen")] * 4
        + [fingers(4, 1, "cascode", "vbp_loop", "ratio_drain", 4), fet(4, 1, "cascode", "cascode", "vbn"),
           fet(4, 1, "cascode", "vbp", "copy_drain"), fingers(4, 1, "cascode", "vbp_loop", "ratio_drain", 4)],
        [(0.42, [(15, "vbn")] * 3, ["sense", None, None, "sense_down3"]),
         fet(0.42, 0.5, "en", "r_en_b", "vss"), fet(0.42, 0.5, "r_en_b", "vbn", "vss"),
         fet(0.42, 0.5, "r_en_b", "sense", "vss"),
         fet(2, 0.5, "en", "degen_bottom", "vss"), (2, [(4, "sense")], ["vss", "vss"])],
        [(0.42, [(15, "vbn")] * 3, ["sense_down3", None, None, "vss"]),
         fet(0.42, 0.5, "sense", "arm", "vss"), fet(0.42, 0.5, "en", "t_en_b", "vss"),
         fingers(4, 1, "ctat", "ctat_drive", "vss", 4), fet(2, 1, "ctat_drive", "vbp", "ctat"),
         (2, [(4, "ctat_drive")], ["vss", "vss"]), fet(0.42, 0.5, "r_en_b", "ctat_drive", "vss")],
        [(0.42, [(10, "arm"), (10, "en"), (10, "en"), (10, "en")], ["vbp_loop", None, None, None, "vss"])]
        + [fet(0.42, 0.5, f"code{k}", f"code{k}_b", "vss") for k in range(6)],
    ]
    for index, devices in enumerate(rows_n):
        y, _, _ = drawing.device_row(f"n{index}", y, "n", devices, rows_x)
        y += ROW_SPACE

    # pfet rows and switches in the n-well of the array
    x0 = outer_left
    well_bottom = y - 0.5
    well_right = ring_right
    y += 0.4
    rows_p = [
        [fet(0.42, 2.5, "vbp", "sense", "vdda")] * 2
        + [fet(0.84, 0.5, "en", "r_en_b", "vdda"), fet(0.42, 0.5, "en", "vbp", "vdda"),
           fet(0.42, 0.5, "en", "vbp_loop", "vdda"), fet(0.42, 0.5, "sense", "arm", "vdda")],
    ]
    for index, devices in enumerate(rows_p):
        y, right, _ = drawing.device_row(f"p{index}", y, "p", devices, x0)
        well_right = max(well_right, right)
        y += ROW_SPACE

    # the trim's complements follow the first switch groups, which share their nets
    switch_rows = [
        ([("base", BASE_UNITS, "t_en_b", "vdda"), ("bit0", 1, "code0_b", "code0"),
          ("bit1", 2, "code1_b", "code1"), ("bit2", 4, "code2_b", "code2")],
         [fet(0.84, 0.5, "en", "t_en_b", "vdda")]
         + [fet(0.84, 0.5, f"code{k}", f"code{k}_b", "vdda") for k in range(6)]),
        ([("bit3", 8, "code3_b", "code3"), ("bit4", 16, "code4_b", "code4"),
          ("bit5", 32, "code5_b", "code5")], []),
    ]
    middles = {}
    for index, (groups, devices) in enumerate(switch_rows):
        y, right, found = switch_row(f"switch{index}", y, trim_x[1], groups, devices)
        middles.update(found)
        well_right = max(well_right, right)
        y += ROW_SPACE

    # array rows
    array_y = y + 0.6
    y = array_y + 1.2
    layout = ([("dummy", MIRROR_L, None)] + [("mirror", MIRROR_L, row) for row in lower_mirrors]
              + [("trim", TRIM_L, row) for row in trim_strips]
              + [("mirror", MIRROR_L, row) for row in upper_mirrors] + [("dummy", MIRROR_L, None)])
    taps_between = []
    plates = []
    bit_buses = {net: [] for net in BITS}
    for kind, length, row in layout:
        y_gate = y + CONTACT
        if kind == "dummy":
            array_row(y_gate, length, MIRROR_W, dummy_strips, [], ring_span)
        elif kind == "mirror":
            buses, strips = row
            array_row(y_gate, length, MIRROR_W, strips, buses, ring_span)
        else:
            plate, bus_y = array_row(y_gate, length, TRIM_W, row, ["vbp"] + BITS, ring_span)
            plates.append(plate)
            for net in BITS:
                bit_buses[net].append(bus_y[net])
        y += length + 2 * CONTACT + ROW_GAP
        # n-well tap between rows keeps every unit within the latch-up distance
        if len(taps_between) < len(layout) - 1:
            taps_between.append(y - ROW_GAP / 2 - TAP_HEIGHT / 2)
    array_top = y + 0.6

    # collectors from the switch groups up over the array
    used = []
    low = max(plate[0] for plate in plates) + 0.8
    high = min(plate[1] for plate in plates) - 0.8
    for net in sorted(BITS, key=lambda n: middles[n][1] - middles[n][0]):
        start, end, mid_y = middles[net]
        centre = (start + end) / 2
        options = [snap(centre + k * 0.5) for k in range(-40, 41)]
        options = [x for x in options if max(start + 0.1, low) < x < min(end - 0.1, high)
                   and all(abs(x - u) > 1.0 for u in used)]
        if not options:
            sys.exit(f"the {net} switches lie outside the trim array: split the switch rows again")
        cx = min(options, key=lambda x: abs(x - centre))
        used.append(cx)
        drawing.mcon(cx, mid_y)
        drawing.via1(cx, mid_y)
        drawing.via2(cx, mid_y)
        drawing.box(MET3, cx - 0.15, mid_y, cx + 0.15, max(bit_buses[net]))
        for by in bit_buses[net]:
            drawing.via2(cx, by)

    # guard ring and the taps between rows
    ring = [(ring_left - 0.29, array_y, ring_right + 0.29, array_y + 0.29),
            (ring_left - 0.29, array_top - 0.29, ring_right + 0.29, array_top),
            (ring_left - 0.29, array_y, ring_left, array_top),
            (ring_right, array_y, ring_right + 0.29, array_top)]
    for ty in taps_between:
        ring.append((ring_left - 0.29, ty, ring_right + 0.29, ty + TAP_HEIGHT))
    for xa, ya, xb, yb in ring:
        drawing.tap_strip(xa, ya, xb, yb, NSDM)
    drawing.box(NWELL, ring_left - 0.9, well_bottom, well_right + 0.9, array_top + 0.6)

    drawing.spines(ring_right + 0.29 + 2.0, PORTS, array_top)


def main():
    build()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/suntrim_core.gds")


if __name__ == "__main__":
    main()
