# Memory column layout

import argparse
import pathlib

import klayout.db as db

# Kit layers (GDS layer, datatype)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON = (66, 20), (66, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
BOUNDARY = (235, 4)

# Array geometry
CELL_PITCH = 4.4
CELL_WIDTH = 6.6
ROWS = 16
WBL_X, RBL_X = 0.6, 6.24

# Periphery geometry
# Every device row faces the channel above it and reaches its tracks on met2. Tracks are
# met3, risers between channels and the two supply spines are met4, so a riser can cross
# any row. The spines sit at the edges, where no row has a terminal.
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.4
PITCH = 0.45
PAD_PITCH = 0.7
ROW_LEFT, ROW_RIGHT = 0.4, 5.85
VSS_SPINE_X, VINT_SPINE_X = 0.4, 6.35
RISER_LEFT, RISER_RIGHT, RISER_PITCH = 1.05, 5.7, 0.65

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, x, y, text):
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def snap(value):
    return round(value * 200) / 200


# Contacts and via stacks

def licons(cell, x, y0, y1):
    """Licons in a column over a diffusion from y0 to y1, under an li strip. Returns the span
    of the licons."""
    count = max(1, int((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-6))
    start = snap((y0 + y1) / 2 - (count * 0.34 - 0.17) / 2)
    for k in range(count):
        square(cell, LICON, x, start + 0.085 + 0.34 * k, 0.17)
    top = start + count * 0.34 - 0.17
    rect(cell, LI, x - 0.085, start - 0.08, x + 0.085, top + 0.08)
    return start, top


def mcons(cell, x, y0, y1):
    """Mcons along an li strip, covered by a met1 strip 0.26 wide."""
    count = max(1, int((y1 - y0 + 0.19) / 0.36 + 1e-6))
    start = snap((y0 + y1) / 2 - (count * 0.36 - 0.19) / 2)
    for k in range(count):
        square(cell, MCON, x, start + 0.085 + 0.36 * k, 0.17)
    rect(cell, MET1, x - 0.13, start - 0.06, x + 0.13, start + count * 0.36 - 0.19 + 0.06)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.14, y - 0.16, x + 0.14, y + 0.16)


def via2(cell, x, y):
    """Via2 with its met2 pad, landing on met3 drawn elsewhere."""
    square(cell, VIA2, x, y, 0.2)
    rect(cell, MET2, x - 0.14, y - 0.19, x + 0.14, y + 0.19)


# Gain cell

