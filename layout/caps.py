# First integrator's capacitor array: Ci1 and the DAC units of both sides

import klayout.db as db

UNIT = "7.2u"

# Columns sit at the Metal5 spacing of the units' bottom plates. Rows are
# 1 um further apart, which took the outputs' coupling to the ring and to the
# DAC plates from 86 fF to 54 fF a side (total on each output).
PITCH = 8.64
ROW_PITCH = 9.64
COLUMNS = 10
ROWS = 10

# Rows 1 to 8 from the top, inside a ring of dummies. The upper half holds
# the P side on the left and the N side on the right, the lower half the
# reverse, so the two sides are mirror images and every net is centred.
# Each DAC row lies between a Ci row and a DAC row of its own net.
ROW_KINDS = {1: "sum", 2: "top", 3: "top", 4: "sum", 5: "sum", 6: "top", 7: "top", 8: "sum"}
BOTTOM_NETS = {"sump": "outp", "sumn": "outn"}

# One slot of each net's sixteen is a dummy, at the outer end of a row.
# These four keep the P and N centroids together; the Ci centroid then sits
# 1.5 um from the DAC centroid in y, the least that outer-end dummies allow.
DUMMY_SLOTS = {(4, 1), (4, 8), (6, 1), (6, 8)}

# The gap between rows 4 and 5 is widened to cut sump to sumn and outp to
# outn coupling where the two sides face each other.
CENTRE_GAP = 3.0

# Channel between columns 4 and 5: Metal4 tracks to the bottom edge,
# mirrored about the vss track
CHANNEL = 9.0
TRACKS = {"outp": -3.75, "sump": -2.5, "topp": -1.25, "vss": 0.0, "topn": 1.25, "sumn": 2.5, "outn": 3.75}

# DAC bottom-plate lines on Metal2, x within the column, alternating P and N
LEFT_LINES = {2: 0.6, 7: 2.6, 3: 4.6, 6: 6.6}
RIGHT_LINES = {6: 0.6, 3: 2.6, 7: 4.6, 2: 6.6}

# The straps run past the outer unit of each row as far as TM1.b allows, so
# that the end units see part of a strap beside them as the others do.
STRAP_OVERHANG = 0.69

BOTTOM = 2.6
TOP_MARGIN = 1.0
STACK_Y = 1.6

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal2.label": (10, 25),
}


def column_x(column):
    return 0.6 + column * PITCH + (CHANNEL - (PITCH - 8.4) if column >= 5 else 0.0)


def row_y(row):
    return BOTTOM + (ROWS - 1 - row) * ROW_PITCH + (CENTRE_GAP if row <= 4 else 0.0)


def net_of(row, column):
    if row not in ROW_KINDS or not 1 <= column <= 8 or (row, column) in DUMMY_SLOTS:
        return None
    positive = (row <= 4) == (column <= 4)
    return ROW_KINDS[row] + ("p" if positive else "n")


