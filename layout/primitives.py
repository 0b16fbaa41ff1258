from pathlib import Path

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET1_LABEL = (68, 5)
MET3_LABEL = (70, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)

GRID = 0.005

# transistor rows
CONTACT = 0.46
STACK_GAP = 0.3
DEVICE_GAP = 0.6
GATE_CONTACT = 0.235
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.26
TAP_HEIGHT = 0.29
TAP_TO_DIFF = 0.6
ROW_SPACE = 0.8
MIDDLE = 0.51

# upright strips: a gate's side contact on its pad, this far from the strip
SIDE = 0.32
PAD = 0.33

SPINE_PITCH = 0.7
SPINE_WIDTH = 0.3


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def cuts(low, high, size, space):
    count = max(1, int((high - low - size) / (size + space) + 1e-6) + 1)
    span = count * size + (count - 1) * space
    start = (low + high - span) / 2 + size / 2
    return [start + i * (size + space) for i in range(count)]


def part_length(index, count, part):
    if isinstance(part, (int, float)):
        return part
    if isinstance(part, str):
        return CONTACT if index in (0, count - 1) else MIDDLE
    return part[1] if isinstance(part[0], str) else part[0]


def fet(w, l, gate, drain, source):
    return (w, [(l, gate)], [source, drain])