def draw_cell():
    cell = layout.create_cell("gc_cell")

    # write device, WBL | WWL | sn
    rect(cell, DIFF, 0.455, 1.3, 1.535, 2.8)
    rect(cell, POLY, 0.745, 0.735, 1.245, 2.93)
    wbl_span = licons(cell, WBL_X, 1.3, 2.8)
    licons(cell, 1.39, 1.3, 2.8)

    # read device, RWL | sn | RBL, beyond the storage-node via stack
    rect(cell, DIFF, 5.455, 2.0, 6.385, 2.6)
    rect(cell, POLY, 5.745, 1.44, 6.095, 2.73)
    rwl_span = licons(cell, 5.6, 2.0, 2.6)
    rbl_span = licons(cell, RBL_X, 2.0, 2.6)
    rect(cell, NSDM, 0.33, 1.175, 1.66, 2.925)
    rect(cell, NSDM, 5.33, 1.875, 6.51, 2.725)

    # write word line on met1
    square(cell, LICON, 0.995, 0.9, 0.17)
    rect(cell, NPC, 0.795, 0.7, 1.195, 1.1)
    square(cell, LI, 0.995, 0.9, 0.33)
    square(cell, MCON, 0.995, 0.9, 0.17)
    rect(cell, MET1, 0, 0.75, CELL_WIDTH, 1.05)

    # storage node on li, from the write source to the read gate and the via stack
    square(cell, LICON, 5.92, 1.605, 0.17)
    square(cell, NPC, 5.92, 1.605, 0.37)
    rect(cell, LI, 1.305, 1.52, 6.085, 1.69)
    square(cell, LI, 5.92, 1.605, 0.33)
    square(cell, MCON, 5.2, 1.605, 0.17)
    rect(cell, MET1, 5.04, 1.445, 5.36, 1.765)
    square(cell, VIA1, 5.2, 1.605, 0.15)
    rect(cell, MET2, 5.01, 1.445, 5.39, 2.14)
    square(cell, VIA2, 5.2, 1.95, 0.2)
    rect(cell, MET3, 5.0, 1.7, 5.4, 2.7)
    square(cell, VIA3, 5.2, 2.45, 0.2)

    # storage capacitor, top plate strapped on met4 to the island
    rect(cell, CAPM, 0.34, 0.6, 3.54, 3.8)
    rect(cell, MET3, 0.2, 0, 3.68, CELL_PITCH)
    for x in (2.6, 3.0):
        square(cell, VIA3, x, 2.45, 0.2)
    rect(cell, MET4, 2.435, 2.285, 5.465, 2.615)

    # read word line on met1
    mcons(cell, 5.6, *rwl_span)
    rect(cell, MET1, 5.47, 2.0, 5.73, 3.7)
    rect(cell, MET1, 0, 3.4, CELL_WIDTH, 3.7)

    # bitline contacts and met2 bitlines
    # The read bitline runs at the edge of the cell, clear of the capacitor plate and the
    # storage-node wiring, to keep its capacitance down, because the read timing was sized
    # for a 13 fF wire.
    mcons(cell, WBL_X, *wbl_span)
    via1(cell, WBL_X, 2.05)
    mcons(cell, RBL_X, *rbl_span)
    via1(cell, RBL_X, 2.3)
    rect(cell, MET2, WBL_X - 0.1, 0, WBL_X + 0.1, CELL_PITCH)
    rect(cell, MET2, RBL_X - 0.1, 0, RBL_X + 0.1, CELL_PITCH)

    # substrate tap to the capacitor plate
    rect(cell, TAP, 1.6, 3.95, 2.2, 4.25)
    rect(cell, PSDM, 1.475, 3.825, 2.325, 4.375)
    square(cell, LICON, 1.9, 4.1, 0.17)
    square(cell, LI, 1.9, 4.1, 0.33)
    square(cell, MCON, 1.9, 4.1, 0.17)
    via1(cell, 1.9, 4.1)
    via2(cell, 1.9, 4.1)
    return cell



# Periphery strips
#
# A strip is one diffusion with its gate fingers. Fingers of the first gate net join a poly
# bar on the channel side, contacted beyond the left end; fingers of a second net join a bar
# on the rail side, contacted beyond the right end. A "dummy" finger is tied to the outer
# diffusion on both sides. Every row is drawn in a local frame with its rail at y = 0 and
# its channel above.

BOTTOM = 1.4


def strip(diffs, gates, w, l, first=None):
    return {"diffs": diffs.split(), "gates": gates.split(), "w": w, "l": l, "first": first}


