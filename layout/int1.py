# First integrator: blocks stacked about one vertical axis, joined by channels
#
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/int1.py
# (make layout), or with -rd block=caps for one block alone.
import collections
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import caps
import cmfb
import dacrow
import ota1
import switches
from layers import METAL2, METAL2_LABEL, METAL3, METAL3_LABEL, METAL4, VIA2, VIA3

GRID = 0.005
WIRE = 0.4
RAIL = 1.6
VIA = 0.19
VIA_PITCH = 0.48
TRACK_GAP = 0.5
BELOW_GAP = 0.8
ABOVE_GAP = 1.5
ISLAND = 0.6
ROW_GAP = 4.0
TRUNK_PITCH = 2.4

RAILS = {"vdd", "vss"}

PORTS = ("vdd vss vref inp inn outp outn sump sumn topp topn cmfb vcmi vcms vcmo rst rstb "
         + " ".join(f"s{i}" for i in range(15))
         + " vbp vbpc vbnc vbn p1 p1b p1e p2 p2b p2e").split()

# ota1's inputs sit on the summing nodes crossed, as in the int1 schematic
OTA_NETS = {"inp": "sumn", "inn": "sump"}


def snap(v):
    return round(v / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, layer, x1, y1, x2, y2):
    # as many cuts as fit in the overlap of two wires
    nx = max(1, int((x2 - x1 - 0.2) / VIA_PITCH) + 1)
    ny = max(1, int((y2 - y1 - 0.2) / VIA_PITCH) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * VIA_PITCH / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * VIA_PITCH / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * VIA_PITCH), snap(y0 + j * VIA_PITCH)
            box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


class Block:
    def __init__(self, layout, module, names=None):
        self.cell, pins = module.draw(layout)
        self.names = names or {}
        self.pins = pins
        self.bbox = self.cell.dbbox()
        self.x = self.y = 0.0

    def set_x(self, x):
        # x: where the left edge of the bounding box goes
        self.x = x - self.bbox.left

    def place(self, top, y):
        # y: where the bottom edge goes
        self.y = y - self.bbox.bottom
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(self.x, self.y))))

    def stubs(self, edge):
        # (net, x1, x2, y) of the Metal2 stubs that end on one edge, in top coordinates
        y = self.bbox.top if edge == "top" else self.bbox.bottom
        found = []
        for net, boxes in self.pins.items():
            for b in boxes:
                if abs((b.top if edge == "top" else b.bottom) - y) < 1e-3:
                    found.append((self.names.get(net, net), b.left + self.x, b.right + self.x, y + self.y))
        return found


class Channel:
    """Metal3 tracks between two rows.

    Stubs from the row below rise on Metal2 and stubs from the row above drop on
    Metal4, so drops never cross each other and any net can take any track.
    """

    def __init__(self, below, above):
        self.rows = (below, above)
        self.extend = {}

    def stubs(self):
        below, above = self.rows
        return [s for b in below for s in b.stubs("top")], [s for b in above for s in b.stubs("bottom")]

    def nets(self):
        below, above = self.stubs()
        return {s[0] for s in below + above}

    def assign(self):
        below, above = self.stubs()
        span = {}
        for net, x1, x2, _ in below + above:
            lo, hi = span.get(net, (x1, x2))
            span[net] = (min(lo, x1), max(hi, x2))
        for net, x in self.extend.items():
            lo, hi = span[net]
            span[net] = (min(lo, x - RAIL / 2), max(hi, x + RAIL / 2))

        # left-edge packing, rails on tracks of their own width
        tracks, level = [], {}
        for net in sorted(span, key=lambda n: span[n][0]):
            lo, hi = span[net]
            rail = net in RAILS
            for k, t in enumerate(tracks + [[]]):
                if k == len(tracks):
                    tracks.append(t)
                if all(lo > span[n][1] + TRACK_GAP * 2 or hi < span[n][0] - TRACK_GAP * 2
                       for n in t) and all((n in RAILS) == rail for n in t):
                    t.append(net)
                    level[net] = k
                    break

        self.span, self.level = span, level
        self.width = [RAIL if any(n in RAILS for n in t) else WIRE for t in tracks]
        self.height = BELOW_GAP + sum(self.width) + TRACK_GAP * (len(tracks) - 1) + ABOVE_GAP

    def track_y(self, net):
        k = self.level[net]
        y = self.y0 + BELOW_GAP + sum(self.width[:k]) + TRACK_GAP * k
        return y, y + self.width[k]

    def draw(self, top, y0):
        layout = top.layout()
        m2, m3, m4, v2, v3 = (layout.layer(*l) for l in (METAL2, METAL3, METAL4, VIA2, VIA3))
        self.y0 = y0
        below, above = self.stubs()
        for net in self.level:
            ya, yb = self.track_y(net)
            lo, hi = self.span[net]
            box(top, m3, lo, ya, hi, yb)

        for net, x1, x2, edge in below:
            ya, yb = self.track_y(net)
            box(top, m2, x1, edge, x2, yb)
            vias(top, v2, x1, ya, x2, yb)

        # Metal3 island under each upper stub, then down on Metal4
        for net, x1, x2, edge in above:
            ya, yb = self.track_y(net)
            ia, ib = edge - ISLAND - 0.2, edge - 0.2
            box(top, m2, x1, ia, x2, edge)
            box(top, m3, x1, ia, x2, ib)
            vias(top, v2, x1, ia, x2, ib)
            vias(top, v3, x1, ia, x2, ib)
            box(top, m4, x1, ya, x2, ib)
            vias(top, v3, x1, ya, x2, yb)


