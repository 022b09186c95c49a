#!/usr/bin/env python3
# Bias mirror layout

import argparse
import pathlib

from shapes import CONTACT, HEAD_DROP, SOURCE_DRAIN, TAP_WIDTH, Drawing, snap, write

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Device sizes: model, width and length of the one finger, in um
# Each diode unit is one 8/0.5 finger, exactly as a preamp tail unit in the core. Splitting it
# into narrower fingers moves the mirror ratio (doc/failures/bias_split_fingers.rst).
SIZES = {
    "unit": ("pfet_01v8", 8, 0.5),
    "pin": ("nfet_01v8", 2, 0.15),
    "invp": ("pfet_01v8", 0.84, 0.15),
    "invn": ("nfet_01v8", 0.42, 0.15),
    "off": ("pfet_01v8", 0.84, 0.15),
}

# Devices: size and gate net
DEVICES = {
    "diode1": ("unit", "bias"), "diode2": ("unit", "bias"),
    "dummy1": ("unit", "vdd"), "dummy2": ("unit", "vdd"),
    "pin": ("pin", "pdb"),
    "pdp": ("invp", "pd"), "pdn": ("invn", "pd"),
    "off": ("off", "pdb"),
}

# Rows from the bottom up: name, tap net, islands of diffusion as net device net ... net
ROWS = [
    ("switch_n", "vss", ["ibias pin bias", "pdb pdn vss"]),
    ("switch_p", "vdd", ["bias off vdd pdp pdb"]),
    ("diode", "vdd", ["vdd dummy1 vdd diode1 bias diode2 vdd dummy2 vdd"]),
]

# Lanes on the right, from the rows outwards
# bias is outermost, so that it leaves by the right edge without crossing another lane
LANES = ["pdb", "ibias", "pd", "vss", "vdd", "bias"]
BOTTOM_PORTS = ["ibias", "pd", "vdd", "vss"]
SIDE_PORT = "bias"

# Pitches and clearances, as in the core
ISLAND_GAP = 0.8
TAP_GAP = 0.5
TRACK_PITCH = 0.5
TRACK_START = 0.3
ROW_CLEAR = 0.8
LANE_PITCH = 0.5
LANE_CLEAR = 0.8
WELL_MARGIN = 0.35
RING_CLEAR = 0.6


def parse(island):
    tokens = island.split()
    nets, devices = tokens[0::2], tokens[1::2]
    sizes = {SIZES[DEVICES[name][0]] for name in devices}
    assert len(sizes) == 1, f"mixed sizes in {island}"
    model, width, length = sizes.pop()
    return nets, devices, model, width, length


def ordered(nets):
    return list(dict.fromkeys(nets))


def draw_row(drawing, name, tap_net, islands, bottom):
    parsed = [parse(island) for island in islands]
    pmos = parsed[0][2].startswith("pfet")
    implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")

    # Gate tracks below the row, source and drain tracks across it
    gate_order = ordered(DEVICES[d][1] for _, devices, _, _, _ in parsed for d in devices)
    drain_order = ordered([tap_net] + [net for nets, _, _, _, _ in parsed for net in nets])
    height = max(width for _, _, _, width, _ in parsed)
    y0 = snap(bottom + 0.3 + TRACK_PITCH * (len(gate_order) - 1) + 0.6 + HEAD_DROP)
    y1 = y0 + height
    gate_track = {net: y0 - HEAD_DROP - 0.6 - TRACK_PITCH * k for k, net in enumerate(gate_order)}
    drain_track = {net: y0 + TRACK_START + TRACK_PITCH * k for k, net in enumerate(drain_order)}

    # Place islands about the centre line
    extents = [len(devices) * length + (len(devices) + 1) * SOURCE_DRAIN
               for _, devices, _, _, length in parsed]
    x = snap(-(sum(extents) + ISLAND_GAP * (len(extents) - 1)) / 2)
    left_edge = x
    for (nets, devices, _, width, length), extent in zip(parsed, extents):
        drawing.box("diff", x, y0, x + extent, y0 + width)
        pitch = SOURCE_DRAIN + length
        for k, net in enumerate(nets):
            column_x = x + SOURCE_DRAIN / 2 + k * pitch
            drawing.column(column_x, y0, y0 + width, net, drain_track[net])
            if k < len(devices):
                gate_net = DEVICES[devices[k]][1]
                drawing.gate(column_x + pitch / 2, length, y0, y0 + width, gate_net, gate_track[gate_net])
        x += extent + ISLAND_GAP
    right_edge = x - ISLAND_GAP
    drawing.box(implant, left_edge - 0.125, y0 - 0.125, right_edge + 0.125, y1 + 0.125)
    heads = y0 - HEAD_DROP
    drawing.box("npc", left_edge, heads - 0.185, right_edge, heads + 0.185)

    # Tap at both ends, on the well or substrate net
    for tap_x in (left_edge - TAP_GAP - TAP_WIDTH / 2, right_edge + TAP_GAP + TAP_WIDTH / 2):
        drawing.column(tap_x, y0, y1, tap_net, drain_track[tap_net], tap=tap_implant)
    reach = max(-left_edge, right_edge) + TAP_GAP + TAP_WIDTH / 2
    for net, y in list(gate_track.items()) + list(drain_track.items()):
        drawing.tracks.append((net, y, reach))

    top = max(max(drain_track.values()) + 0.3, y1 + ROW_CLEAR)
    outline = (left_edge - TAP_GAP - TAP_WIDTH, y0, right_edge + TAP_GAP + TAP_WIDTH, y1)
    print(f"row {name}: {len(islands)} islands, {sum(len(p[1]) for p in parsed)} fingers, "
          f"{right_edge - left_edge:.2f} um wide")
    return top, (pmos, tap_net, outline)


