#!/usr/bin/env python3
# Capacitor array layout

import argparse
import pathlib
import re

from shapes import CONTACT, HEAD_DROP, SOURCE_DRAIN, TAP_WIDTH, Drawing, kit_cells, snap, write

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Unit and termination sides, read from the netlist so that the two never differ
NETLIST = (ROOT / "spice/dac_array.spice").read_text()
UNIT = float(re.search(r"^xunit7_0 .* w=(\S+)", NETLIST, re.M).group(1))
TERM = float(re.search(r"^xtermination .* w=(\S+)", NETLIST, re.M).group(1))

# Unit grid, from the MIM rules with some margin: met3 surrounds capm by 0.14 um, and
# a bottom plate keeps 1.2 um from the next one (1.34 um from its capm)
RIM = 0.15
GAP = 1.5
PITCH = UNIT + GAP
# Rows 7 and 8 stand further apart, for the via2 tabs of their single units
MIDDLE = 0.4
SIZE = 16
X0, Y0 = 1.5, 19.0
STRIP = 0.4
OUTER = 1.0

# Full rows from the bottom up to the middle, mirrored above it
HALF_ROWS = [7, 6, 7, 5, 7, 6, 7]

# The two middle rows: bit of each unit, point-symmetric about the centre, bit 0 and
# the termination ("t") at the centre
MIDDLE_ROWS = [
    [4, 4, 4, 4, 3, 3, 2, 0, 1, 2, 3, 3, 4, 4, 4, 4],
    [4, 4, 4, 4, 3, 3, 2, 1, "t", 2, 3, 3, 4, 4, 4, 4],
]

# Bottom-plate lines under the array: full-row bits in the gaps right of the listed column,
# middle-row plates under a column's units at an offset from its left edge
GAP_LINES = {7: [(1, 0.35), (2, 0.0)], 6: [(0, 0.0)], 5: [(1, -0.35)]}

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
TRACK_PITCH = 0.7

KIT = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]


def capm_x(column):
    return X0 + (column + 1) * PITCH


def capm_y(row):
    return Y0 + (row + 1) * PITCH + (MIDDLE if row >= 8 else 0)


def grid():
    """Bit of every unit position, rows 0 to 15 from the bottom."""
    rows = [[bit] * SIZE for bit in HALF_ROWS] + MIDDLE_ROWS + [[bit] * SIZE for bit in reversed(HALF_ROWS)]
    return rows


def plates(rows):
    """Bottom-plate rectangles in unit positions: (net, row0, row1, col0, col1)."""
    found = []
    for row, bits in enumerate(rows):
        if row in (7, 8):
            continue
        found.append((f"plate{bits[0]}", row, row, 0, SIZE - 1))
    # Merge the middle rows where both hold the same bit, column runs otherwise
    column = 0
    while column < SIZE:
        low, high = MIDDLE_ROWS[0][column], MIDDLE_ROWS[1][column]
        end = column
        while (end + 1 < SIZE and MIDDLE_ROWS[0][end + 1] == low and MIDDLE_ROWS[1][end + 1] == high
               and low == high):
            end += 1
        if low == high:
            found.append((f"plate{low}", 7, 8, column, end))
        else:
            for row, bit in ((7, low), (8, high)):
                found.append(("vss" if bit == "t" else f"plate{bit}", row, row, column, column))
        column = end + 1
    return found


def rectangle(row0, row1, col0, col1, margin):
    return (capm_x(col0) - margin, capm_y(row0) - margin, capm_x(col1) + UNIT + margin, capm_y(row1) + UNIT + margin)


