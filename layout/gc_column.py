# Memory column layout

import argparse
import pathlib

import klayout.db as db

# Kit layers (GDS layer, datatype)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
BOUNDARY = (235, 4)

# Array geometry
CELL_PITCH = 4.4
CELL_WIDTH = 6.6
ROWS = 16
WBL_X, RBL_X = 0.6, 6.24

# Periphery geometry
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.4
ROW_START = 8.4
GAP = {"n": 1.2, "p": 1.5}
STUB_PITCH = {"n": 0.45, "p": 0.7}
RAIL_X = ROW_START - 0.8
RISER_X = 6.9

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
# diffusion on both sides. Rows are drawn in a local frame with the rail at y = 0 and the
# channel towards +y; the PMOS row is mirrored.

BOTTOM = 1.4


class Row:
    def __init__(self, cell, kind, strips, routed):
        self.cell, self.kind, self.strips, self.routed = cell, kind, strips, routed
        self.sign = 1 if kind == "n" else -1
        self.rail = "VSS" if kind == "n" else "VINT"
        self.origin = 0.0

    def y(self, local):
        return self.origin + self.sign * local

    def rect(self, layer, x1, y1, x2, y2):
        rect(self.cell, layer, x1, self.y(y1), x2, self.y(y2))

    def place(self, x_start, anchors=None):
        """Work out where every strip and terminal goes, before anything is drawn."""
        pitch = STUB_PITCH[self.kind]
        x = x_start
        self.anchors, self.terminals, self.placed = {}, [], []
        for strip in self.strips:
            if strip["align"]:
                x = max(x, anchors[strip["align"]])
            if strip["name"]:
                self.anchors[strip["name"]] = x
            width, length, gates = strip["w"], strip["l"], strip["gates"]
            sd = snap(max(0.29, pitch - length))
            offset = snap(pitch - sd / 2)
            real = [net for net in gates if net != "dummy"]
            first = strip["first"] or real[0]
            second = next((net for net in real if net != first), None)
            x0 = x + offset
            x1 = x0 + sd + len(gates) * (length + sd)
            self.placed.append((strip, x0, x1, sd, offset, first, second))
            for k, net in enumerate(strip["diffs"]):
                if net != self.rail and net in self.routed:
                    self.terminals.append((net, snap(x0 + sd / 2 + k * (length + sd)), BOTTOM + width / 2))
            self.terminals.append((first, x0 - offset, BOTTOM + width + 0.505))
            if second:
                self.terminals.append((second, x1 + offset, BOTTOM - 0.505))
            x = x1 + offset + GAP[self.kind] + pitch
        self.start, self.end = x_start - 1.2, x
        self.top = BOTTOM + max(strip["w"] for strip in self.strips)

    def draw(self, origin):
        self.origin = origin
        for strip, x0, x1, sd, offset, first, second in self.placed:
            width, length = strip["w"], strip["l"]
            diffs, gates = strip["diffs"], strip["gates"]
            bottom, top_edge = BOTTOM, BOTTOM + width

            # diffusion and implant
            self.rect(DIFF, x0, bottom, x1, top_edge)
            implant = NSDM if self.kind == "n" else PSDM
            self.rect(implant, x0 - 0.125, bottom - 0.125, x1 + 0.125, top_edge + 0.125)

            # source and drain contacts
            for k, net in enumerate(diffs):
                xc = snap(x0 + sd / 2 + k * (length + sd))
                self.contact_column(xc, bottom, top_edge)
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
                              pad + 0.165 if upper else top_edge + 0.13)
                    self.tie(centre, pad, snap(left + length + sd / 2) if upper else snap(left - sd / 2))
                elif net == first:
                    self.rect(POLY, left, bottom - 0.13, left + length, top_edge + 0.67)
                else:
                    self.rect(POLY, left, bottom - 0.67, left + length, top_edge + 0.13)

            # gate bars and their contacts
            last = max(f for f, net in zip(fingers, gates) if net == first) + length
            self.rect(POLY, x0 - offset, top_edge + 0.34, last, top_edge + 0.67)
            self.gate_contact(x0 - offset, top_edge + 0.505)
            if second:
                start = min(f for f, net in zip(fingers, gates) if net == second)
                self.rect(POLY, start, bottom - 0.67, x1 + offset, bottom - 0.34)
                self.gate_contact(x1 + offset, bottom - 0.505)
        self.draw_rail(self.start, self.end)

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

    def draw_rail(self, x0, x1):
        self.rect(MET1, x0, 0, x1, 0.48)
        self.rect(TAP, x0 + 0.1, 0.1, x1 - 0.1, 0.38)
        self.rect(PSDM if self.kind == "n" else NSDM, x0 - 0.025, -0.025, x1 + 0.025, 0.505)
        count = int((x1 - x0 - 0.7) / 0.34)
        for k in range(count):
            xc = x0 + 0.4 + 0.34 * k
            self.rect(LICON, xc - 0.085, 0.155, xc + 0.085, 0.325)
            if k % 2 == 0 and k + 1 < count:
                self.rect(MCON, xc - 0.085, 0.155, xc + 0.085, 0.325)
        self.rect(LI, x0 + 0.1, 0.1, x1 - 0.1, 0.38)
        if self.kind == "p":
            self.rect(NWELL, x0 - 0.3, -0.3, x1 + 0.3, self.top + 1.0)


