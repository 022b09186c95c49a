#!/usr/bin/env python3
# Capacitor array layout

import argparse
import pathlib

from shapes import CONTACT, HEAD_DROP, SOURCE_DRAIN, TAP_WIDTH, Drawing, kit_cells, snap, write

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Unit and termination sides, in um; lvs holds them to the netlist's
UNIT = 6.6
TERM = 1.05

# Unit grid, from the MIM rules with some margin: met3 surrounds capm by 0.14 um, and
# a bottom plate keeps 1.2 um from the next one (1.34 um from its capm)
RIM = 0.15
GAP = 1.5
PITCH = UNIT + GAP
# Rows 7 and 8 stand further apart, for the via2 tabs of their single units
MIDDLE = 0.4
SIZE = 16
X0, Y0 = 1.5, 19.0
OUTER = 1.0

# Full rows from the bottom up to the middle, mirrored above it
HALF_ROWS = [7, 6, 7, 5, 7, 6, 7]

# The two middle rows: bit of each unit, point-symmetric about the centre, bit 0 and
# the termination ("t") at the centre
MIDDLE_ROWS = [
    [4, 4, 4, 4, 3, 3, 2, 0, 1, 2, 3, 3, 4, 4, 4, 4],
    [4, 4, 4, 4, 3, 3, 2, 1, "t", 2, 3, 3, 4, 4, 4, 4],
]

# Bottom-plate lines in met1 under the array: full-row bits in the gaps right of the listed
# column, middle-row plates under a column's units at an offset from its left edge
GAP_LINES = {7: [(1, 0.35), (2, 0.0)], 6: [(0, 0.0)], 5: [(1, -0.35)]}

# Top plate: a met4 mesh over the unit centres, so that every edge of it faces another
# within Magic's 8 um side halo; the exit, the reset wire and the fence are narrow
MESH = 0.8
WIRE = 0.4

# Mesh ends, measured outward from the outer units' capm edges. The rows run over their end
# units wholly. The columns stop short over rows 0 and 15 because those rows also take the
# fence's coupling to the top plate, and this cut sets the bit 7 group's top-to-bottom
# coupling to that of the lower groups plus one unit's share (mid-scale step in arrays.sp).
ROW_END = 0.0
COLUMN_END = -1.55

# Met2 skirts under the gaps around every plate, so that the top plate's fringe ends on a
# bottom plate rather than on the substrate
SKIRT_IN = 0.6

# Drivers: pull-up fingers, finger width, pull-down width
PFET_L, NFET_L = 0.35, 0.15
DRIVERS = {7: (4, 6.0, 1.0), 6: (2, 6.0, 0.5), 5: (1, 6.0, 0.42), 4: (1, 3.0, 0.42),
           3: (1, 1.5, 0.42), 2: (1, 0.75, 0.42), 1: (1, 0.42, 0.42), 0: (1, 0.42, 0.42)}
RESET_W, RESET_L = 1.0, 0.5
SLICE = 7.6
DRIVER_X = 6.0

# Driver row heights: kit cells, pull-downs, pull-ups, VREF bus, channel under the dummies
N_GATE, N_DIFF = 3.5, 4.4
N_SOURCE, N_DRAIN = 5.9, 6.4
P_GATE, P_DIFF = 7.2, 8.3
P_SOURCE, P_DRAIN = 14.8, 15.3
VREF_BUS = (14.3, 17.0)
RISER_SWITCH = 18.8
TRACK_PITCH = 0.7

BOTTOM_EDGE = -0.6

KIT = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]


def capm_x(column):
    return X0 + (column + 1) * PITCH