class Array(Drawing):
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

    def units(self, rows):
        for row in range(-1, SIZE + 1):
            for column in range(-1, SIZE + 1):
                inside = 0 <= row < SIZE and 0 <= column < SIZE
                if inside and rows[row][column] == "t":
                    x = capm_x(column) + (UNIT - TERM) / 2
                    y = capm_y(row) + (UNIT - TERM) / 2
                    self.box("capm", x, y, x + TERM, y + TERM)
                    self.box("met3", x - RIM, y - RIM, x + TERM + RIM, y + TERM + RIM)
                else:
                    self.box("capm", capm_x(column), capm_y(row), capm_x(column) + UNIT, capm_y(row) + UNIT)

    def top_plate(self, rows):
        """Row strips in met4 over the units, joined by a spine over the last column."""
        for row in range(SIZE):
            y = capm_y(row) + UNIT / 2
            right = capm_x(SIZE) - GAP / 2 if row == 0 else capm_x(SIZE - 1) + UNIT - 1.0
            self.wire("met4", capm_x(0) + 1.0, y, right, y, STRIP)
            for column in range(SIZE):
                centre = capm_x(column) + UNIT / 2
                offsets = (0.0,) if rows[row][column] == "t" else (-1.0, 0.0, 1.0)
                for offset in offsets:
                    self.via3(centre + offset, y)
        spine = capm_x(SIZE - 1) + UNIT / 2
        self.wire("met4", spine, capm_y(0) + UNIT / 2, spine, capm_y(SIZE - 1) + UNIT / 2, STRIP)

        # Take the top plate out at the middle of the right edge, between two dummies
        middle = (capm_y(7) + UNIT + capm_y(8)) / 2
        edge = capm_x(SIZE) + UNIT + RIM + OUTER
        self.wire("met4", spine, middle, edge - STRIP / 2, middle, STRIP)
        self.label("top", "met4", edge - 0.3, middle)
        return capm_x(SIZE) - GAP / 2, capm_y(0) + UNIT / 2

    def dummy_ring(self):
        """Dummies on vss: met3 joined along each side, top plates tied to it on the outer side."""
        low, high = -1, SIZE
        margin = RIM
        sides = [
            (low, low, low, SIZE - 1, "down"),
            (high, high, low, high, "up"),
            (low, high, low, low, "left"),
            (low, 7, high, high, "right"),
            (8, high, high, high, "right"),
        ]
        for row0, row1, col0, col1, outward in sides:
            x0, y0, x1, y1 = rectangle(row0, row1, col0, col1, margin)
            if outward == "down":
                y0 -= OUTER
            elif outward == "up":
                y1 += OUTER
            elif outward == "left":
                x0 -= OUTER
            else:
                x1 += OUTER
            self.box("met3", x0, y0, x1, y1)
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
                self.wire("met4", a, b, c, d, STRIP)
                self.via3(a, b)
                self.via3(c, d)

    def bottom_plates(self, rows, tracks):
        """Bottom plates, their via2s and their met2 lines down to the channel tracks."""
        lines = []
        for net, row0, row1, col0, col1 in plates(rows):
            if net != "vss":
                self.box("met3", *rectangle(row0, row1, col0, col1, RIM))
            if row0 == row1 and row0 not in (7, 8):
                continue
            # Middle-row plates: one via2 in the middle gap, one line under the units below
            column = col0 + (col1 - col0) // 2 if col1 > col0 else col0
            single = row0 == row1
            offset = 2.3 if (row0 == 7) == (column < SIZE // 2) else 4.3
            x = capm_x(column) + offset
            if single and row0 == 7:
                y = capm_y(7) + UNIT + 0.25
                self.box("met3", x - 0.25, capm_y(7) + UNIT - 0.05, x + 0.25, y + 0.2)
            elif single:
                y = capm_y(8) - 0.25
                if net == "vss":
                    # The termination's plate is smaller: reach the tab in met3 down its middle
                    self.box("met3", x - 0.25, y - 0.2, x + 0.25, capm_y(8) + (UNIT - TERM) / 2)
                else:
                    self.box("met3", x - 0.25, y - 0.2, x + 0.25, capm_y(8) + 0.05)
            else:
                y = (capm_y(7) + UNIT + capm_y(8)) / 2
            self.via2(x, y)
            lines.append((net, x, y, 0.4))

        # Full-row plates: gap lines with a via2 at each row of their bit
        for bit, places in GAP_LINES.items():
            for column, offset in places:
                x = capm_x(column) + UNIT + GAP / 2 + offset
                top = 0
                for row in range(SIZE):
                    if row not in (7, 8) and rows[row][0] == bit:
                        self.via2(x, capm_y(row) + UNIT / 2)
                        top = capm_y(row) + UNIT / 2
                lines.append((f"plate{bit}", x, top, 0.4))

        for net, x, y, width in lines:
            self.pad("met2", x, y, 0.4)
            self.wire("met2", x, y, x, tracks[net], width)
            self.via(x, tracks[net])
            self.pad("met1", x, tracks[net], 0.4)
        return lines


def channel_tracks():
    """Met1 tracks under the bottom dummy row, vss lowest."""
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


def driver(drawing, cells, bit, x, tracks, taken):
    """One bit: tap, inverter and buffer at the bottom, pull-down, then pull-up in the VREF well."""
    fingers, finger_w, nfet_w = DRIVERS[bit]
    drawing.place(cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], x, 0)
    drawing.place(cells["sky130_fd_sc_hd__inv_1"], x + 0.46, 0)
    drawing.place(cells["sky130_fd_sc_hd__buf_1"], x + 1.84, 0)
    kit_pin(drawing, x + 0.46 + 0.445, 1.195, -0.6)
    drawing.label(f"ref{bit}", "met2", x + 0.905, -0.45)
    kit_pin(drawing, x + 1.84 + 0.275, 1.17, -0.6)
    drawing.label(f"gnd{bit}", "met2", x + 2.115, -0.45)
    pgate_x = x + 0.46 + 0.905
    kit_pin(drawing, pgate_x, 1.9, P_GATE)
    ngate_x = x + 1.84 + 1.205
    kit_pin(drawing, ngate_x, 1.2, N_GATE)

    # Pull-down, drain on the left, vss tap on the right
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

    # Pull-up, vref tap on the left
    columns, ntap_x, p_right = device(drawing, x + 2.4, P_DIFF, finger_w, PFET_L, fingers, ["vref", plate],
                                      "pgate", (P_SOURCE, P_DRAIN, P_GATE, P_SOURCE), ("nsdm", "left"), True)
    gates = [cx for net, cx in columns if net == "pgate"]
    drawing.wire("met2", pgate_x, P_GATE, max(gates), P_GATE, 0.26)
    sources = [cx for net, cx in columns if net == "vref"] + [ntap_x]
    drawing.wire("met2", min(sources), P_SOURCE, max(sources), P_SOURCE, 0.3)
    for source_x in sources:
        drawing.via2(source_x, P_SOURCE)

    # Plate: both drains to one met2 riser, up to the channel track
    # Step the riser clear of the bottom-plate lines that come down from the array
    riser = max(right, p_right) + 0.6
    while any(abs(riser - line_x) < 0.9 for line_x in taken):
        riser += 0.5
    p_drains = [cx for net, cx in columns if net == plate]
    drawing.wire("met2", min(drains), N_DRAIN, riser, N_DRAIN, 0.26)
    drawing.wire("met2", min(p_drains), P_DRAIN, riser, P_DRAIN, 0.26)
    drawing.wire("met2", riser, N_DRAIN, riser, tracks[plate], 0.4)
    drawing.via(riser, tracks[plate])
    drawing.pad("met1", riser, tracks[plate], 0.4)
    return ntap_x, p_right, riser