def strip(diffs, gates, w, l, name=None, align=None, first=None):
    return {"diffs": diffs.split(), "gates": gates.split(), "w": w, "l": l, "name": name, "align": align,
            "first": first}


# Precharge and write driver

PRECHARGE_P = [strip("VINT rbl", "PCB", 0.5, 0.15)]

WRITE_N = [
    strip("wenb VSS", "WEN", 0.42, 0.15),
    strip("db dmid VSS", "D WEN", 0.84, 0.15),
    strip("wbl nmid VSS", "db WEN", 1, 0.15),
    strip("wbl VPARK", "wenb", 0.84, 0.15),
]
WRITE_P = [
    strip("wenb VINT", "WEN", 0.84, 0.15),
    strip("VINT db VINT", "D WEN", 0.84, 0.15),
    strip("VINT pmid wbl", "wenb db", 2, 0.15),
]

# Sense amplifier
# The input pair is split into four fingers a side and drawn as two strips side by side,
# AABB and BBAA, so that the eight fingers are common-centroid. The end fingers are
# dummies tied to the shared source.

SENSE_N = [
    strip("tail tail xr tail xf tail tail", "dummy rbl rbl refl refl dummy", 1, 0.5),
    strip("tail tail xf tail xr tail tail", "dummy refl refl rbl rbl dummy", 1, 0.5, first="rbl"),
    strip("tail VSS", "SAE", 2, 0.15),
    strip("outr xr", "outf", 2, 0.5, name="cross"),
    strip("outf xf", "outr", 2, 0.5),
    strip("DONE dmid VSS", "outr outf", 0.84, 0.15),
    strip("qt s1 VSS", "qn outf", 0.84, 0.15, name="output"),
    strip("qn r1 VSS", "qt outr", 0.84, 0.15),
    strip("Q VSS", "qn", 1, 0.15),
]
SENSE_P = [
    strip("VREF_SA refl", "SAE", 0.42, 0.3),
    strip("outr VINT outf", "outf outr", 1, 0.5, align="cross"),
    strip("outr VINT outf", "SAE SAE", 0.42, 0.15),
    strip("qt VINT qt", "outf qn", 0.84, 0.15, align="output"),
    strip("qn VINT qn", "outr qt", 0.84, 0.15),
    strip("Q VINT", "qn", 2, 0.15),
]

REFERENCE_CAP = ("refl", "VINT", 3.2, 3.2)

SENSE_PORTS = ["VINT", "VSS", "VREF_SA", "PCB", "SAE", "Q", "DONE"]
WRITE_PORTS = ["VPARK", "WEN", "D"]