def draw(layout):
    cell = layout.create_cell("int1_caps")
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
    unit = layout.create_cell("cmim", "SG13_dev", {"w": UNIT, "l": UNIT})

    def box(name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def plate(row, column):
        x, y = column_x(column), row_y(row)
        return x - 0.6, y - 0.6, x + 7.8, y + 7.8

    for row in range(ROWS):
        for column in range(COLUMNS):
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(column_x(column), row_y(row)))))

    centre = (plate(1, 4)[2] + plate(1, 5)[0]) / 2

    # dummy ring, both plates on vss
    left, bottom, _, _ = plate(9, 0)
    right = plate(0, 9)[2]
    top = plate(0, 0)[3]
    for row in (0, 9):
        _, y1, _, y2 = plate(row, 0)
        box("Metal5", left, y1, right, y2)
        y = row_y(row) + 3.6
        box("TopMetal1", column_x(0) + 0.45, y - 1.0, column_x(9) + 6.75, y + 1.0)
    for column in (0, 9):
        x1, _, x2, _ = plate(0, column)
        box("Metal5", x1, bottom, x2, top)
        x = column_x(column) + 3.6
        box("TopMetal1", x - 1.0, row_y(9) + 0.45, x + 1.0, row_y(0) + 6.75)
        for row in range(ROWS - 1):
            square("TopVia1", x, (row_y(row) + row_y(row + 1) + 7.2) / 2, 0.42)
    # substrate ties under the corner dummies
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    for row in (0, 9):
        for column in (0, 9):
            x, y = column_x(column) + 3.6, row_y(row) + 3.6
            cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(x - 0.5, y - 0.5))))
            for name in ("Metal2", "Metal3", "Metal4"):
                square(name, x, y, 0.4)
            for name in ("Via1", "Via2", "Via3", "Via4"):
                square(name, x, y, 0.19)

    for row, column in DUMMY_SLOTS:
        ring = 0 if column == 1 else 9
        x1, y1, x2, y2 = plate(row, column)
        if ring == 0:
            box("Metal5", plate(row, 0)[2] - 0.1, y1, x2, y2)
        else:
            box("Metal5", x1, y1, plate(row, 9)[0] + 0.1, y2)
        y = row_y(row) + 3.6
        box("TopMetal1", column_x(column) + 3.6, y - 1.0, column_x(ring) + 3.6, y + 1.0)

    # half rows: top plates strapped on TopMetal1 into the channel, Ci
    # bottom plates merged on Metal5 and bridged to their track
    for row in ROW_KINDS:
        y = row_y(row) + 3.6
        for side, columns in ((-1, range(1, 5)), (1, range(5, 9))):
            columns = [column for column in columns if net_of(row, column)]
            net = net_of(row, columns[0])
            outer = columns[0] if side < 0 else columns[-1]
            track = centre + TRACKS[net]
            strap_y = y - 1.7 * side
            end = track - 0.63 * side
            start = column_x(outer) + (0.45 - STRAP_OVERHANG if side < 0 else 6.75 + STRAP_OVERHANG)
            box("TopMetal1", start, strap_y - 0.82, end, strap_y + 0.82)
            square("TopVia1", track, strap_y, 0.42)
            square("Metal5", track, strap_y, 0.62)
            square("Via4", track, strap_y, 0.19)
            if net in BOTTOM_NETS:
                x1, y1, _, y2 = plate(row, min(columns))
                box("Metal5", x1, y1, plate(row, max(columns))[2], y2)
                out = centre + TRACKS[BOTTOM_NETS[net]]
                bridge_y = y - 2.9 * side
                inner = plate(row, 4)[2] - 0.2 if side < 0 else plate(row, 5)[0] + 0.2
                box("Metal5", inner, bridge_y - 0.3, out - 0.3 * side, bridge_y + 0.3)
                square("Via4", out, bridge_y, 0.19)

    # channel tracks down to the bottom edge
    pins = {}
    track_top = row_y(1) + 7.0
    for net, offset in TRACKS.items():
        x = centre + offset
        box("Metal4", x - 0.15, STACK_Y - 0.2, x + 0.15, track_top)
        for name in ("Metal4", "Metal3"):
            square(name, x, STACK_Y, 0.4)
        square("Via3", x, STACK_Y, 0.19)
        square("Via2", x, STACK_Y, 0.19)
        box("Metal2", x - 0.2, 0.0, x + 0.2, STACK_Y + 0.2)
        pins[net] = [db.DBox(x - 0.2, 0.0, x + 0.2, STACK_Y + 0.2)]
    square("Via4", centre, row_y(9) + 3.6, 0.19)

    # DAC bottom plates to the top edge on Metal2
    cell_top = top + TOP_MARGIN
    lines = {"p": [], "n": []}
    for column in range(1, 9):
        offsets = LEFT_LINES if column <= 4 else RIGHT_LINES
        for row, offset in sorted(offsets.items(), key=lambda item: item[1]):
            net = net_of(row, column)
            if net:
                lines[net[-1]].append((column_x(column) + offset, row_y(row) + 3.6))
    for side, prefix in (("p", "bp"), ("n", "bn")):
        for index, (x, y) in enumerate(lines[side]):
            for name in ("Metal4", "Metal3"):
                square(name, x, y, 0.4)
            for name in ("Via4", "Via3", "Via2"):
                square(name, x, y, 0.19)
            box("Metal2", x - 0.2, y - 0.2, x + 0.2, cell_top)
            pins[prefix + str(index)] = [db.DBox(x - 0.2, cell_top - 1.2, x + 0.2, cell_top)]

    return cell, pins