def reset_switch(drawing, cells, x, top_x, top_y):
    """Reset buffer and nfet, its drain stacked up to the top-plate wire in met4."""
    drawing.place(cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], x, 0)
    drawing.place(cells["sky130_fd_sc_hd__buf_1"], x + 0.46, 0)
    kit_pin(drawing, x + 0.46 + 0.275, 1.17, -0.6)
    drawing.label("reset", "met2", x + 0.735, -0.45)
    gate_x = x + 0.46 + 1.205
    gate_y, diff_y = 13.0, 14.0
    kit_pin(drawing, gate_x, 1.2, gate_y)
    stack_y, source_y = diff_y + RESET_W + 0.9, diff_y + RESET_W + 0.5
    columns, tap_x, right = device(drawing, top_x - SOURCE_DRAIN / 2, diff_y, RESET_W, RESET_L, 1,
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
    drawing.wire("met4", drain_x, stack_y, top_x, top_y, STRIP)
    return right + 0.6


def main():
    parser = argparse.ArgumentParser(description="Draw the capacitor array")
    parser.add_argument("--output", default=str(ROOT / "build/gds/dac_array.gds"))
    args = parser.parse_args()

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

    # Draw units, dummies, bottom plates and the top plate
    drawing = Array("dac_array")
    drawing.units(rows)
    drawing.dummy_ring()
    tracks = channel_tracks()
    lines = drawing.bottom_plates(rows, tracks)
    top_x, top_y = drawing.top_plate(rows)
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
    row_end = x
    taken = [line_x for _, line_x, _, _ in lines] + list(risers.values()) + [ring_x]
    taken.sort()
    assert all(b - a > 0.65 for a, b in zip(taken, taken[1:])), "riser on a bottom-plate line"

    # VREF well, bus and pin
    left = min(a for a, _ in wells) - TAP_WIDTH / 2 - 0.35
    right = max(b for _, b in wells) + 0.35
    drawing.box("nwell", left, P_DIFF - 0.35, right, P_DIFF + max(d[1] for d in DRIVERS.values()) + 0.35)
    drawing.box("met3", left, VREF_BUS[0], right, VREF_BUS[1])
    strap = (DRIVER_X - 3.4, DRIVER_X - 0.4)
    drawing.box("met3", strap[0], -0.6, strap[1], VREF_BUS[1])
    drawing.box("met3", strap[0], VREF_BUS[0], left, VREF_BUS[1])
    drawing.label("vref", "met3", sum(strap) / 2, -0.3)

    # Reset switch under the gap right of the last column
    reset_x = top_x - 6.0
    reset_switch(drawing, cells, reset_x, top_x, top_y)

    # Channel tracks, vss tied to the dummies, the termination and the rail
    ends = {}
    for net, line_x, _, _ in lines:
        ends.setdefault(net, []).append(line_x)
    for net, riser in risers.items():
        ends[net].append(riser)
    ends.setdefault("vss", []).extend([vss_drop, ring_x])
    for net, xs in ends.items():
        drawing.wire("met1", min(xs), tracks[net], max(xs), tracks[net], 0.4)
    drawing.pad("met2", ring_x, tracks["vss"], 0.4)
    drawing.via2(ring_x, tracks["vss"])
    drawing.via(ring_x, tracks["vss"])
    drawing.wire("met2", vss_drop, tracks["vss"], vss_drop, 0, 0.3)
    drawing.via(vss_drop, tracks["vss"])
    drawing.via(vss_drop, 0)

    # The lower right dummies are cut off from the ring by the reset wire: tie them to the rail
    corner_x = capm_x(SIZE) + UNIT + RIM + OUTER / 2
    corner_y = capm_y(-1) + UNIT / 2
    drawing.via2(corner_x, corner_y)
    drawing.pad("met2", corner_x, corner_y, 0.4)
    drawing.wire("met2", corner_x, corner_y, corner_x, 0, 0.3)
    drawing.via(corner_x, 0)

    # Rails across the row, with the kit cells' well
    rail_end = corner_x + 0.3
    drawing.box("met1", vss_drop - 0.3, -0.24, rail_end, 0.24)
    drawing.box("met1", DRIVER_X - 0.1, 2.48, reset_x + 1.84 + 0.1, 2.96)
    drawing.box("nwell", DRIVER_X - 0.19, 1.305, reset_x + 1.84 + 0.19, 2.91)
    drawing.label("vss", "met1", vss_drop, 0)
    drawing.label("vdd", "met1", DRIVER_X + 0.23, 2.72)

    write(drawing, args.output)


if __name__ == "__main__":
    main()