# Reference capacitor

def draw_mim(cell, x, y, width, length):
    """MIM capacitor with its met3 plate. Returns the top plate and plate contact points."""
    rect(cell, CAPM, x, y, x + width, y + length)
    rect(cell, MET3, x - 0.14, y - 0.14, x + width + 0.86, y + length + 0.14)
    top = (x + width / 2, y + length / 2)
    square(cell, VIA3, *top, 0.2)
    plate = (x + width + 0.45, y + length - 0.4)
    square(cell, VIA3, *plate, 0.2)
    return top, plate


# Column

def stub_n(cell, x, y, track_y):
    via1(cell, x, y)
    rect(cell, MET2, x - 0.14, min(y, track_y), x + 0.14, max(y, track_y))
    via2(cell, x, track_y)


def stack_p(cell, x, y):
    """Via stack from met1 to met4 at a PMOS or resistor terminal."""
    square(cell, VIA1, x, y, 0.15)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.14, y - 0.19, x + 0.14, y + 0.19)
    square(cell, VIA2, x, y, 0.2)
    rect(cell, MET3, x - 0.19, y - 0.32, x + 0.19, y + 0.32)
    square(cell, VIA3, x, y, 0.2)


def stub_p(cell, x, y, track_y):
    rect(cell, MET4, x - 0.165, min(y, track_y) - 0.165, x + 0.165, max(y, track_y) + 0.165)
    square(cell, VIA3, x, track_y, 0.2)


