# First integrator OTA, rows of IHP PCells mirrored about the vertical centre line
import klayout.db as db

from layers import (BOUNDARY, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD,
                    TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4)

WIDTH = 100.0
CENTRE = WIDTH / 2
UNIT_GAP = 0.6
VIA = 0.19
VIA_PITCH = 0.48
TRACK_GAP = 0.3
GATE_TRACK = 0.5
GATE_PITCH = 0.9
COLUMN = 0.6
RAIL_COLUMN = 1.6
STUB = 2.0
EDGE_MARGIN = 3.0
TAP_HEIGHT = 1.6
ROW_GAP = 1.0
WELL_GAP = 3.0


def snap(value):
    return round(value / 0.005) * 0.005


def finger_pitch(l):
    return l + 0.38


class Unit:
    """One PCell: a MOS with its strips and gate net, or a tap."""

    def __init__(self, name, kind, w, l, ng, d, g, s, tie=False):
        self.name, self.kind = name, kind
        self.w, self.l, self.ng = w, l, ng
        self.d, self.g, self.s = d, g, s
        self.tie = tie
        self.finger = w / ng
        if kind in ("ntap1", "ptap1"):
            self.width = 1.0
        else:
            self.width = ng * finger_pitch(l) + 0.3
        self.x = self.y = 0.0

    def strips(self):
        if self.kind in ("ntap1", "ptap1"):
            return [(self.x + 0.5, 0.84, self.s)]
        pitch = finger_pitch(self.l)
        return [(self.x + 0.15 + i * pitch, 0.16, self.s if i % 2 == 0 else self.d)
                for i in range(self.ng + 1)]

    def fingers(self):
        pitch = finger_pitch(self.l)
        return [(self.x + 0.34 + i * pitch, self.x + 0.34 + i * pitch + self.l) for i in range(self.ng)]


def mos(name, kind, w, l, ng, d, g, s):
    return Unit(name, kind, w, l, ng, d, g, s)


def tap(kind, net, height):
    return Unit(kind, kind, height, 0, 1, net, None, net)


def dummy(w, l, ng, net):
    return Unit("dummy", "pmos", w, l, ng, net, net, net, tie=True)