def capm_y(row):
    return Y0 + (row + 1) * PITCH + (MIDDLE if row >= SIZE // 2 else 0)


def grid():
    """Bit of every unit position, rows 0 to 15 from the bottom."""
    return [[bit] * SIZE for bit in HALF_ROWS] + MIDDLE_ROWS + [[bit] * SIZE for bit in reversed(HALF_ROWS)]


def plates(rows):
    """Bottom plates in unit positions: (net, row0, row1, col0, col1)."""
    found = [(f"plate{bits[0]}", row, row, 0, SIZE - 1) for row, bits in enumerate(rows) if row not in (7, 8)]

    # Join the middle rows where both hold the same bit, in runs of columns
    low, high = MIDDLE_ROWS
    column = 0
    while column < SIZE:
        end = column
        if low[column] == high[column]:
            while end + 1 < SIZE and low[end + 1] == high[end + 1] == low[column]:
                end += 1
            found.append((f"plate{low[column]}", 7, 8, column, end))
        else:
            for row, bit in ((7, low[column]), (8, high[column])):
                found.append(("vss" if bit == "t" else f"plate{bit}", row, row, column, column))
        column = end + 1
    return found


def exit_row():
    """The row above the gap nearest the middle of the cell's height, drivers included."""
    middle = (BOTTOM_EDGE + capm_y(SIZE) + UNIT + RIM + OUTER) / 2
    return min(range(1, SIZE), key=lambda row: abs(capm_y(row) - GAP / 2 - middle))


def rectangle(row0, row1, col0, col1, margin):
    return (capm_x(col0) - margin, capm_y(row0) - margin, capm_x(col1) + UNIT + margin, capm_y(row1) + UNIT + margin)


def term_origin(row, column):
    return capm_x(column) + (UNIT - TERM) / 2, capm_y(row) + (UNIT - TERM) / 2


class Metals(Drawing):
    """The via stacks, wires and pads that the array's cells and the lsb_array draw with."""

    def via(self, x, y):
        self.square("via", x, y, 0.15)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.4)
        self.square("met3", x, y, 0.4)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)

    def wire(self, layer, x0, y0, x1, y1, width):
        half = width / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def pad(self, layer, x, y, side=0.32):
        self.square(layer, x, y, side)