class Block:
    """An NMOS row, a channel of met3 tracks above it and a PMOS row above the channel."""

    def __init__(self, cell, strips_n, strips_p, ports, extra):
        self.cell, self.ports = cell, ports
        uses = [net for one in strips_n + strips_p for net in one["diffs"] + one["gates"]]
        routed = ({net for net in uses if uses.count(net) > 1} | set(ports) | set(extra)) - {"dummy"}
        self.row_n = Row(cell, "n", strips_n, routed)
        self.row_p = Row(cell, "p", strips_p, routed)
        self.row_n.place(ROW_START)
        self.row_p.place(ROW_START, self.row_n.anchors)

        # every point at which a net meets its track
        self.reach = {net: [] for net in routed}
        for net, x, _ in self.row_n.terminals + self.row_p.terminals:
            self.reach[net].append(x)
        self.reach["VSS"].append(RAIL_X)
        self.reach["VINT"].append(RAIL_X)
        for net, points in extra.items():
            self.reach[net] += points

    def assign(self, origin, low, high):
        """Give each net a track: those of low at the bottom of the channel and those of high at
        its top, one a track, and the rest packed left to right, several to a track where their
        spans do not overlap."""
        span = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in self.reach.items()}
        tracks = []
        for net in sorted(set(span) - set(low) - set(high), key=lambda net: span[net]):
            for track in tracks:
                if span[track[-1]][1] + 0.3 <= span[net][0]:
                    track.append(net)
                    break
            else:
                tracks.append([net])
        order = [[net] for net in low] + tracks + [[net] for net in high]
        first = snap(origin + self.row_n.top + 1.4)
        self.span = span
        self.track_y = {net: snap(first + TRACK_PITCH * k) for k, track in enumerate(order) for net in track}

        # The VSS track joins the wide plate strip, which needs 0.4 um to other met3.
        self.track_y["VSS"] += -0.1 if low[:1] == ["VSS"] else 0.1

        self.origin = origin
        high_edge = max(self.track_y.values()) + TRACK_WIDTH / 2
        self.p_origin = snap(high_edge + 0.3 + self.row_p.top + 1.025)

    def draw(self):
        cell = self.cell
        self.row_n.draw(self.origin)
        self.row_p.draw(self.p_origin)

        # stubs from the device rows
        for net, x, y in self.row_n.terminals:
            stub_n(cell, x, self.row_n.y(y), self.track_y[net])
        for net, x, y in self.row_p.terminals:
            self.up(net, x, self.row_p.y(y))

        # rails to their tracks
        stub_n(cell, RAIL_X, self.origin + 0.24, self.track_y["VSS"])
        self.up("VINT", RAIL_X, self.p_origin - 0.24)

        # tracks, labelled where they are ports
        for net, y in self.track_y.items():
            x0, x1 = self.span[net]
            rect(cell, MET3, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
            if net in self.ports:
                label(cell, MET3, x0 + 0.2, y, net)

    def up(self, net, x, y):
        """Reach a track on met4 from a met1 terminal."""
        stack_p(self.cell, x, y)
        stub_p(self.cell, x, y, self.track_y[net])


def dry_run(draw, *args):
    """What a drawing function returns, without keeping what it draws."""
    scratch = layout.create_cell("scratch")
    result = draw(scratch, *args)
    layout.delete_cell(scratch.cell_index())
    return result


def draw_column():
    top = layout.create_cell("gc_column")
    gain_cell = draw_cell()

    # reference capacitor below the NMOS row
    net_top, net_plate, width, length = REFERENCE_CAP
    cap = dry_run(draw_mim, 0.5, 0.0, width, length)
    extra = {"rbl": [RBL_X], "VINT": [RISER_X], net_top: [cap[0][0]]}
    extra[net_plate].append(cap[1][0])

    # sense amplifier and precharge below the array, read bitline and VSS on the top tracks
    # The capacitor reaches its tracks from below on met4, so its tracks are the lowest,
    # clear of the PMOS stubs that come down from above.
    sense = Block(top, SENSE_N, PRECHARGE_P + SENSE_P, SENSE_PORTS, extra)
    sense.assign(0.0, ["VINT", "refl"], ["rbl", "VSS"])
    sense.span["VSS"] = (0.2, sense.span["VSS"][1])
    sense.draw()
    base = snap(sense.track_y["rbl"] + 1.1)

    # array
    for row in range(ROWS):
        top.insert(db.CellInstArray(gain_cell.cell_index(), db.Trans(0, nm(base + CELL_PITCH * row))))
        label(top, MET1, 0.1, base + CELL_PITCH * row + 0.9, f"WWL{row}")
        label(top, MET1, 0.1, base + CELL_PITCH * row + 3.55, f"RWL{row}")
    height = base + CELL_PITCH * ROWS
    rect(top, MET3, 0.2, sense.track_y["VSS"], 3.68, base)
    rect(top, MET2, RBL_X - 0.15, sense.track_y["rbl"], RBL_X + 0.15, base)
    via2(top, RBL_X, sense.track_y["rbl"])

    # reference capacitor
    lowest = min(sense.track_y.values())
    for net, (x, y) in zip((net_top, net_plate), draw_mim(top, 0.5, snap(lowest - 5.0), width, length)):
        stub_p(top, x, y, sense.track_y[net])

    # write driver above the array, write bitline and VSS on the bottom tracks
    write = Block(top, WRITE_N, WRITE_P, WRITE_PORTS, {"wbl": [WBL_X], "VINT": [RISER_X], "VSS": [0.2]})
    write.assign(snap(height + 0.4 - write.row_n.top - 1.4), ["VSS", "wbl"], [])
    write.span["VSS"] = (0.2, write.span["VSS"][1])
    write.draw()
    rect(top, MET3, 0.2, height, 3.68, write.track_y["VSS"])
    rect(top, MET2, WBL_X - 0.15, height, WBL_X + 0.15, write.track_y["wbl"])
    via2(top, WBL_X, write.track_y["wbl"])

    # VINT riser beside the array, from the sense amplifier's track to the write driver's
    rect(top, MET4, RISER_X - 0.165, sense.track_y["VINT"] - 0.165, RISER_X + 0.165, write.track_y["VINT"] + 0.165)
    square(top, VIA3, RISER_X, sense.track_y["VINT"], 0.2)
    square(top, VIA3, RISER_X, write.track_y["VINT"], 0.2)

    # outline
    box = top.dbbox()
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
