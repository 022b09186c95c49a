#!/usr/bin/env python3
# LSB capacitors on Y

import argparse
import pathlib

from dac_array import (BOTTOM_EDGE, DRIVER_X, GAP, MESH, N_DIFF, N_DRAIN, N_GATE, N_SOURCE, NFET_L, P_DIFF, P_DRAIN,
                       P_GATE, P_SOURCE, PFET_L, RIM, SKIRT_IN, SLICE, UNIT, VREF_BUS, Metals, device, kit_pin, rails)
from shapes import TAP_WIDTH, kit_cells, snap, write

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Capacitor sides, in um; lvs holds them to the netlist
HALF = 4.62
QUARTER = 3.21
TRIM = 4.62


# The mesh and the skirts of the array's unit, scaled by each side against the unit's:
# mesh width, skirt beyond the plate and mesh arm beyond the capacitor
def scaled(side):
    scale = side / UNIT
    return MESH * scale, GAP / 2 * scale, GAP / 2 * scale

WIRE = 0.4

# Drivers, one slice each from the left (trim, half, quarter), with the array's lengths,
# slice, row heights and VREF bus; both devices are as narrow as the kit allows
PFET_W = NFET_W = 0.42

# Capacitor centres, level, clear of the VREF bus
CENTRE_Y = 22.0
CENTRE_X = 3.8

INVERTER = "sky130_fd_sc_hd__inv_1"
BUFFER = "sky130_fd_sc_hd__buf_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def driver(drawing, cells, plate, x, ports):
    """One plate's driver: tap and kit cells at the bottom, pull-down, pull-up in the VREF
    well, and a met2 riser from both drains; gives the n-tap, the pull-up's right end and
    the riser."""
    drawing.place(cells[TAP], x, 0)
    if plate == "trim":
        # One buffer drives both gates, so that the plate follows sample inverted
        drawing.place(cells[BUFFER], x + 0.46, 0)
        kit_pin(drawing, x + 0.46 + 0.275, 1.17, BOTTOM_EDGE)
        drawing.label(ports[0], "met2", x + 0.735, BOTTOM_EDGE + 0.15)
        pgate_x = ngate_x = x + 0.46 + 1.205
        kit_pin(drawing, pgate_x, 1.2, P_GATE)
    else:
        drawing.place(cells[INVERTER], x + 0.46, 0)
        drawing.place(cells[BUFFER], x + 1.84, 0)
        kit_pin(drawing, x + 0.46 + 0.445, 1.195, BOTTOM_EDGE)
        drawing.label(ports[0], "met2", x + 0.905, BOTTOM_EDGE + 0.15)
        kit_pin(drawing, x + 1.84 + 0.275, 1.17, BOTTOM_EDGE)
        drawing.label(ports[1], "met2", x + 2.115, BOTTOM_EDGE + 0.15)
        pgate_x = x + 0.46 + 0.905
        kit_pin(drawing, pgate_x, 1.9, P_GATE)
        ngate_x = x + 1.84 + 1.205
        kit_pin(drawing, ngate_x, 1.2, N_GATE)

    # Draw the pull-down, drain on the left, vss tap on the right
    columns, tap_x, right = device(drawing, x + 3.6, N_DIFF, NFET_W, NFET_L, 1, [plate, "vss"], "ngate",
                                   (N_DRAIN, N_SOURCE, N_GATE, N_SOURCE), ("psdm", "right"), False)
    columns = dict(columns)
    drawing.wire("met2", ngate_x, N_GATE, columns["ngate"], N_GATE, 0.26)
    drawing.wire("met2", columns["vss"], N_SOURCE, tap_x, N_SOURCE, 0.26)
    drawing.wire("met2", tap_x, N_SOURCE, tap_x, 0, 0.26)
    drawing.via(tap_x, 0)
    drain = columns[plate]

    # Draw the pull-up, vref tap on the left
    columns, ntap_x, p_right = device(drawing, x + 2.4, P_DIFF, PFET_W, PFET_L, 1, ["vref", plate], "pgate",
                                      (P_SOURCE, P_DRAIN, P_GATE, P_SOURCE), ("nsdm", "left"), True)
    columns = dict(columns)
    drawing.wire("met2", pgate_x, P_GATE, columns["pgate"], P_GATE, 0.26)
    drawing.wire("met2", ntap_x, P_SOURCE, columns["vref"], P_SOURCE, 0.3)
    for source_x in (ntap_x, columns["vref"]):
        drawing.via2(source_x, P_SOURCE)

    # Join both drains on one riser
    riser = max(right, p_right) + 0.6
    drawing.wire("met2", drain, N_DRAIN, riser, N_DRAIN, 0.26)
    drawing.wire("met2", columns[plate], P_DRAIN, riser, P_DRAIN, 0.26)
    return ntap_x, p_right, riser