class Array(Metals):
    def units(self, rows):
        for row in range(-1, SIZE + 1):
            for column in range(-1, SIZE + 1):
                inside = 0 <= row < SIZE and 0 <= column < SIZE
                if inside and rows[row][column] == "t":
                    x, y = term_origin(row, column)
                    self.box("capm", x, y, x + TERM, y + TERM)
                    self.box("met3", x - RIM, y - RIM, x + TERM + RIM, y + TERM + RIM)
                else:
                    self.box("capm", capm_x(column), capm_y(row), capm_x(column) + UNIT, capm_y(row) + UNIT)

    def top_plate(self, rows, reset_x):
        """Met4 mesh over the unit centres, a fence on bit 7 around it, and the exit."""
        centre = UNIT / 2
        spans = {}
        reach = ROW_END - MESH / 2
        for row in range(SIZE):
            spans[row, "row"] = [(capm_x(0) - reach, capm_x(SIZE - 1) + UNIT + reach)]
        reach = COLUMN_END - MESH / 2
        for column in range(SIZE):
            spans[column, "column"] = [(capm_y(0) - reach, capm_y(SIZE - 1) + UNIT + reach)]

        # Keep the mesh off the termination's plate, which is on vss, and reach its centre from the left
        row, column = next((r, c) for r in range(SIZE) for c in range(SIZE) if rows[r][c] == "t")
        x, y = term_origin(row, column)
        (left, right), = spans[row, "row"]
        spans[row, "row"] = [(left, x + TERM / 2), (x + TERM + 1.5, right)]
        (low, high), = spans[column, "column"]
        spans[column, "column"] = [(low, capm_y(row) - 1.0), (y + TERM + 1.5, high)]

        for (index, kind), pieces in spans.items():
            for a, b in pieces:
                if kind == "row":
                    self.wire("met4", a, capm_y(index) + centre, b, capm_y(index) + centre, MESH)
                else:
                    self.wire("met4", capm_x(index) + centre, a, capm_x(index) + centre, b, MESH)
        for row in range(SIZE):
            for column in range(SIZE):
                for offset in (0.0,) if rows[row][column] == "t" else (-1.0, 0.0, 1.0):
                    self.via3(capm_x(column) + centre + offset, capm_y(row) + centre)

        # The fence keeps the mesh's outer fringe off the dummies and the substrate. It runs in
        # the gaps around the units and is tied to the bit 7 rows at the bottom and the top.
        left, right = capm_x(0) - GAP / 2, capm_x(SIZE - 1) + UNIT + GAP / 2
        bottom, top = capm_y(0) - GAP / 2, capm_y(SIZE - 1) + UNIT + GAP / 2
        middle = capm_y(exit_row()) - GAP / 2
        clear = WIRE + 0.5
        for segment in [(left, bottom, reset_x - clear, bottom), (reset_x + clear, bottom, right, bottom),
                        (right, bottom, right, middle - clear), (right, middle + clear, right, top),
                        (left, top, right, top), (left, bottom, left, top)]:
            self.wire("met4", *segment, WIRE)
        for column in (1, 5, 9, SIZE - 2):
            x = capm_x(column) + UNIT + GAP / 2
            for edge, inside in ((bottom, capm_y(0) + 0.6), (top, capm_y(SIZE - 1) + UNIT - 0.6)):
                self.wire("met4", x, edge, x, inside, WIRE)
                self.via3(x, inside)

        # Take the top plate out near the middle of the right edge, between two dummies
        edge = capm_x(SIZE) + UNIT + RIM + OUTER
        self.wire("met4", capm_x(SIZE - 1) + centre, middle, edge - WIRE / 2, middle, WIRE)
        self.label("top", "met4", edge - 0.3, middle)
        return capm_y(0) + centre

    def dummy_ring(self, reset_x):
        """Dummies on vss: met3 joined along each side, top plates tied to it on the outer side.
        The bottom side breaks for the reset wire, the right side for the exit."""
        low, high = -1, SIZE
        split = int((reset_x - X0) // PITCH)
        sides = [
            (low, low, low, split - 1, "down"),
            (low, low, split, high, "down"),
            (high, high, low, high, "up"),
            (low, high, low, low, "left"),
            (low, exit_row() - 1, high, high, "right"),
            (exit_row(), high, high, high, "right"),
        ]
        for row0, row1, col0, col1, outward in sides:
            x0, y0, x1, y1 = rectangle(row0, row1, col0, col1, RIM)
            if outward == "down":
                y0 -= OUTER
            elif outward == "up":
                y1 += OUTER
            elif outward == "left":
                x0 -= OUTER
            else:
                x1 += OUTER
            self.box("met3", x0, y0, x1, y1)

        # Tie each dummy's top plate to the ring on its outer side
        for row in range(low, high + 1):
            for column in range(low, high + 1):
                if low < row < high and low < column < high:
                    continue
                x, y = capm_x(column), capm_y(row)
                if column == low:
                    points = ((x + 0.4, y + UNIT / 2), (x - RIM - 0.5, y + UNIT / 2))
                elif column == high:
                    points = ((x + UNIT - 0.4, y + UNIT / 2), (x + UNIT + RIM + 0.5, y + UNIT / 2))
                elif row == low:
                    points = ((x + UNIT / 2, y + 0.4), (x + UNIT / 2, y - RIM - 0.5))
                else:
                    points = ((x + UNIT / 2, y + UNIT - 0.4), (x + UNIT / 2, y + UNIT + RIM + 0.5))
                (a, b), (c, d) = points
                self.wire("met4", a, b, c, d, WIRE)
                self.via3(a, b)
                self.via3(c, d)

    def skirt(self, plate, top=None, right=None, bottom=None, left=None):
        """Met2 bands under a plate's edges, reaching across the gaps on the given sides so far.
        Across the top and the right gap the band ends under the next plate's met3, which keeps
        the slit between two bands covered."""
        x0, y0, x1, y1 = plate
        ahead = GAP - 2 * RIM - 0.25
        if top is not None:
            self.box("met2", x0 + 0.3, y1 - SKIRT_IN, x1 + ahead, y1 + top)
        if right is not None:
            self.box("met2", x1 - SKIRT_IN, y0 + 0.3, x1 + right, y1 + (top or 0) - 0.35)
        if bottom is not None:
            self.box("met2", x0 + 0.3, y0 - bottom, x1 + ahead, y0 + SKIRT_IN)
        if left is not None:
            self.box("met2", x0 - left, y0 + 0.3, x0 + SKIRT_IN, y1 + (top or 0) - 0.35)

    def bottom_plates(self, rows, tracks):
        """Bottom plates with their skirts, and met1 lines from them down to the channel."""
        lines = []
        middle = (capm_y(7) + UNIT + capm_y(8)) / 2
        for net, row0, row1, col0, col1 in plates(rows):
            if net == "vss":
                continue
            plate = rectangle(row0, row1, col0, col1, RIM)
            self.box("met3", *plate)
            across = GAP - 2 * RIM + 0.1
            half = (GAP + MIDDLE - 2 * RIM) / 2 - 0.1
            sides = {"right": across, "left": across if col0 == 0 else None,
                     "bottom": across if row0 == 0 else half if (row0, row1) == (8, 8) else None,
                     "top": half if (row0, row1) == (7, 7) else across}
            self.skirt(plate, **sides)
            if row0 == row1 and row0 not in (7, 8):
                # Full rows: tie the skirt in the gap between the first two units
                self.via2(capm_x(0) + UNIT + GAP / 2, capm_y(row0) + UNIT - 0.2)
                continue
            offset = 2.3 if (row0 == 7) == (col0 < SIZE // 2) else 4.3
            x = capm_x(col0) + offset
            if row0 != row1:
                # Joined middle-row plates: via2s in the gap between the two rows, for the line and,
                # at the right end, for the skirt
                self.via2(capm_x(col1) + UNIT - 0.2, middle)
                lines.append((net, x, middle))
                continue
            # A single unit reaches its via2 by a met3 tab into the middle gap
            inner, step = (capm_y(7) + UNIT, 1) if row0 == 7 else (capm_y(8), -1)
            self.box("met3", x - 0.25, inner - step * 0.05, x + 0.25, inner + step * 0.45)
            lines.append((net, x, inner + step * 0.25))

        # The termination's plate is smaller, so its tab runs up to it under its middle
        x, y = term_origin(8, 8)
        line_x = x + TERM / 2
        self.box("met3", line_x - 0.25, capm_y(8) - 0.45, line_x + 0.25, y)
        lines.append(("vss", line_x, capm_y(8) - 0.25))

        # Full rows share lines in the gaps, with a via stack at every row of their bit
        for bit, places in GAP_LINES.items():
            for column, offset in places:
                x = capm_x(column) + UNIT + GAP / 2 + offset
                stacks = [capm_y(row) + UNIT / 2 for row in range(SIZE) if row not in (7, 8) and rows[row][0] == bit]
                for y in stacks[:-1]:
                    self.via2(x, y)
                    self.via(x, y)
                    self.pad("met1", x, y, 0.4)
                lines.append((f"plate{bit}", x, stacks[-1]))

        for net, x, y in lines:
            self.via2(x, y)
            self.via(x, y)
            self.pad("met1", x, y, 0.4)
            self.wire("met1", x, y, x, tracks[net], 0.4)
            self.via(x, tracks[net])
        return lines


def channel_tracks():
    """Met2 tracks under the bottom dummy row, vss lowest."""
    nets = [f"plate{bit}" for bit in range(8)] + ["vss"]
    top = capm_y(-1) + UNIT - 0.4
    return {net: snap(top - TRACK_PITCH * k) for k, net in enumerate(nets)}


def device(drawing, x, y0, width, length, fingers, nets, gate_net, tracks, tap, pmos):
    """Fingered MOSFET with a tap column at the side; tracks gives the met2 heights of
    the two diffusion nets, the gate and the tap."""
    even_y, odd_y, gate_y, tap_y = tracks
    pitch = SOURCE_DRAIN + length
    extent = fingers * length + (fingers + 1) * SOURCE_DRAIN
    y1 = y0 + width
    drawing.box("diff", x, y0, x + extent, y1)
    implant = "psdm" if pmos else "nsdm"
    drawing.box(implant, x - 0.125, y0 - 0.125, x + extent + 0.125, y1 + 0.125)
    if pmos:
        drawing.box("lvtn", x - 0.18, y0 - 0.18, x + extent + 0.18, y1 + 0.18)
    columns = []
    for k in range(fingers + 1):
        column_x = x + SOURCE_DRAIN / 2 + k * pitch
        net = nets[k % 2]
        drawing.column(column_x, y0, y1, net, even_y if k % 2 == 0 else odd_y)
        columns.append((net, column_x))
        if k < fingers:
            drawing.gate(column_x + pitch / 2, length, y0, y1, gate_net, gate_y)
            columns.append((gate_net, column_x + pitch / 2))
    heads = y0 - HEAD_DROP
    drawing.box("npc", x, heads - 0.185, x + extent, heads + 0.185)
    tap_x = x + extent + 0.5 + TAP_WIDTH / 2 if tap[1] == "right" else x - 0.5 - TAP_WIDTH / 2
    drawing.column(tap_x, y0, max(y1, y0 + 0.42), "tap", tap_y, tap=tap[0])
    return columns, tap_x, x + extent


def kit_pin(drawing, x, y, track_y):
    """Contact a kit cell's li pin up to met2 and run met2 to track_y."""
    drawing.square("mcon", x, y, CONTACT)
    drawing.pad("met1", x, y)
    drawing.via(x, y)
    drawing.pad("met2", x, y)
    drawing.wire("met2", x, y, x, track_y, 0.3)


def rails(drawing, vss_x, vss_end, vdd_end, well_end):
    """Run the kit cells' rails and well across the row from the first tap, take vdd down
    to the bottom edge beside it, and label vss, which comes down at vss_x, and vdd."""
    drawing.box("met1", vss_x - 0.3, -0.24, vss_end, 0.24)
    drawing.box("met1", DRIVER_X - 0.1, 2.48, vdd_end, 2.96)
    drawing.box("nwell", DRIVER_X - 0.19, 1.305, well_end, 2.91)
    vdd_x = DRIVER_X + 0.23
    drawing.via(vdd_x, 2.72)
    drawing.wire("met2", vdd_x, 2.72, vdd_x, BOTTOM_EDGE, 0.3)
    drawing.label("vss", "met2", vss_x, BOTTOM_EDGE + 0.15)
    drawing.label("vdd", "met2", vdd_x, BOTTOM_EDGE + 0.15)


def driver(drawing, cells, bit, x, tracks, taken):
    """One bit: tap, inverter and buffer at the bottom, pull-down, then pull-up in the VREF well."""
    fingers, finger_w, nfet_w = DRIVERS[bit]
    drawing.place(cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], x, 0)
    drawing.place(cells["sky130_fd_sc_hd__inv_1"], x + 0.46, 0)
    drawing.place(cells["sky130_fd_sc_hd__buf_1"], x + 1.84, 0)
    kit_pin(drawing, x + 0.46 + 0.445, 1.195, BOTTOM_EDGE)
    drawing.label(f"ref{bit}", "met2", x + 0.905, BOTTOM_EDGE + 0.15)
    kit_pin(drawing, x + 1.84 + 0.275, 1.17, BOTTOM_EDGE)
    drawing.label(f"gnd{bit}", "met2", x + 2.115, BOTTOM_EDGE + 0.15)
    pgate_x = x + 0.46 + 0.905
    kit_pin(drawing, pgate_x, 1.9, P_GATE)
    ngate_x = x + 1.84 + 1.205
    kit_pin(drawing, ngate_x, 1.2, N_GATE)

    # Draw the pull-down, drain on the left, vss tap on the right
    plate = f"plate{bit}"
    columns, tap_x, right = device(drawing, x + 3.6, N_DIFF, nfet_w, NFET_L, 1, [plate, "vss"], "ngate",
                                   (N_DRAIN, N_SOURCE, N_GATE, N_SOURCE), ("psdm", "right"), False)
    gates = [cx for net, cx in columns if net == "ngate"]
    drawing.wire("met2", ngate_x, N_GATE, max(gates), N_GATE, 0.26)
    sources = [cx for net, cx in columns if net == "vss"] + [tap_x]
    drawing.wire("met2", min(sources), N_SOURCE, max(sources), N_SOURCE, 0.26)
    drawing.wire("met2", tap_x, N_SOURCE, tap_x, 0, 0.26)
    drawing.via(tap_x, 0)
    drains = [cx for net, cx in columns if net == plate]

    # Draw the pull-up, vref tap on the left
    columns, ntap_x, p_right = device(drawing, x + 2.4, P_DIFF, finger_w, PFET_L, fingers, ["vref", plate],
                                      "pgate", (P_SOURCE, P_DRAIN, P_GATE, P_SOURCE), ("nsdm", "left"), True)
    gates = [cx for net, cx in columns if net == "pgate"]
    drawing.wire("met2", pgate_x, P_GATE, max(gates), P_GATE, 0.26)
    sources = [cx for net, cx in columns if net == "vref"] + [ntap_x]
    drawing.wire("met2", min(sources), P_SOURCE, max(sources), P_SOURCE, 0.3)
    for source_x in sources:
        drawing.via2(source_x, P_SOURCE)

    # Join both drains on one riser up to the channel track, clear of the lines from the array
    riser = max(right, p_right) + 0.6
    while any(abs(riser - line_x) < 0.9 for line_x in taken):
        riser += 0.5
    p_drains = [cx for net, cx in columns if net == plate]
    drawing.wire("met2", min(drains), N_DRAIN, riser, N_DRAIN, 0.26)
    drawing.wire("met2", min(p_drains), P_DRAIN, riser, P_DRAIN, 0.26)
    drawing.wire("met2", riser, N_DRAIN, riser, RISER_SWITCH, 0.4)
    drawing.via(riser, RISER_SWITCH)
    drawing.wire("met1", riser, RISER_SWITCH, riser, tracks[plate], 0.4)
    drawing.via(riser, tracks[plate])
    return ntap_x, p_right, riser


def reset_switch(drawing, cells, x, top_x, top_y):
    """Reset buffer and nfet, its drain stacked up to the top-plate wire in met4."""
    drawing.place(cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], x, 0)
    drawing.place(cells["sky130_fd_sc_hd__buf_1"], x + 0.46, 0)
    kit_pin(drawing, x + 0.46 + 0.275, 1.17, BOTTOM_EDGE)
    drawing.label("reset", "met2", x + 0.735, BOTTOM_EDGE + 0.15)
    gate_x = x + 0.46 + 1.205
    # Keep the drain just under the dummy ring, since the wire from it to the top plate
    # counts fully in the top-plate parasitic
    diff_y = capm_y(-1) - RIM - OUTER - 0.65 - RESET_W - 0.9
    gate_y = diff_y - 1.0
    kit_pin(drawing, gate_x, 1.2, gate_y)
    stack_y, source_y = diff_y + RESET_W + 0.9, diff_y + RESET_W + 0.5
    columns, tap_x, _ = device(drawing, top_x - SOURCE_DRAIN / 2, diff_y, RESET_W, RESET_L, 1,
                                   ["top", "vss"], "reset_gate", (stack_y, source_y, gate_y, source_y),
                                   ("psdm", "right"), False)
    drain_x = min(cx for net, cx in columns if net == "top")
    source_x = max(cx for net, cx in columns if net == "vss")
    gates = [cx for net, cx in columns if net == "reset_gate"]
    drawing.wire("met2", gate_x, gate_y, max(gates), gate_y, 0.26)
    drawing.wire("met2", source_x, source_y, tap_x, source_y, 0.26)
    drawing.wire("met2", tap_x, source_y, tap_x, 0, 0.26)
    drawing.via(tap_x, 0)

    # Stack the drain up to met4 and run it up to the bottom row strip
    drawing.pad("met2", drain_x, stack_y, 0.4)
    drawing.via2(drain_x, stack_y)
    drawing.pad("met3", drain_x, stack_y, 0.5)
    drawing.via3(drain_x, stack_y)
    drawing.wire("met4", drain_x, stack_y, top_x, top_y, WIRE)