def build(layout):
    top = layout.create_cell("int1")

    # blocks
    array = Block(layout, caps)
    row = Block(layout, dacrow)
    amp = Block(layout, ota1, OTA_NETS)
    cm = Block(layout, cmfb)
    sw = Block(layout, switches)
    bottom = [sw, amp, cm]

    # ota1 under the summing nodes, the switches left of it, the CMFB right
    amp.set_x(-amp.bbox.width() / 2)
    sw.set_x(-amp.bbox.width() / 2 - ROW_GAP - sw.bbox.width())
    cm.set_x(amp.bbox.width() / 2 + ROW_GAP)
    # Tops aligned, so the summing nodes and outputs rise straight into the
    # channel and only the clocks and biases run down past ota1.
    row_top = max(b.bbox.height() for b in bottom)
    for b in bottom:
        b.place(top, row_top - b.bbox.height())
    array.set_x(-array.bbox.width() / 2)
    row.set_x(-row.bbox.width() / 2)

    # channels from the bottom up
    lower = Channel([], bottom)
    inner = Channel(bottom, [array])
    upper = Channel([array], [row])
    outer = Channel([row], [])
    channels = [lower, inner, upper, outer]

    # nets of several channels meet on Metal4 trunks at the left
    seen = collections.Counter(net for c in channels for net in c.nets())
    shared = sorted(n for n, count in seen.items() if count > 1)
    left = min(b.x + b.bbox.left for b in bottom + [array, row]) - 3.0
    trunk_x = {net: left - k * TRUNK_PITCH for k, net in enumerate(shared)}
    for c in channels:
        c.extend = {n: trunk_x[n] for n in c.nets() if n in trunk_x}
        c.assign()

    lower.draw(top, -lower.height)
    array.place(top, row_top + inner.height)
    inner.draw(top, row_top)
    array_top = array.y + array.bbox.top
    row.place(top, array_top + upper.height)
    upper.draw(top, array_top)
    outer.draw(top, row.y + row.bbox.top)

    # trunks
    m4, v3 = layout.layer(*METAL4), layout.layer(*VIA3)
    for net, x in trunk_x.items():
        ys = [c.track_y(net) for c in channels if net in c.level]
        w = RAIL if net in RAILS else WIRE
        box(top, m4, x - w / 2, min(y[0] for y in ys), x + w / 2, max(y[1] for y in ys))
        for ya, yb in ys:
            vias(top, v3, x - w / 2, ya, x + w / 2, yb)

    # port labels on the tracks
    label = layout.layer(*METAL3_LABEL)
    for net in PORTS:
        c = next((c for c in channels if net in c.level), None)
        if c is None:
            raise RuntimeError(f"port {net} reaches no channel")
        ya, yb = c.track_y(net)
        lo, hi = c.span[net]
        top.shapes(label).insert(db.DText(net, db.DTrans(db.DVector((lo + hi) / 2, (ya + yb) / 2))))
    return top


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    options.gds2_write_timestamps = False
    cell.layout().write(path, options)


def write_block(module):
    # A block alone, for its own DRC and LVS, with every stub labelled. Inside
    # int1 the blocks carry no labels, because their pin names are not int1's.
    layout = new_layout()
    cell, pins = module.draw(layout)
    label = layout.layer(*METAL2_LABEL)
    for net, boxes in pins.items():
        for b in boxes:
            cell.shapes(label).insert(db.DText(net, db.DTrans(b.center() - db.DPoint())))
    write(cell, f"build/gds/{cell.name}.gds")


BLOCKS = {"caps": caps, "cmfb": cmfb, "dacrow": dacrow, "ota1": ota1, "switches": switches}

# klayout -rd block=NAME writes that block alone
if globals().get("block"):
    write_block(BLOCKS[block])
else:
    layout = new_layout()
    write(build(layout), "build/gds/int1.gds")
    write_block(ota1)