class Block:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("ota1")
        self.rows = []
        self.columns = []
        self.pins = {}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = snap(min(x1, x2)), snap(max(x1, x2))
        y1, y2 = snap(min(y1, y2)), snap(max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size=VIA):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    # rows

    def row(self, y, units, gap=UNIT_GAP):
        total = sum(u.width for u in units) + gap * (len(units) - 1)
        x = snap(CENTRE - total / 2)
        for unit in units:
            unit.x, unit.y = snap(x), snap(y)
            x += unit.width + gap
        wmin = min(u.finger for u in units)
        wmax = max(u.finger for u in units)
        row = {"y": y, "units": units, "kind": "mos", "x1": units[0].x, "x2": units[-1].x + units[-1].width}
        half = wmin / 2
        row["bands"] = {"low": (y + 0.2, y + half - TRACK_GAP / 2),
                        "high": (y + half + TRACK_GAP / 2, y + wmin - 0.2)}
        gates = {u.g for u in units if u.g and not u.tie}
        row["gate_base"] = y + wmax + 0.9
        row["top"] = row["gate_base"] + GATE_PITCH * len(gates) + 0.1
        self.rows.append(row)
        return row

    def tap_row(self, y, kind, net, x1=None, x2=None):
        x1 = 1.0 if x1 is None else x1
        x2 = WIDTH - 1.0 if x2 is None else x2
        row = {"y": y, "kind": kind, "net": net, "x1": x1, "x2": x2, "top": y + TAP_HEIGHT, "units": []}
        self.rows.append(row)
        return row

    def column(self, net, x, rail=False, pins=(), above=0.0):
        self.columns.append({"net": net, "x": x, "width": RAIL_COLUMN if rail else COLUMN, "pins": pins,
                             "above": above})

    # drawing

    def draw_units(self):
        for row in self.rows:
            if row["kind"] in ("ntap1", "ptap1"):
                self.draw_tap_row(row)
                continue
            for unit in row["units"]:
                self.draw_unit(row, unit)
            for left, right in zip(row["units"], row["units"][1:]):
                if left.kind == right.kind == "pmos" and right.x - left.x - left.width < 1.0:
                    height = min(left.finger, right.finger)
                    self.box(PSD, left.x + left.width, left.y - 0.3, right.x, left.y + height + 0.3)

    def draw_unit(self, row, unit):
        if unit.kind in ("ntap1", "ptap1"):
            params = {"w": "1u", "l": f"{unit.w:.3f}u"}
        else:
            params = {"w": f"{unit.w:.3f}u", "l": f"{unit.l:.3f}u", "ng": str(unit.ng)}
        cell = self.pcell(unit.kind, params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(unit.x, unit.y))))

        # source and drain strips to Metal2 bands
        segments = {}
        for x, width, net in unit.strips():
            band = "low" if net == unit.s else "high"
            y1, y2 = row["bands"][band]
            self.box(METAL1, x - max(width, 0.21) / 2, y1, x + max(width, 0.21) / 2, y2)
            y = y1 + 0.15 + VIA / 2
            while y + VIA / 2 <= y2 - 0.05:
                self.square(VIA1, x, y)
                y += VIA_PITCH
            segment = segments.setdefault(band, [x, x])
            segment[0], segment[1] = min(segment[0], x), max(segment[1], x)
        for band, (x1, x2) in segments.items():
            y1, y2 = row["bands"][band]
            net = unit.s if band == "low" else unit.d
            self.box(METAL2, x1 - 0.2, y1, x2 + 0.2, y2)
            row.setdefault("segments", []).append((band, net, x1 - 0.2, x2 + 0.2))

        if unit.kind in ("ntap1", "ptap1"):
            return

        # gate bar with one contact per finger
        fingers = unit.fingers()
        top = unit.y + unit.finger
        self.box(GATPOLY, fingers[0][0] - 0.1, top + 0.18, fingers[-1][1] + 0.1, top + 0.54)
        for x1, x2 in fingers:
            self.square(CONT, (x1 + x2) / 2, top + 0.36, 0.16)
        bar_x1 = (fingers[0][0] + fingers[0][1]) / 2 - 0.13
        bar_x2 = (fingers[-1][0] + fingers[-1][1]) / 2 + 0.13
        if unit.tie:
            strip = unit.strips()[0][0]
            self.box(METAL1, strip - 0.08, top - 0.3, strip + 0.13, top + 0.49)
            bar_x1 = strip - 0.08
        self.box(METAL1, bar_x1, top + 0.23, max(bar_x2, bar_x1 + 0.4), top + 0.49)
        if not unit.tie:
            middle = fingers[len(fingers) // 2]
            row.setdefault("gate_stubs", []).append((unit.g, (middle[0] + middle[1]) / 2, top + 0.23))

    def draw_tap_row(self, row):
        y, x1, x2 = row["y"], row["x1"], row["x2"]
        cell = self.pcell(row["kind"], {"w": f"{x2 - x1:.3f}u", "l": f"{TAP_HEIGHT:.3f}u"})
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x1, y))))
        middle = y + TAP_HEIGHT / 2
        self.box(METAL2, x1 + 0.1, y + 0.15, x2 - 0.1, y + TAP_HEIGHT - 0.15)
        self.box(METAL3, x1 + 0.1, y + 0.15, x2 - 0.1, y + TAP_HEIGHT - 0.15)
        x = x1 + 0.4
        while x < x2 - 0.4:
            self.square(VIA1, x, middle)
            self.square(VIA2, x + VIA_PITCH / 2, middle)
            x += 2 * VIA_PITCH
        row["tracks"] = [(row["net"], x1 + 0.1, x2 - 0.1, y + 0.15, y + TAP_HEIGHT - 0.15)]

    def assign(self, intervals):
        """Interval colouring: nets whose spans do not overlap share a slot."""
        slots = []
        for net, x1, x2 in sorted(intervals, key=lambda item: item[1]):
            for slot in slots:
                if all(x1 > other2 + 1.0 or x2 < other1 - 1.0 for _, other1, other2 in slot):
                    slot.append((net, x1, x2))
                    break
            else:
                slots.append([(net, x1, x2)])
        return slots

    def net_columns(self, net, y):
        return [c["x"] for c in self.columns if c["net"] == net and c["above"] <= y]

    def draw_tracks(self):
        for row in self.rows:
            if row["kind"] in ("ntap1", "ptap1"):
                continue
            row["tracks"] = []

            # source and drain tracks on Metal3 over the bands
            for band in ("low", "high"):
                spans = {}
                for seg_band, net, x1, x2 in row.get("segments", []):
                    if seg_band != band:
                        continue
                    span = spans.setdefault(net, [x1, x2])
                    span[0], span[1] = min(span[0], x1), max(span[1], x2)
                intervals = []
                for net, (x1, x2) in spans.items():
                    xs = self.net_columns(net, row["y"]) + [x1, x2]
                    intervals.append((net, min(xs) - 1.0, max(xs) + 1.0))
                slots = self.assign(intervals)
                y1, y2 = row["bands"][band]
                height = (y2 - y1 - TRACK_GAP * (len(slots) - 1)) / max(len(slots), 1)
                assert height >= 0.3, (row["y"], band, height)
                for index, slot in enumerate(slots):
                    t1 = y1 + index * (height + TRACK_GAP)
                    for net, x1, x2 in slot:
                        self.box(METAL3, x1, t1, x2, t1 + height)
                        row["tracks"].append((net, x1, x2, t1, t1 + height))
                        for seg_band, seg_net, s1, s2 in row["segments"]:
                            if seg_band == band and seg_net == net:
                                count = max(1, int((s2 - s1 - 0.4) / 1.0) + 1)
                                step = (s2 - s1 - 0.4) / max(count - 1, 1)
                                for k in range(count):
                                    x = (s1 + s2) / 2 if count == 1 else s1 + 0.2 + k * step
                                    self.square(VIA2, x, t1 + height / 2)

            # gate tracks on Metal2 above the row, Metal1 stubs up from the bars
            spans = {}
            for net, x, _ in row.get("gate_stubs", []):
                span = spans.setdefault(net, [x, x])
                span[0], span[1] = min(span[0], x), max(span[1], x)
            intervals = []
            for net, (x1, x2) in spans.items():
                xs = self.net_columns(net, row["y"]) + [x1, x2]
                intervals.append((net, min(xs) - 0.6, max(xs) + 0.6))
            slots = self.assign(intervals)
            for index, slot in enumerate(slots):
                t1 = row["gate_base"] + index * GATE_PITCH
                for net, x1, x2 in slot:
                    self.box(METAL2, x1, t1, x2, t1 + GATE_TRACK)
                    row["tracks"].append((net, x1, x2, t1, t1 + GATE_TRACK, "gate"))
                    for stub_net, x, y in row["gate_stubs"]:
                        if stub_net == net:
                            self.box(METAL1, x - 0.13, y, x + 0.13, t1 + GATE_TRACK)
                            self.square(VIA1, x, t1 + GATE_TRACK / 2)

    def draw_columns(self, top):
        for column in self.columns:
            net, x, half = column["net"], column["x"], column["width"] / 2
            ys = []
            for row in self.rows:
                for track in row.get("tracks", []):
                    if track[0] != net or not (track[1] <= x - half and x + half <= track[2]):
                        continue
                    if row["y"] < column["above"]:
                        continue
                    t1, t2 = track[3], track[4]
                    ys += [t1, t2]
                    if len(track) > 5:
                        self.box(METAL3, x - 0.3, t1, x + 0.3, t2)
                        self.square(VIA2, x, (t1 + t2) / 2)
                        self.square(VIA3, x, (t1 + t2) / 2)
                        continue
                    count = max(1, int((column["width"] - 0.2) / VIA_PITCH))
                    for k in range(count):
                        vx = x + (k - (count - 1) / 2) * VIA_PITCH
                        y = t1 + 0.05 + VIA / 2
                        while y + VIA / 2 <= t2 - 0.05:
                            self.square(VIA3, vx, y)
                            y += VIA_PITCH
            ys += column.get("extra", [])
            for edge in column["pins"]:
                for offset in ((-0.5, 0.5) if column["width"] > 1 else (0,)):
                    sx = x + offset
                    if edge == "top":
                        s1, s2 = top - STUB, top
                    else:
                        s1, s2 = 0.0, STUB
                    stub = db.DBox(sx - 0.2, s1, sx + 0.2, s2)
                    self.cell.shapes(self.layout.layer(*METAL2)).insert(stub)
                    self.pins.setdefault(net, []).append(stub)
                    inner = s1 + 0.4 if edge == "top" else s2 - 0.4
                    self.box(METAL3, sx - 0.3, inner - 0.3, sx + 0.3, inner + 0.3)
                    self.square(VIA2, sx, inner)
                    self.square(VIA3, sx, inner)
                    ys += [inner - 0.3, inner + 0.3]
            assert ys, net
            self.box(METAL4, x - half, min(ys), x + half, max(ys))
            column["span"] = (min(ys), max(ys))

    def check_columns(self):
        for i, a in enumerate(self.columns):
            for b in self.columns[i + 1:]:
                if a["net"] == b["net"]:
                    continue
                near = abs(a["x"] - b["x"]) < (a["width"] + b["width"]) / 2 + 0.4
                overlap = a["span"][0] < b["span"][1] + 0.5 and b["span"][0] < a["span"][1] + 0.5
                assert not (near and overlap), (a["net"], a["x"], b["net"], b["x"])

    def well(self, rows, bottom=None, top=None):
        x1 = min(row["x1"] for row in rows) - 0.31
        x2 = max(row["x2"] for row in rows) + 0.31
        y1 = min(row["y"] for row in rows) - 0.31 if bottom is None else bottom
        y2 = max(row["top"] for row in rows) + 0.24 if top is None else top
        self.box(NWELL, x1, y1, x2, y2)


