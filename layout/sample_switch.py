#!/usr/bin/env python3
# Sampling switch layout

import argparse
import pathlib

from shapes import CONTACT, ENDCAP, HEAD_DROP, SOURCE_DRAIN, TAP_WIDTH, Drawing, kit_cells, snap, write

ROOT = pathlib.Path(__file__).resolve().parent.parent

INVERTER = "sky130_fd_sc_hd__inv_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# Devices: finger width, length, and the nets of their strips from the left, in um
# Top takes the middle strip only, so its junction is half that of vin
# The pfet keeps fingers of 6 um, since fingers of 3 um raised the pedestal at VIN = 0.8 V
PMOS = (6.0, 0.35, ["vin", "top", "vin"])
NMOS = (1.5, 0.5, ["vin", "top", "vin"])

# Kit cells, one row mirrored so that vdd runs along the bottom edge
ROW_HEIGHT = 2.72
TAP_CELL_WIDTH = 0.46
INVERTER_WIDTH = 1.38
PIN_A = 0.445
PIN_Y = 0.905
PIN_HEIGHT = 1.53

# Placement, with the p-diffusion's lower left corner at x = 0
DIFFUSION_BOTTOM = 4.8
WELL_MARGIN = 0.35
TAP_GAP = 0.5
WELL_TO_NDIFF = 0.6
RING_CLEAR = 0.6
RING_BOTTOM = 3.2
TOP_TRACK = 0.3
VIN_TRACK = 0.8
JOG = 3.95
STRAPS = (0.6, 2.6)


def pad(drawing, x, y):
    """Met1 landing for an mcon and a via1 stacked at one point."""
    drawing.box("met1", x - 0.14, y - 0.17, x + 0.14, y + 0.17)


def via_stack(drawing, x, y):
    """Li to met2 at one point."""
    drawing.square("mcon", x, y, CONTACT)
    pad(drawing, x, y)
    drawing.via(x, y)