def fingers(w, l, gate, drain, source, count):
    """parallel fingers on one strip, with a drain at each end"""
    return (w, [(l, gate)] * count, [drain, source] * (count // 2) + [drain])


class Drawing:
    """one top cell and the met2 tracks that its rows leave for the spines"""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.box(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.box(MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.square(MET3, x, y, 0.33)

    def poly_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.square(NPC, x, y, 0.37)
        self.box(LI, x - 0.165, y - 0.095, x + 0.165, y + 0.095)

    def pad_contact(self, x, y):
        self.square(POLY, x, y, PAD)
        self.poly_contact(x, y)
        self.mcon(x, y)

    def stub(self, x, y0, y1):
        self.box(MET1, x - 0.115, y0, x + 0.115, y1)

    def track(self, region, net, x0, x1, y, spine=True):
        self.box(MET2, x0 - 0.2, y - TRACK_WIDTH / 2, x1 + 0.2, y + TRACK_WIDTH / 2)
        if spine:
            self.tracks.append((region, net, x0, x1, y))

    def route(self, region, points, first_track, spine=True):
        """one met2 track per net above a row, a met1 stub from every terminal;
        without spine the tracks stay local. A point without a terminal only
        stretches its track. Returns the next free track and the track of every net."""
        ys = {}
        for net, _, _ in points:
            ys.setdefault(net, first_track + len(ys) * TRACK_PITCH)
        for net, y in ys.items():
            xs = [px for pnet, px, _ in points if pnet == net]
            for pnet, px, py in points:
                if pnet == net and py is not None:
                    self.stub(px, py, y)
                    self.via1(px, y)
            self.track(region, net, min(xs), max(xs), y, spine)
        return first_track + len(ys) * TRACK_PITCH, ys

    def transistor(self, x, y, w, gates, terminals):
        """gates: (l, net) in order along the strip; terminals: the net of each
        diffusion between them, None where stacked gates share an uncontacted node"""
        points = []
        position = x
        licons = cuts(y + 0.06, y + w - 0.06, 0.17, 0.17)
        for index, net in enumerate(terminals):
            if net is None:
                position += STACK_GAP
            else:
                outer = index in (0, len(terminals) - 1)
                length = CONTACT if outer else 0.17 * 3
                if index == 0:
                    cx = position + 0.205
                elif outer:
                    cx = position + CONTACT - 0.205
                else:
                    cx = position + length / 2
                for cy in licons:
                    self.square(LICON, cx, cy, 0.17)
                self.box(LI, cx - 0.085, min(licons) - 0.175, cx + 0.085, max(licons) + 0.175)
                self.mcon(cx, max(licons))
                points.append((net, cx, max(licons)))
                position += length
            if index < len(gates):
                length, net = gates[index]
                top = y + w + GATE_CONTACT + 0.17 + 0.08
                self.box(POLY, position, y - 0.13, position + length, top)
                gx = position + length / 2
                gy = y + w + GATE_CONTACT + 0.085
                self.poly_contact(gx, gy)
                self.mcon(gx, gy)
                points.append((net, gx, gy))
                position += length
        self.box(DIFF, x, y, position, y + w)
        if len(gates) == 1 and gates[0][0] < 0.5:
            points = self.short_gate(points)
        return position, points

    def short_gate(self, points):
        """a gate under 0.5 um needs a poly pad under its contact, and the
        stubs of its source and drain moved out, clear of the gate's stub"""
        (source, sx, sy), (gate, gx, gy), (drain, dx, dy) = points
        self.box(POLY, gx - 0.165, gy - 0.135, gx + 0.165, gy + 0.135)
        self.box(MET1, sx - 0.465, sy - 0.145, sx, sy + 0.145)
        self.box(MET1, dx, dy - 0.145, dx + 0.465, dy + 0.145)
        return [(source, sx - 0.35, sy), (gate, gx, gy), (drain, dx + 0.35, dy)]

    def strip(self, x, w, parts, y=None, top=None, bare=(), rails=None):
        """an upright diffusion strip from y, or ending at top. parts: a net (or net and
        length) is a contact, (l, net) a gate and (l, net, side) a gate with its contact at
        the left or right, a number an uncontacted gap. Contacts on nets in bare reach the
        nearest of their net's rails (y values) on li. Returns the met1 points of the strip."""
        lengths = [part_length(i, len(parts), part) for i, part in enumerate(parts)]
        y = top - sum(lengths) if y is None else y
        start = y
        points = []
        for part, length in zip(parts, lengths):
            if isinstance(part, str) or isinstance(part, tuple) and isinstance(part[0], str):
                net = part if isinstance(part, str) else part[0]
                cy = y + length / 2
                licons = cuts(x + 0.06, x + w - 0.06, 0.17, 0.17)
                for cx in licons:
                    self.square(LICON, cx, cy, 0.17)
                self.box(LI, licons[0] - 0.085, cy - 0.17, licons[-1] + 0.085, cy + 0.17)
                if net in bare:
                    row = min(rails[net], key=lambda ry: abs(ry - cy))
                    self.box(LI, licons[0] - 0.085, cy, licons[-1] + 0.085, row)
                else:
                    self.mcon(x + 0.21, cy)
                    points.append((net, x + 0.21, cy))
            elif isinstance(part, tuple):
                net, side = part[1], part[2] if len(part) > 2 else None
                left, right = x - 0.13, x + w + 0.13
                if side:
                    px = x - SIDE if side == "left" else x + w + SIDE
                    py = y + min(length, 0.5) / 2
                    self.box(POLY, px, py - PAD / 2, left if side == "left" else right, py + PAD / 2)
                    self.square(POLY, px, py, PAD)
                    self.poly_contact(px, py)
                    self.mcon(px, py)
                    points.append((net, px, py))
                self.box(POLY, left, y, right, y + length)
            y += length
        self.box(DIFF, x, start, x + w, y)
        return points

    def device_row(self, region, y0, kind, devices, x0, spine=True):
        """transistor strips in a row above a body tap, each terminal on its
        net's met2 track above the row. Returns the next free y, the row's
        right edge and the track of every net."""
        diff_y = y0 + TAP_HEIGHT + TAP_TO_DIFF
        x = x0
        points = []
        widest = 0
        for w, gates, terminals in devices:
            x, found = self.transistor(x, diff_y, w, gates, terminals)
            points += found
            widest = max(widest, w)
            x += DEVICE_GAP
        x1 = x - DEVICE_GAP

        # body tap under the row
        body = "vss" if kind == "n" else "vdda"
        self.box(TAP, x0 - 0.7, y0, x1, y0 + TAP_HEIGHT)
        for tx in cuts(x0 - 0.7 + 0.13, x1 - 0.13, 0.17, 0.17):
            self.square(LICON, tx, y0 + TAP_HEIGHT / 2, 0.17)
        self.box(LI, x0 - 0.7, y0 + 0.02, x1, y0 + TAP_HEIGHT - 0.02)
        self.mcon(x0 - 0.45, y0 + TAP_HEIGHT / 2)
        points.append((body, x0 - 0.45, y0 + TAP_HEIGHT / 2))
        tap_implant, diff_implant = (PSDM, NSDM) if kind == "n" else (NSDM, PSDM)
        self.box(tap_implant, x0 - 0.825, y0 - 0.125, x1 + 0.125, y0 + TAP_HEIGHT + 0.125)
        self.box(diff_implant, x0 - 0.125, diff_y - 0.125, x1 + 0.125, diff_y + widest + 0.125)

        first = diff_y + widest + GATE_CONTACT + 0.17 + 0.9
        floor, ys = self.route(region, points, first, spine)
        return floor, x1, ys

    def tap_strip(self, xa, ya, xb, yb, implant):
        """a tap strip contacted up to met1, along its longer side"""
        self.box(TAP, xa, ya, xb, yb)
        self.box(LI, xa, ya, xb, yb)
        self.box(MET1, xa, ya, xb, yb)
        if xb - xa > yb - ya:
            for cx in cuts(xa + 0.4, xb - 0.4, 0.17, 0.17):
                self.square(LICON, cx, (ya + yb) / 2, 0.17)
            for cx in cuts(xa + 0.4, xb - 0.4, 0.17, 0.2):
                self.square(MCON, cx, (ya + yb) / 2, 0.17)
        else:
            for cy in cuts(ya + 0.4, yb - 0.4, 0.17, 0.17):
                self.square(LICON, (xa + xb) / 2, cy, 0.17)
            for cy in cuts(ya + 0.4, yb - 0.4, 0.17, 0.2):
                self.square(MCON, (xa + xb) / 2, cy, 0.17)
        self.box(implant, xa - 0.125, ya - 0.125, xb + 0.125, yb + 0.125)

    def spines(self, x0, ports, top):
        """one met3 line for every net that leaves its own region or is a port,
        met2 from the end of each of its tracks, ports labelled at the top.
        Rows may run on under the spines, since a row carries no met3 there.
        Returns the x of every spine."""
        regions = {}
        for region, net, *_ in self.tracks:
            regions.setdefault(net, set()).add(region)
        shared = [net for net in regions if len(regions[net]) > 1 or net in ports]
        spine_x = {net: x0 + i * SPINE_PITCH for i, net in enumerate(shared)}
        reach = {}
        for region, net, xa, xb, ty in self.tracks:
            if net not in spine_x:
                continue
            sx = spine_x[net]
            self.box(MET2, xb, ty - TRACK_WIDTH / 2, sx, ty + TRACK_WIDTH / 2)
            self.via2(sx, ty)
            reach.setdefault(net, []).append(ty)
        for net, sx in spine_x.items():
            y0, y1 = min(reach[net]), max(reach[net])
            if net in ports:
                y1 = max(y1, top)
            self.box(MET3, sx - SPINE_WIDTH / 2, y0 - 0.165, sx + SPINE_WIDTH / 2, y1 + 0.165)
            if net in ports:
                self.label(MET3_LABEL, net, sx, y1)
        return spine_x

    def write(self, out):
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(self.cell)
        library.write_gds(out)