class Row:
    def __init__(self, kind, strips):
        self.kind, self.strips = kind, strips
        self.rail = "VSS" if kind == "n" else "VINT"
        self.top = BOTTOM + max(one["w"] for one in strips) if strips else BOTTOM
        self.place()

    def columns(self, x0, one):
        """Points that need a stub pitch to their neighbours: (x, level), with levels
        "mid" for diffusion contacts and "top" or "bottom" for gate pads."""
        length, gates = one["l"], one["gates"]
        sd = snap(max(0.29, PITCH - length))
        offset = snap(PITCH - sd / 2)
        real = [net for net in gates if net != "dummy"]
        first = one["first"] or real[0]
        second = next((net for net in real if net != first), None)
        x1 = x0 + sd + len(gates) * (length + sd)
        points = [(snap(x0 + sd / 2 + k * (length + sd)), "mid") for k in range(len(one["diffs"]))]
        points.append((x0 - offset, "top"))
        if second:
            points.append((x1 + offset, "bottom"))
        for k, net in enumerate(gates):
            if net == "dummy":
                centre = x0 + sd + k * (length + sd) + length / 2
                points.append((centre, "top" if k == len(gates) - 1 else "bottom"))
        return points, x1, sd, offset, first, second

    def place(self):
        """Pack the strips left to right, each as close as its stubs and pads allow."""
        self.placed, previous = [], []
        for one in self.strips:
            points, *_ = self.columns(0.0, one)
            x0 = ROW_LEFT - min(x for x, _ in points)
            for xp, level_p in previous:
                for x, level in points:
                    gap = PAD_PITCH if level == level_p and level != "mid" else PITCH
                    x0 = max(x0, xp + gap - x)
            x0 = snap(x0)
            points, x1, sd, offset, first, second = self.columns(x0, one)
            if max(x for x, _ in points) > ROW_RIGHT + 1e-6:
                raise ValueError(f"row {self.kind} does not fit the pitch: {[s['diffs'] for s in self.strips]}")
            self.placed.append((one, x0, x1, sd, offset, first, second))
            previous = points

        # terminals that reach the channel
        self.terminals = []
        for one, x0, x1, sd, offset, first, second in self.placed:
            for k, net in enumerate(one["diffs"]):
                if net != self.rail:
                    self.terminals.append((net, snap(x0 + sd / 2 + k * (one["l"] + sd)), BOTTOM + one["w"] / 2))
            self.terminals.append((first, x0 - offset, self.top + 0.505))
            if second:
                self.terminals.append((second, x1 + offset, BOTTOM - 0.505))

    def draw(self, cell, origin):
        self.cell, self.origin = cell, origin
        for one, x0, x1, sd, offset, first, second in self.placed:
            width, length = one["w"], one["l"]
            diffs, gates = one["diffs"], one["gates"]
            bottom, top_edge = BOTTOM, BOTTOM + width

            # diffusion
            self.rect(DIFF, x0, bottom, x1, top_edge)

            # The upper bars and pads of every strip sit above the widest strip of the row,
            # clear of its diffusion.
            top_edge = self.top

            # source and drain contacts
            for k, net in enumerate(diffs):
                xc = snap(x0 + sd / 2 + k * (length + sd))
                self.contact_column(xc, bottom, bottom + width)
                if net == self.rail:
                    self.rect(MET1, xc - 0.13, 0.24, xc + 0.13, bottom + width / 2)

            # gate fingers
            fingers = [snap(x0 + sd + k * (length + sd)) for k in range(len(gates))]
            for k, (left, net) in enumerate(zip(fingers, gates)):
                centre = left + length / 2
                if net == "dummy":
                    upper = k == len(gates) - 1
                    pad = top_edge + 0.505 if upper else bottom - 0.505
                    self.rect(POLY, left, bottom - 0.13 if upper else pad - 0.165, left + length,
                              pad + 0.165 if upper else bottom + width + 0.13)
                    self.tie(centre, pad, snap(left + length + sd / 2) if upper else snap(left - sd / 2))
                elif net == first:
                    self.rect(POLY, left, bottom - 0.13, left + length, top_edge + 0.67)
                else:
                    self.rect(POLY, left, bottom - 0.67, left + length, bottom + width + 0.13)

            # gate bars and their contacts
            last = max(f for f, net in zip(fingers, gates) if net == first) + length
            self.rect(POLY, x0 - offset, top_edge + 0.34, last, top_edge + 0.67)
            self.gate_contact(x0 - offset, top_edge + 0.505)
            if second:
                start = min(f for f, net in zip(fingers, gates) if net == second)
                self.rect(POLY, start, bottom - 0.67, x1 + offset, bottom - 0.34)
                self.gate_contact(x1 + offset, bottom - 0.505)
        # one implant over the whole row, so that no notch between strips is too narrow
        if self.placed:
            implant = NSDM if self.kind == "n" else PSDM
            left = min(x0 for _, x0, *_ in self.placed) - 0.125
            right = max(x1 for _, _, x1, *_ in self.placed) + 0.125
            self.rect(implant, left, BOTTOM - 0.125, right, self.top + 0.125)
        self.draw_rail()

    def rect(self, layer, x1, y1, x2, y2):
        rect(self.cell, layer, x1, self.origin + y1, x2, self.origin + y2)

    def contact_column(self, xc, y0, y1):
        count = max(1, int((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-6))
        start = snap((y0 + y1) / 2 - (count * 0.34 - 0.17) / 2)
        for k in range(count):
            self.rect(LICON, xc - 0.085, start + 0.34 * k, xc + 0.085, start + 0.34 * k + 0.17)
        end = start + count * 0.34 - 0.17
        self.rect(LI, xc - 0.085, start - 0.08, xc + 0.085, end + 0.08)
        count = max(1, int((end - start + 0.19) / 0.36 + 1e-6))
        first = snap((start + end) / 2 - (count * 0.36 - 0.19) / 2)
        for k in range(count):
            self.rect(MCON, xc - 0.085, first + 0.36 * k, xc + 0.085, first + 0.36 * k + 0.17)
        self.rect(MET1, xc - 0.13, first - 0.075, xc + 0.13, first + count * 0.36 - 0.19 + 0.075)

    def pad(self, x, y):
        self.rect(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def gate_contact(self, x, y):
        self.pad(x, y)
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def tie(self, x, y, diff_x):
        self.pad(x, y)
        self.rect(LI, min(x - 0.165, diff_x - 0.085), y - 0.165, max(x + 0.165, diff_x + 0.085), y + 0.165)
        self.rect(LI, diff_x - 0.085, min(y, BOTTOM + 0.1), diff_x + 0.085, max(y, BOTTOM + 0.1))

    def draw_rail(self):
        # The rail, its tap and implant run edge to edge, so neighbouring columns merge them.
        # The tap stops short of the edges to stay enclosed by the well of a single column.
        self.rect(MET1, 0, 0, CELL_WIDTH, 0.48)
        self.rect(TAP, 0.2, 0.1, CELL_WIDTH - 0.2, 0.38)
        self.rect(PSDM if self.kind == "n" else NSDM, 0, -0.025, CELL_WIDTH, 0.505)
        count = int((CELL_WIDTH - 0.8) / 0.34)
        for k in range(count):
            xc = 0.5 + 0.34 * k
            self.rect(LICON, xc - 0.085, 0.155, xc + 0.085, 0.325)
            if k % 2 == 0 and abs(xc - VSS_SPINE_X) > 0.3 and abs(xc - VINT_SPINE_X) > 0.3:
                self.rect(MCON, xc - 0.085, 0.155, xc + 0.085, 0.325)
        self.rect(LI, 0.3, 0.1, CELL_WIDTH - 0.3, 0.38)
        if self.kind == "p":
            self.rect(NWELL, 0, -0.3, CELL_WIDTH, self.top + 1.0)
        label(self.cell, MET1, 0.1, self.origin + 0.24, self.rail)

        # rail to its spine
        x = VSS_SPINE_X if self.kind == "n" else VINT_SPINE_X
        stack(self.cell, x, self.origin + 0.24, MET1, MET4)


# Contacts between layers

def stack(cell, x, y, low, high):
    """Vias from one metal to a higher one at a point, with their landing pads."""
    order = [MET1, MET2, MET3, MET4]
    pads = {MET1: (0.13, 0.16), MET2: (0.14, 0.19), MET3: (0.19, 0.32), MET4: (0.165, 0.165)}
    vias = {MET1: (VIA1, 0.15), MET2: (VIA2, 0.2), MET3: (VIA3, 0.2)}
    levels = order[order.index(low):order.index(high) + 1]
    for layer in levels:
        half_x, half_y = pads[layer]
        rect(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)
    for layer in levels[:-1]:
        via, size = vias[layer]
        square(cell, via, x, y, size)


def vertical(cell, layer, x, y0, y1, half):
    """A vertical wire that also covers the vias at both ends."""
    rect(cell, layer, x - half, min(y0, y1) - 0.165, x + half, max(y0, y1) + 0.165)


# Device rows and their channels

class Stack:
    """Rows one above the other, each with a channel of met3 tracks above it. A net with
    terminals in several channels gets a track in each, joined by met4 risers."""

    def __init__(self, cell, rows, ports, extra=None, high=None, lanes=None):
        self.cell, self.rows, self.ports = cell, rows, ports
        self.lanes = lanes
        self.extra = extra or {}
        self.high = high or {}

        # channels in which each net has a terminal
        self.uses = {}
        for index, row in enumerate(rows):
            for net, x, _ in row.terminals:
                self.uses.setdefault(net, set()).add(index)
        for (net, index), points in self.extra.items():
            self.uses.setdefault(net, set()).add(index)
        counts = {}
        for index, row in enumerate(rows):
            for net, _, _ in row.terminals:
                counts[(net, index)] = counts.get((net, index), 0) + 1
        self.local = {net for net, channels in self.uses.items()
                      if len(channels) == 1 and counts.get((net, min(channels)), 0) < 2
                      and net not in ports and (net, min(channels)) not in self.extra}

    def plan_risers(self, more):
        """A met4 x for every hop of a net between the channels it uses, apart from every
        other hop whose channel range overlaps. more lists extra hops as (net, low, high)."""
        hops = []
        for net, channels in self.uses.items():
            ordered = sorted(channels)
            hops += [(net, a, b) for a, b in zip(ordered, ordered[1:])]
        hops += more
        hops.sort(key=lambda hop: (hop[2] - hop[1], hop[1]), reverse=True)
        limits = dict(self.lanes or {})
        lanes = [snap(RISER_LEFT + RISER_PITCH * k) for k in range(int((RISER_RIGHT - RISER_LEFT) / RISER_PITCH) + 1)]
        self.risers = []
        for net, a, b in hops:
            low, high = limits.get(net, (RISER_LEFT, RISER_RIGHT))
            for x in [lane for lane in lanes if low - 1e-6 <= lane <= high + 1e-6]:
                clash = any(abs(x - xo) < RISER_PITCH - 1e-6 and no != net
                            and (a < bo and ao < b or frozenset(((net, a, b), (no, ao, bo))) in self.apart)
                            for no, ao, bo, xo in self.risers)
                if not clash:
                    self.risers.append((net, a, b, x))
                    break
            else:
                raise ValueError(f"no lane for {net} between channels {a} and {b}")

    def place(self, y0, more=(), ends=None):
        """Plan the risers, lay out rows and tracks, and plan again with every pair of risers
        that turned out to overlap kept apart."""
        self.apart = set()
        for attempt in range(40):
            self.layout_once(y0, more, ends)
            overlaps = self.overlaps()
            if not overlaps:
                return
            self.apart |= overlaps
        raise ValueError("risers still overlap after 40 plans")

    def span_y(self, net, a, b):
        ends = [self.track_y[(net, index)] if 0 <= index < len(self.rows) else self.ends.get(net) for index in (a, b)]
        ends = [self.top if y is None else y for y in ends]
        return min(ends), max(ends)

    def overlaps(self):
        found = set()
        for k, (net, a, b, x) in enumerate(self.risers):
            y0, y1 = self.span_y(net, a, b)
            for other, c, d, xo in self.risers[k + 1:]:
                if other == net or abs(x - xo) >= RISER_PITCH - 1e-6:
                    continue
                z0, z1 = self.span_y(other, c, d)
                if y0 < z1 + 0.5 and z0 < y1 + 0.5:
                    found.add(frozenset(((net, a, b), (other, c, d))))
        return found

    def layout_once(self, y0, more=(), ends=None):
        self.ends = dict(ends or {})
        self.plan_risers(list(more))
        reach = {}
        for index, row in enumerate(self.rows):
            for net, x, _ in row.terminals:
                reach.setdefault((net, index), []).append(x)
        for key, points in self.extra.items():
            reach.setdefault(key, []).extend(points)
        for net, a, b, x in self.risers:
            for index in (a, b):
                if index < len(self.rows):
                    reach.setdefault((net, index), []).append(x)
        self.reach = reach

        # rows and tracks from the bottom up
        self.origins, self.track_y, self.span = [], {}, {}
        y = y0
        for index, row in enumerate(self.rows):
            self.origins.append(y)
            nets = sorted({net for (net, channel) in reach if channel == index and net not in self.local})
            span = {}
            for net in nets:
                xs = reach[(net, index)]
                span[net] = (0.0, CELL_WIDTH) if net in self.ports else (min(xs) - 0.3, max(xs) + 0.3)
            top = [net for net in self.high.get(index, []) if net in span]
            tracks = []
            for net in sorted(set(span) - set(top), key=lambda net: span[net]):
                for track in tracks:
                    if span[track[-1]][1] + 0.3 <= span[net][0]:
                        track.append(net)
                        break
                else:
                    tracks.append([net])
            tracks += [[net] for net in top]
            first = snap(y + row.top + 1.4)
            for k, track in enumerate(tracks):
                for net in track:
                    self.track_y[(net, index)] = snap(first + TRACK_PITCH * k)
                    self.span[(net, index)] = span[net]
            last = first + TRACK_PITCH * (len(tracks) - 1) if tracks else y + row.top + 0.7
            y = snap(last + TRACK_WIDTH / 2 + 0.7)
        self.top = y

    def draw(self):
        cell = self.cell
        for index, row in enumerate(self.rows):
            row.draw(cell, self.origins[index])

            # stubs from the row up to its tracks, or straight joins for local nets
            local = {}
            for net, x, y in row.terminals:
                y = self.origins[index] + y
                if net in self.local:
                    local.setdefault(net, []).append((x, y))
                    continue
                via1(cell, x, y)
                track = self.track_y[(net, index)]
                rect(cell, MET2, x - 0.14, y, x + 0.14, track)
                via2(cell, x, track)
            for net, points in local.items():
                if len(points) > 1:
                    raise ValueError(f"local net {net} has {len(points)} terminals")

        # tracks, labelled where they are ports
        for (net, index), y in self.track_y.items():
            x0, x1 = self.span[(net, index)]
            rect(cell, MET3, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
            if net in self.ports:
                label(cell, MET3, x0 + 0.2, y, net)

        # risers between channels
        for net, a, b, x in self.risers:
            ends = []
            for index in (a, b):
                if 0 <= index < len(self.rows):
                    ends.append(self.track_y[(net, index)])
                    square(cell, VIA3, x, ends[-1], 0.2)
                else:
                    ends.append(self.ends[net])
            vertical(cell, MET4, x, ends[0], ends[1], 0.165)

    def riser_x(self, net, a, b):
        return next(x for n, lo, hi, x in self.risers if (n, lo, hi) == (net, a, b))



# Sense amplifier rows, from the bottom edge up
# The input pair is four fingers a side in two strips, A B and B A in two rows, so the pair
# is common-centroid. Each strip ends in a dummy tied to the drain beside it, one on each
# drain, so both drains carry the same. The bitline's gates are contacted on the right,
# nearest the bitline, to keep its wire short.

SENSE_ROWS = [
    ("n", [strip("qn r1 VSS", "qt outr", 2, 0.15), strip("qt s1 VSS", "qn outf", 2, 0.15),
           strip("Q VSS", "qn", 1.5, 0.15)]),
    ("p", [strip("qt VINT qt", "outf qn", 1.68, 0.15), strip("qn VINT qn", "outr qt", 1.68, 0.15),
           strip("Q VINT", "qn", 3, 0.15)]),
    ("n", [strip("DONE dmid VSS", "outr outf", 0.84, 0.15)]),
    ("p", [strip("outr VINT outf VINT outr", "outf outr outr outf", 2, 0.5)]),
    ("p", [strip("outr VINT outf", "SAE SAE", 0.42, 0.15)]),
    ("n", [strip("xr outr xr", "outf outf", 2, 0.5), strip("xf outf xf", "outr outr", 2, 0.5)]),
    ("n", [strip("VSS tail VSS", "SAE SAE", 2, 0.5)]),
    ("n", [strip("xr xr tail xf xf", "dummy rbl refl dummy", 2, 0.5, first="refl")]),
    ("n", [strip("xf xf tail xr xr", "dummy refl rbl dummy", 2, 0.5, first="refl")]),
    ("p", [strip("VREF_SA refl", "SAE", 0.84, 0.15), strip("VINT rbl", "PCB", 0.5, 0.15),
           strip("rbl rbl", "SAE", 0.84, 0.15)]),
    ("n", [strip("VSS VSS VSS VSS", "refl refl refl", 1.05, 1)]),
]
SENSE_PORTS = ["VREF_SA", "PCB", "SAE", "DONE", "VSS"]

# Both inputs see the same kind of neighbour in the input channels, and the tail, which
# falls by about a volt when the latch fires, is kept away from both.
INPUT_TRACKS = ["tail", "xr", "rbl", "refl", "xf"]

# Write driver rows, from the array up
WRITE_ROWS = [
    ("n", [strip("wbl nmid VSS", "db WEN", 1, 0.15), strip("wbl VPARK", "wenb", 0.84, 0.15)]),
    ("p", [strip("wenb VINT", "WEN", 0.84, 0.15), strip("VINT db VINT", "D WEN", 0.84, 0.15),
           strip("VINT pmid wbl", "wenb db", 2, 0.15)]),
    ("n", [strip("wenb VSS", "WEN", 0.42, 0.15), strip("db dmid VSS", "D WEN", 0.84, 0.15)]),
]
WRITE_PORTS = ["VPARK", "WEN"]


# Column

def draw_column():
    top = layout.create_cell("gc_column")
    gain_cell = draw_cell()

    # sense amplifier and precharge from the bottom edge up to the array
    # The read bitline comes down from the array into the top channel, and the array's VSS
    # plate meets the VSS track above it.
    rows = [Row(kind, strips) for kind, strips in SENSE_ROWS]
    last = len(rows) - 1
    sense = Stack(top, rows, SENSE_PORTS, extra={("rbl", last): [RBL_X], ("VSS", last): [VSS_SPINE_X]},
                  high={7: INPUT_TRACKS, 8: INPUT_TRACKS, 9: ["PCB", "VREF_SA", "refl", "SAE", "rbl"],
                        last: ["refl", "rbl", "VSS"]})
    sense.place(0.0, more=[("Q", -1, 0)], ends={"Q": 0.0})

    # The VSS track joins the wide plate, which needs 0.4 um to other met3.
    sense.track_y[("VSS", last)] += 0.1
    sense.draw()
    vss_y = sense.track_y[("VSS", last)]
    square(top, VIA3, VSS_SPINE_X, vss_y, 0.2)
    square(top, MET4, VSS_SPINE_X, vss_y, 0.33)
    vertical(top, MET4, VSS_SPINE_X, 0.24, vss_y, 0.15)
    label(top, MET4, sense.riser_x("Q", -1, 0), 0.1, "Q")
    base = snap(vss_y + 1.0)

    # array
    for row in range(ROWS):
        top.insert(db.CellInstArray(gain_cell.cell_index(), db.Trans(0, nm(base + CELL_PITCH * row))))
        label(top, MET1, 0.1, base + CELL_PITCH * row + 0.9, f"WWL{row}")
        label(top, MET1, 0.1, base + CELL_PITCH * row + 3.55, f"RWL{row}")
    height = base + CELL_PITCH * ROWS
    rect(top, MET3, 0.2, vss_y - TRACK_WIDTH / 2, 3.68, base)
    rbl_y = sense.track_y[("rbl", last)]
    rect(top, MET2, RBL_X - 0.1, rbl_y, RBL_X + 0.1, base)
    via2(top, RBL_X, rbl_y)

    # write driver above the array
    # The write bitline leaves the array on met2, steps onto met3 clear of the VSS plate and
    # climbs on met4 to its track. The plate reaches the first rail on met3 beside it.
    rows = [Row(kind, strips) for kind, strips in WRITE_ROWS]
    start = snap(height + 2.4)
    jog = snap(height + 1.5)
    write = Stack(top, rows, WRITE_PORTS, lanes={"wbl": (RISER_LEFT, RISER_LEFT)})
    write.place(start, more=[("wbl", -1, 0), ("D", 2, 3)], ends={"wbl": jog, "D": None})
    write.ends["D"] = write.top
    write.draw()
    wbl_x = write.riser_x("wbl", -1, 0)
    rect(top, MET2, WBL_X - 0.1, height, WBL_X + 0.1, jog)
    via2(top, WBL_X, jog)
    rect(top, MET3, WBL_X - 0.2, jog - 0.2, wbl_x + 0.2, jog + 0.2)
    square(top, VIA3, wbl_x, jog, 0.2)
    rect(top, MET3, 2.6, height, 3.68, start + 0.6)
    for x in (2.9, 3.4):
        stack(top, x, start + 0.24, MET1, MET3)
    label(top, MET4, write.riser_x("D", 2, 3), write.top - 0.1, "D")

    # supply spines
    vertical(top, MET4, VINT_SPINE_X, 0.0, write.origins[1] + 0.4, 0.15)
    vertical(top, MET4, VSS_SPINE_X, start + 0.1, write.origins[2] + 0.4, 0.15)

    # outline
    box = db.DBox(0, 0, CELL_WIDTH, write.top)
    rect(top, BOUNDARY, box.left, box.bottom, box.right, box.top)
    return top


def main():
    parser = argparse.ArgumentParser(description="Draw the memory column")
    parser.add_argument("--out", default="build/layout/gc_column.gds")
    args = parser.parse_args()
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    cell = draw_column()
    layout.write(str(path))
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