def met2_line(drawing, points):
    """Met2 path of 0.26 um through the given corners, with via-sized ends."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        drawing.box("met2", min(x0, x1) - 0.13, min(y0, y1) - 0.16, max(x0, x1) + 0.13, max(y0, y1) + 0.16)


def draw_device(drawing, x0, y1, size, pmos, tracks):
    """Fingers hanging from y1, gate heads below joined on met1, strips taken up to their tracks."""
    width, length, nets = size
    y0 = y1 - width
    pitch = SOURCE_DRAIN + length
    x1 = x0 + len(nets) * SOURCE_DRAIN + (len(nets) - 1) * length
    implant = "psdm" if pmos else "nsdm"
    drawing.box("diff", x0, y0, x1, y1)
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if pmos:
        drawing.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # Draw the source and drain strips
    for k, net in enumerate(nets):
        drawing.column(x0 + SOURCE_DRAIN / 2 + k * pitch, y0, y1, net, tracks[net])

    # Draw the gate fingers, each with its head below the diffusion
    head = y0 - HEAD_DROP
    half = max(length / 2, 0.165)
    gates = [x0 + SOURCE_DRAIN + length / 2 + k * pitch for k in range(len(nets) - 1)]
    for x in gates:
        drawing.box("poly", x - length / 2, head, x + length / 2, y1 + ENDCAP)
        drawing.box("poly", x - half, head - 0.165, x + half, head + 0.165)
        drawing.square("licon", x, head, CONTACT)
        drawing.box("li", x - 0.115, head - 0.165, x + 0.115, head + 0.165)
        drawing.square("mcon", x, head, CONTACT)
    drawing.box("npc", x0, head - 0.185, x1, head + 0.185)
    # The bar runs 0.17 past the end heads, so that a via1 on an end head keeps 0.085 of met1 beyond it
    drawing.box("met1", gates[0] - 0.17, head - 0.145, gates[-1] + 0.17, head + 0.145)
    return x1, y0, head


def draw_well_tap(drawing, x, y0, y1, bottom):
    """N-tap strip on vref, its met1 run down to the bottom edge."""
    drawing.box("tap", x - TAP_WIDTH / 2, y0, x + TAP_WIDTH / 2, y1)
    drawing.box("nsdm", x - TAP_WIDTH / 2 - 0.125, y0 - 0.125, x + TAP_WIDTH / 2 + 0.125, y1 + 0.125)
    licons = drawing.contacts("licon", x, y0, y1, CONTACT, 0.17, 0.08)
    li0, li1 = licons[0] - 0.17, licons[-1] + 0.17
    drawing.box("li", x - 0.085, li0, x + 0.085, li1)
    mcons = drawing.contacts("mcon", x, li0, li1, CONTACT, 0.19, 0)
    drawing.box("met1", x - 0.13, bottom, x + 0.13, mcons[-1] + 0.145)


def main():
    parser = argparse.ArgumentParser(description="Draw the sampling switch")
    parser.add_argument("--output", default=str(ROOT / "build/gds/sample_switch.gds"))
    args = parser.parse_args()

    drawing = Drawing("sample_switch")
    kit = kit_cells([INVERTER, TAP])

    # Place the pfet in its own n-well on vref, tapped on the vin side
    top_y = DIFFUSION_BOTTOM + PMOS[0]
    tracks = {"top": top_y + TOP_TRACK, "vin": top_y + VIN_TRACK}
    p_right, p_bottom, p_head = draw_device(drawing, 0.0, top_y, PMOS, True, tracks)
    tap_x = -TAP_GAP - TAP_WIDTH / 2
    draw_well_tap(drawing, tap_x, p_bottom, top_y, -0.24)
    well = (tap_x - TAP_WIDTH / 2 - WELL_MARGIN, p_bottom - WELL_MARGIN, p_right + WELL_MARGIN, top_y + WELL_MARGIN)
    drawing.box("nwell", *well)
    print(f"pfet: {len(PMOS[2]) - 1} fingers of {PMOS[0]}/{PMOS[1]}, {p_right:.2f} um wide")

    # Place the nfet beside the well, tops level so that top's strips stay short
    n_left = well[2] + WELL_TO_NDIFF
    n_right, _, n_head = draw_device(drawing, n_left, top_y, NMOS, False, tracks)
    print(f"nfet: {len(NMOS[2]) - 1} fingers of {NMOS[0]}/{NMOS[1]}, {n_right - n_left:.2f} um wide")

    # Ring the pair with substrate taps
    inner = (well[0] - RING_CLEAR, RING_BOTTOM + TAP_WIDTH, n_right + 0.125 + RING_CLEAR,
             tracks["vin"] + 0.13 + RING_CLEAR)
    ring_low = drawing.ring(*inner)
    left_edge, right_edge = inner[0] - TAP_WIDTH, inner[2] + TAP_WIDTH

    # Run vin to the left edge and top to the right edge, both above the devices
    vin_xs = [k * (SOURCE_DRAIN + PMOS[1]) + SOURCE_DRAIN / 2 for k, net in enumerate(PMOS[2]) if net == "vin"]
    vin_xs += [n_left + k * (SOURCE_DRAIN + NMOS[1]) + SOURCE_DRAIN / 2 for k, net in enumerate(NMOS[2]) if net == "vin"]
    top_xs = [k * (SOURCE_DRAIN + PMOS[1]) + SOURCE_DRAIN / 2 for k, net in enumerate(PMOS[2]) if net == "top"]
    drawing.box("met2", left_edge, tracks["vin"] - 0.13, max(vin_xs) + 0.16, tracks["vin"] + 0.13)
    drawing.box("met2", min(top_xs) - 0.16, tracks["top"] - 0.13, right_edge, tracks["top"] + 0.13)

    # Place the tap cell and both inverters below the ring, mirrored
    row_x = 0.0
    drawing.place(kit[TAP], row_x, ROW_HEIGHT, mirror=True)
    first = row_x + TAP_CELL_WIDTH
    second = first + INVERTER_WIDTH
    drawing.place(kit[INVERTER], first, ROW_HEIGHT, mirror=True)
    drawing.place(kit[INVERTER], second, ROW_HEIGHT, mirror=True)
    row_right = second + INVERTER_WIDTH
    drawing.box("met1", row_x, -0.24, row_right, 0.24)
    drawing.box("met1", row_x, ROW_HEIGHT - 0.24, row_right, ROW_HEIGHT + 0.24)

    # Chain the inverters: sample to pgate, pgate to ngate
    sample_x, pgate_x = first + PIN_A, first + PIN_Y
    restore_x, ngate_x = second + PIN_A, second + PIN_Y
    via_stack(drawing, sample_x, PIN_HEIGHT)
    drawing.square("mcon", pgate_x, PIN_HEIGHT, CONTACT)
    drawing.square("mcon", restore_x, PIN_HEIGHT, CONTACT)
    drawing.box("met1", pgate_x - 0.145, PIN_HEIGHT - 0.145, restore_x + 0.145, PIN_HEIGHT + 0.145)
    via_stack(drawing, ngate_x, PIN_HEIGHT)

    # Take each gate line up to its device's heads, rising under the first gate rather than under top's strip
    pgate_drop = snap((pgate_x + restore_x) / 2)
    first_gate = SOURCE_DRAIN + PMOS[1] / 2
    drawing.via(pgate_drop, PIN_HEIGHT)
    drawing.via(first_gate, p_head)
    met2_line(drawing, [(pgate_drop, PIN_HEIGHT), (pgate_drop, JOG), (first_gate, JOG), (first_gate, p_head)])
    ngate_riser = snap(n_left + SOURCE_DRAIN + NMOS[1] / 2)
    drawing.via(ngate_riser, n_head)
    met2_line(drawing, [(ngate_x, PIN_HEIGHT), (ngate_x, JOG), (ngate_riser, JOG), (ngate_riser, n_head)])

    # Tie the ring to the row's vss rail, and bring vss and sample to the bottom edge on met2
    for x in STRAPS:
        drawing.square("mcon", x, ring_low, CONTACT)
        drawing.box("met1", x - 0.13, ROW_HEIGHT, x + 0.13, ring_low + 0.145)
    vss_x = row_x + TAP_CELL_WIDTH / 2
    drawing.via(vss_x, ROW_HEIGHT)
    met2_line(drawing, [(vss_x, ROW_HEIGHT), (vss_x, -0.08)])
    met2_line(drawing, [(sample_x, PIN_HEIGHT), (sample_x, -0.08)])

    # Label the ports: vin and top at the sides, the rest along the bottom edge
    drawing.label("vin", "met2", left_edge + 0.1, tracks["vin"])
    drawing.label("top", "met2", right_edge - 0.1, tracks["top"])
    drawing.label("vref", "met1", tap_x, -0.14)
    drawing.label("sample", "met2", sample_x, -0.14)
    drawing.label("vss", "met2", vss_x, -0.14)
    drawing.label("vdd", "met1", row_right - 0.3, -0.14)

    write(drawing, args.output)


if __name__ == "__main__":
    main()