def draw_well(drawing, outlines):
    """One n-well over every PMOS row, all of them on vdd."""
    boxes = [outline for pmos, net, outline in outlines if pmos]
    assert all(net == "vdd" for pmos, net, _ in outlines if pmos)
    x0 = min(b[0] for b in boxes) - WELL_MARGIN
    y0 = min(b[1] for b in boxes) - WELL_MARGIN
    x1 = max(b[2] for b in boxes) + WELL_MARGIN
    y1 = max(b[3] for b in boxes) + WELL_MARGIN
    drawing.box("nwell", x0, y0, x1, y1)


def draw_lanes(drawing):
    """Run every track to its net's lane on the right, and join each net's tracks there."""
    edge = max(reach for _, _, reach in drawing.tracks) + LANE_CLEAR
    lane_x = {net: snap(edge + LANE_PITCH * k) for k, net in enumerate(LANES)}
    for net, y, reach in drawing.tracks:
        drawing.via(lane_x[net], y)
        drawing.box("met2", -reach - 0.16, y - 0.13, lane_x[net] + 0.16, y + 0.13)
    for net, x in lane_x.items():
        ys = [y for name, y, _ in drawing.tracks if name == net]
        drawing.box("met1", x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)
    return lane_x


def draw_ring(drawing, lane_x):
    """Substrate ring on vss around the cell, tied to the vss lane where it crosses the bottom side."""
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    x0, y0 = snap(x0 - RING_CLEAR), snap(y0 - RING_CLEAR)
    x1, y1 = snap(x1 + RING_CLEAR), snap(y1 + RING_CLEAR)
    low = drawing.ring(x0, y0, x1, y1)
    drawing.square("mcon", lane_x["vss"], low, CONTACT)


def draw_ports(drawing, lane_x):
    """Take the bottom ports' lanes down to the bottom edge, and bias out to the right edge."""
    (_, bottom), (right, _) = drawing.cell.bounding_box()
    for net in BOTTOM_PORTS:
        x = lane_x[net]
        top = min(y for name, y, _ in drawing.tracks if name == net)
        drawing.box("met1", x - 0.13, bottom, x + 0.13, top)
        drawing.label(net, "met1", x, bottom + 0.1)

    # Leave by the right edge from the diode row's bias track
    y = max(y for name, y, _ in drawing.tracks if name == SIDE_PORT)
    x = lane_x[SIDE_PORT]
    drawing.box("met1", x - 0.13, y - 0.16, right, y + 0.16)
    drawing.label(SIDE_PORT, "met1", right - 0.1, y)


def main():
    parser = argparse.ArgumentParser(description="Draw the bias mirror")
    parser.add_argument("--output", default=str(ROOT / "build/gds/bias.gds"))
    args = parser.parse_args()

    # Check that every device is drawn once
    drawn = [d for _, _, islands in ROWS for island in islands for d in island.split()[1::2]]
    assert sorted(drawn) == sorted(DEVICES), f"drawn devices: {sorted(drawn)}"

    drawing = Drawing("bias")
    bottom = 0.0
    outlines = []
    for name, tap_net, islands in ROWS:
        bottom, outline = draw_row(drawing, name, tap_net, islands, bottom)
        outlines.append(outline)
        bottom += 0.2
    draw_well(drawing, outlines)
    lane_x = draw_lanes(drawing)
    draw_ring(drawing, lane_x)
    draw_ports(drawing, lane_x)

    write(drawing, args.output)


if __name__ == "__main__":
    main()