def capacitor(drawing, side, centre_x, riser_x):
    """MIM with its met3 plate, met2 skirts all round, a via2 tab below, and a met4 cross
    over its centre; the riser comes up into the bottom skirt. Gives the cross's ends."""
    x0, y0 = snap(centre_x - side / 2), snap(CENTRE_Y - side / 2)
    x1, y1 = x0 + side, y0 + side
    drawing.box("capm", x0, y0, x1, y1)
    plate = (x0 - RIM, y0 - RIM, x1 + RIM, y1 + RIM)
    drawing.box("met3", *plate)

    # Skirts under the plate's edges and out into the gap around it
    a0, b0, a1, b1 = plate
    mesh, out, arm = scaled(side)
    drawing.box("met2", a0 - out, b0 - out, a1 + out, b0 + SKIRT_IN)
    drawing.box("met2", a0 - out, b1 - SKIRT_IN, a1 + out, b1 + out)
    drawing.box("met2", a0 - out, b0 - out, a0 + SKIRT_IN, b1 + out)
    drawing.box("met2", a1 - SKIRT_IN, b0 - out, a1 + out, b1 + out)

    # Tie the skirts to the plate by a met3 tab below the capacitor
    tab_x = snap(centre_x)
    drawing.box("met3", tab_x - 0.25, y0 - 0.45, tab_x + 0.25, y0 + 0.05)
    drawing.via2(tab_x, y0 - 0.25)
    drawing.wire("met2", riser_x, N_DRAIN, riser_x, b0 - out + 0.2, 0.4)

    # Draw the cross and its via3s
    drawing.wire("met4", x0 - arm, CENTRE_Y, x1 + arm, CENTRE_Y, mesh)
    drawing.wire("met4", centre_x, y0 - arm, centre_x, y1 + arm, mesh)
    offsets = (-1.0, 0.0, 1.0) if side > 4.0 else (0.0,)
    for offset in offsets:
        drawing.via3(centre_x + offset, CENTRE_Y)
    return x0 - arm, x1 + arm, b1 + out


def main():
    parser = argparse.ArgumentParser(description="Draw the LSB capacitors on Y")
    parser.add_argument("--output", default=str(ROOT / "build/gds/lsb_array.gds"))
    args = parser.parse_args()

    drawing = Metals("lsb_array")
    cells = kit_cells([INVERTER, BUFFER, TAP])

    # Draw the three drivers and their capacitors above them
    slices = [("trim", TRIM, ("sample",)), ("plate1", HALF, ("ref1", "gnd1")), ("plate0", QUARTER, ("ref0", "gnd0"))]
    wells, ends = [], []
    for index, (plate, side, ports) in enumerate(slices):
        x = DRIVER_X + index * SLICE
        ntap_x, right, riser = driver(drawing, cells, plate, x, ports)
        wells.append((ntap_x, right))
        ends.append(capacitor(drawing, side, x + CENTRE_X, riser))
        print(f"{plate}: {side:g} um square over the slice at x = {x:g} um")

    # Join the crosses and take the top plate out at the right edge
    right_edge = DRIVER_X + len(slices) * SLICE
    drawing.wire("met4", ends[0][0], CENTRE_Y, right_edge - WIRE / 2, CENTRE_Y, WIRE)
    drawing.label("top", "met4", right_edge - 0.3, CENTRE_Y)

    # Draw the VREF well, bus and pin
    left = min(a for a, _ in wells) - TAP_WIDTH / 2 - 0.35
    right = max(b for _, b in wells) + 0.35
    drawing.box("nwell", left, P_DIFF - 0.35, right, P_DIFF + PFET_W + 0.35)
    drawing.box("met3", left, VREF_BUS[0], right, VREF_BUS[1])
    strap = (DRIVER_X - 3.4, DRIVER_X - 0.4)
    drawing.box("met3", strap[0], BOTTOM_EDGE, strap[1], VREF_BUS[1])
    drawing.box("met3", strap[0], VREF_BUS[0], left, VREF_BUS[1])
    drawing.label("vref", "met3", sum(strap) / 2, BOTTOM_EDGE + 0.3)

    # Run the rails and the kit cells' well across the row, and take vss and vdd down to the bottom edge
    vss_x = 1.0
    rails(drawing, vss_x, right_edge, right_edge, right_edge)
    drawing.via(vss_x, 0)
    drawing.wire("met2", vss_x, 0, vss_x, BOTTOM_EDGE, 0.3)

    write(drawing, args.output)


if __name__ == "__main__":
    main()