def draw(layout):
    block = Block(layout)
    y = EDGE_MARGIN

    # follower wells, each tied to its own source
    follower = dict(kind="pmos", w=3.2, l=0.3, ng=1)
    followers = [
        tap("ntap1", "sfp", 3.2), mos("xsfp", d="vss", g="foldp", s="sfp", **follower),
        tap("ntap1", "sr", 3.2), mos("xsfr", d="vss", g="vbnc", s="sr", **follower), tap("ntap1", "sr", 3.2),
        mos("xsfn", d="vss", g="foldn", s="sfn", **follower), tap("ntap1", "sfn", 3.2),
    ]
    follower_row = block.row(y, followers, gap=WELL_GAP)
    for group in (followers[0:2], followers[2:5], followers[5:7]):
        x1 = group[0].x - 0.31
        x2 = group[-1].x + group[-1].width + 0.31
        block.box(NWELL, x1, y - 0.31, x2, y + 3.2 + 0.31)
    y = follower_row["top"] + WELL_GAP

    # boosters' PMOS and follower bias
    booster = dict(kind="pmos", w=12, l=0.5, ng=2)
    bias = dict(kind="pmos", w=4, l=0.5, ng=1)
    booster_row = block.row(y, [
        mos("xb4p", d="mbp", g="mbp", s="vdd", **booster), mos("xb3p", d="gp", g="mbp", s="vdd", **booster),
        mos("xsfpb", d="sfp", g="vbp", s="vdd", **bias), mos("xsfrb", d="sr", g="vbp", s="vdd", **bias),
        mos("xsfnb", d="sfn", g="vbp", s="vdd", **bias),
        mos("xb3n", d="gn", g="mbn", s="vdd", **booster), mos("xb4n", d="mbn", g="mbn", s="vdd", **booster),
    ])
    y = booster_row["top"] + ROW_GAP

    # output PMOS: sources, then cascodes
    y = max(y, EDGE_MARGIN + 18.6 + 1.5)
    ntap_low = block.tap_row(y, "ntap1", "vdd")
    y = ntap_low["top"] + ROW_GAP
    source = dict(kind="pmos", w=150, l=0.5, ng=30)
    source_row = block.row(y, [mos("xpsp", d="srcp", g="vbp", s="vdd", **source),
                               mos("xpsn", d="srcn", g="vbp", s="vdd", **source)])
    y = source_row["top"] + ROW_GAP
    cascode = dict(kind="pmos", w=250, l=0.3, ng=50)
    cascode_row = block.row(y, [mos("xpcp", d="outp", g="vbpc", s="srcp", **cascode),
                                mos("xpcn", d="outn", g="vbpc", s="srcn", **cascode)])
    y = cascode_row["top"] + ROW_GAP
    ntap_mid = block.tap_row(y, "ntap1", "vdd")
    y = ntap_mid["top"] + WELL_GAP

    # NMOS: cascodes and boosters, then the sinks
    ptap_low = block.tap_row(y, "ptap1", "vss")
    y = ptap_low["top"] + ROW_GAP
    pair = dict(kind="nmos", w=7.5, l=0.3, ng=2)
    ncascode = dict(kind="nmos", w=45, l=0.2, ng=10)
    booster_nmos_row = block.row(y, [
        mos("xb2p", d="mbp", g="sr", s="tbp", **pair), mos("xb1p", d="gp", g="sfp", s="tbp", **pair),
        mos("xncp", d="outp", g="gp", s="foldp", **ncascode), mos("xncn", d="outn", g="gn", s="foldn", **ncascode),
        mos("xb1n", d="gn", g="sfn", s="tbn", **pair), mos("xb2n", d="mbn", g="sr", s="tbn", **pair),
    ], gap=2.0)
    y = booster_nmos_row["top"] + ROW_GAP
    ptap_mid = block.tap_row(y, "ptap1", "vss")
    y = ptap_mid["top"] + ROW_GAP
    sink = dict(kind="nmos", w=150, l=1, ng=30)
    tail_sink = dict(kind="nmos", w=26.7, l=1, ng=4)
    bias_sink_row = block.row(y, [
        mos("xbtp", d="tbp", g="vbn", s="vss", **tail_sink), mos("xsbp", d="foldp", g="vbn", s="vss", **sink),
        mos("xsbn", d="foldn", g="vbn", s="vss", **sink), mos("xbtn", d="tbn", g="vbn", s="vss", **tail_sink),
    ])
    y = bias_sink_row["top"] + ROW_GAP
    cm_sink_row = block.row(y, [mos("xscp", d="foldp", g="cmfb", s="vss", **sink),
                                mos("xscn", d="foldn", g="cmfb", s="vss", **sink)])
    y = cm_sink_row["top"] + ROW_GAP
    ptap_high = block.tap_row(y, "ptap1", "vss")
    y = ptap_high["top"] + WELL_GAP

    # input pair, ABBA in two rows, and the tail
    unit = dict(kind="pmos", w=20, l=0.4, ng=4)

    def pair_unit(first):
        if first:
            return mos("xinp", d="foldn", g="inp", s="tail", **unit)
        return mos("xinn", d="foldp", g="inn", s="tail", **unit)

    # The pair's bodies are on tail, so it has a well of its own and its dummies sit on tail.
    ntap_pair = block.tap_row(y, "ntap1", "tail")
    y = ntap_pair["top"] + ROW_GAP
    pattern = [True, False, False, True] * 5
    pair_rows = []
    for flip in (False, True):
        units = [dummy(10, 0.4, 2, "tail")] + [pair_unit(a != flip) for a in pattern] + [dummy(10, 0.4, 2, "tail")]
        pair_rows.append(block.row(y, units))
        y = pair_rows[-1]["top"] + ROW_GAP
    ntap_tail = block.tap_row(y, "ntap1", "tail")
    y = ntap_tail["top"] + WELL_GAP
    tail_row = block.row(y, [mos("xtail", kind="pmos", w=375, l=0.5, ng=50, d="tail", g="vbp", s="vdd")])
    y = tail_row["top"] + ROW_GAP
    ntap_top = block.tap_row(y, "ntap1", "vdd")
    top = ntap_top["top"] + EDGE_MARGIN

    # compensation caps beside the boosters
    caps = {}
    cap_y = EDGE_MARGIN
    for name, net, x in (("xcgp", "gp", 2.0), ("xcgn", "gn", WIDTH - 20.0)):
        cell = block.pcell("cmim", {"w": "18u", "l": "18u"})
        block.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, cap_y))))
        caps[name] = (net, x)

    # columns
    c = CENTRE
    mirror = lambda net_p, net_n, offset, **k: (block.column(net_p, c - offset, **k),
                                               block.column(net_n, c + offset, **k))
    block.column("vdd", c - 13.0, rail=True, pins=("bottom",))
    block.column("vdd", c + 13.0, rail=True, pins=("bottom",))
    block.column("vss", c - 16.0, rail=True, pins=("bottom",))
    block.column("vss", c + 16.0, rail=True, pins=("bottom",))
    above_caps = ntap_low["y"]
    block.column("vdd", 4.0, rail=True, above=above_caps)
    block.column("vdd", WIDTH - 4.0, rail=True, above=above_caps)
    block.column("vss", 7.0, rail=True, above=above_caps)
    block.column("vss", WIDTH - 7.0, rail=True, above=above_caps)
    block.column("vbp", c - 19.5, pins=("bottom",))
    block.column("vbpc", c + 19.5, pins=("bottom",))
    block.column("vbn", c - 21.0, pins=("bottom",))
    block.column("vbnc", c + 21.0, pins=("bottom",))
    block.column("cmfb", c, pins=("top",))
    mirror("inn", "inp", 1.5, pins=("top",))
    mirror("outp", "outn", 3.0, pins=("top",))
    mirror("foldp", "foldn", 4.5)
    mirror("sfp", "sfn", 6.0)
    mirror("mbp", "mbn", 7.5)
    mirror("gp", "gn", 9.0)
    mirror("tbp", "tbn", 10.5)
    block.column("sr", c)
    mirror("srcp", "srcn", 24.0)
    mirror("tail", "tail", 30.0)
    mirror("tail", "tail", 11.5)

    block.draw_units()
    block.draw_tracks()

    # cap plates: bottom plate to vss on Metal5, top plate to its net through a Metal5 island
    for name, (net, x) in caps.items():
        inner = x + 18.6 if x < c else x - 0.6
        side = 1 if x < c else -1
        vss_x = c - 16.0 if x < c else c + 16.0
        block.box(METAL5, inner, cap_y + 1.0, vss_x + side * 0.8, cap_y + 3.0)
        for column in block.columns:
            if column["net"] == "vss" and column["x"] == vss_x:
                column["extra"] = [cap_y + 1.0, cap_y + 3.0]
        for k in range(3):
            block.square(VIA4, vss_x - 0.48 + k * 0.48, cap_y + 2.0)
        net_x = c - 9.0 if x < c else c + 9.0
        plate = x + 17.82 if x < c else x + 0.18
        block.box(TOPMETAL1, plate - side * 1.0, cap_y + 12.0, net_x + side * 1.0, cap_y + 14.0)
        block.box(METAL5, net_x - 1.0, cap_y + 12.0, net_x + 1.0, cap_y + 14.0)
        block.square(TOPVIA1, net_x, cap_y + 13.0, 0.42)
        block.square(VIA4, net_x, cap_y + 12.5)
        for column in block.columns:
            if column["net"] == net:
                column["extra"] = [cap_y + 12.0, cap_y + 14.0]

    block.draw_columns(top)
    block.check_columns()

    # wells
    block.well([booster_row], top=ntap_low["y"] + 0.5)
    block.well([ntap_low, source_row, cascode_row, ntap_mid])
    block.well([ntap_pair] + pair_rows + [ntap_tail])
    block.well([tail_row, ntap_top])

    block.box(BOUNDARY, 0, 0, WIDTH, top)
    boundary = db.DBox(0, 0, WIDTH, top)
    bbox = block.cell.dbbox()
    assert boundary.contains(bbox.p1) and boundary.contains(bbox.p2), bbox
    return block.cell, block.pins