def main():
    parser = argparse.ArgumentParser(description="Draw the capacitor array")
    parser.add_argument("--output", default=str(ROOT / "build/gds/dac_array.gds"))
    args = parser.parse_args()

    # Check the unit counts and the point symmetry
    rows = grid()
    counts = {}
    for bits in rows:
        for bit in bits:
            counts[bit] = counts.get(bit, 0) + 1
    for bit in range(8):
        assert counts[bit] == 2 ** bit, f"bit {bit}: {counts[bit]} units"
    for row in range(SIZE):
        for column in range(SIZE):
            mirror = rows[SIZE - 1 - row][SIZE - 1 - column]
            assert rows[row][column] == mirror or {rows[row][column], mirror} == {0, "t"}, (row, column)

    # Draw units, dummies, bottom plates and the top plate, with the reset wire in a gap near the corner
    drawing = Array("dac_array")
    reset_x = capm_x(SIZE - 3) + UNIT + GAP / 2
    drawing.units(rows)
    drawing.dummy_ring(reset_x)
    tracks = channel_tracks()
    lines = drawing.bottom_plates(rows, tracks)
    top_y = drawing.top_plate(rows, reset_x)
    print(f"array: {SIZE} x {SIZE} units and a ring of dummies, pitch {PITCH:.2f} um, "
          f"{len(lines)} bottom-plate lines")

    # Draw the drivers along the bottom edge, MSB nearest the VREF pin
    cells = kit_cells(KIT)
    vss_drop = 1.0
    ring_x = capm_x(3) + UNIT + GAP / 2
    x = DRIVER_X
    risers = {}
    wells = []
    for bit in range(7, -1, -1):
        ntap_x, right, riser = driver(drawing, cells, bit, x, tracks, [line[1] for line in lines] + [ring_x])
        risers[f"plate{bit}"] = riser
        wells.append((ntap_x, right))
        x += SLICE
    taken = [line_x for _, line_x, _ in lines] + [ring_x]
    assert all(abs(riser - line_x) > 0.65 for riser in risers.values() for line_x in taken), "riser on a line"

    # Draw the VREF well, bus and pin
    left = min(a for a, _ in wells) - TAP_WIDTH / 2 - 0.35
    right = max(b for _, b in wells) + 0.35
    drawing.box("nwell", left, P_DIFF - 0.35, right, P_DIFF + max(d[1] for d in DRIVERS.values()) + 0.35)
    drawing.box("met3", left, VREF_BUS[0], right, VREF_BUS[1])
    strap = (DRIVER_X - 3.4, DRIVER_X - 0.4)
    drawing.box("met3", strap[0], BOTTOM_EDGE, strap[1], VREF_BUS[1])
    drawing.box("met3", strap[0], VREF_BUS[0], left, VREF_BUS[1])
    drawing.label("vref", "met3", sum(strap) / 2, BOTTOM_EDGE + 0.3)

    # Place the reset switch under its wire
    reset_cells = reset_x - 6.0
    reset_switch(drawing, cells, reset_cells, reset_x, top_y)

    # Run the channel tracks, and tie vss to the dummies, the termination and the rail
    ends = {}
    for net, line_x, _ in lines:
        ends.setdefault(net, []).append(line_x)
    for net, riser in risers.items():
        ends[net].append(riser)
    ends.setdefault("vss", []).extend([vss_drop, ring_x])
    for net, xs in ends.items():
        drawing.wire("met2", min(xs), tracks[net], max(xs), tracks[net], 0.4)
    drawing.via2(ring_x, tracks["vss"])
    drawing.wire("met2", vss_drop, tracks["vss"], vss_drop, BOTTOM_EDGE, 0.3)
    drawing.via(vss_drop, 0)

    # Tie the lower right dummies to the rail, since the reset wire cuts them off the ring
    corner_x = capm_x(SIZE) + UNIT + RIM + OUTER / 2
    corner_y = capm_y(-1) + UNIT / 2
    drawing.via2(corner_x, corner_y)
    drawing.pad("met2", corner_x, corner_y, 0.4)
    drawing.wire("met2", corner_x, corner_y, corner_x, 0, 0.3)
    drawing.via(corner_x, 0)

    # Run the rails and the kit cells' well across the row, and take vdd down beside the first tap
    rails(drawing, vss_drop, corner_x + 0.3, reset_cells + 1.84 + 0.1, reset_cells + 1.84 + 0.19)

    write(drawing, args.output)


if __name__ == "__main__":
    main()
