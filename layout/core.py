#!/usr/bin/env python3
# Comparator core layout

import argparse
import pathlib

from shapes import CONTACT, HEAD_DROP, SOURCE_DRAIN, TAP_WIDTH, Drawing, snap, write

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Device sizes: model, total width, length and finger count, in um
SIZES = {
    "tail": ("pfet_01v8", 8, 0.5, 1),
    "in": ("pfet_01v8", 28, 0.35, 4),
    "edge": ("pfet_01v8", 7, 0.35, 1),
    "load": ("nfet_01v8", 1.5, 2, 2),
    "cross": ("nfet_01v8", 1.25, 2, 2),
    "clkp": ("pfet_01v8", 1, 0.15, 1),
    "clkn": ("nfet_01v8", 0.5, 0.15, 1),
    "ltail": ("pfet_01v8", 2, 0.15, 2),
    "lin": ("pfet_01v8_lvt", 8, 1, 2),
    "lp": ("pfet_01v8", 1, 0.15, 1),
    "ln": ("nfet_01v8", 0.5, 0.15, 1),
    "rst": ("nfet_01v8", 0.5, 0.15, 1),
    "op": ("pfet_01v8", 1, 0.15, 1),
    "on": ("nfet_01v8", 0.5, 0.15, 1),
}

# Devices: size and gate net
DEVICES = {
    "tail1": ("tail", "bias"), "tail2": ("tail", "bias"),
    "tail3": ("tail", "bias"), "tail4": ("tail", "bias"),
    "in1": ("in", "inp"), "in2": ("in", "inn"),
    "edge1": ("edge", "src"), "edge2": ("edge", "src"),
    "load1": ("load", "pre1"), "load2": ("load", "pre2"),
    "cross1": ("cross", "pre2"), "cross2": ("cross", "pre1"),
    "clkp": ("clkp", "latch"), "clkn": ("clkn", "latch"),
    "ltail": ("ltail", "latchb"),
    "lin1": ("lin", "pre1"), "lin2": ("lin", "pre2"),
    "lp1": ("lp", "out2"), "lp2": ("lp", "out1"),
    "ln1": ("ln", "out2"), "ln2": ("ln", "out1"),
    "rst1": ("rst", "latchb"), "rst2": ("rst", "latchb"),
    "rst3": ("rst", "latchb"), "rst4": ("rst", "latchb"),
    "op": ("op", "out2"), "on": ("on", "out2"),
    "dp": ("op", "out1"), "dn": ("on", "out1"),
}

# Rows from the bottom up: name, tap net, islands of diffusion as net device net ... net
# The loads and the cross pair form a quad, each device on a diagonal
ROWS = [
    ("loads", "vss", ["pre1 load1 vss cross2 pre2 load2 vss cross1 pre1"]),
    ("cross", "vss", ["pre1 cross1 vss load2 pre2 cross2 vss load1 pre1"]),
    ("pair", "src", ["src edge1 src in1 pre1 in1 src in2 pre2 in2 src in2 pre2 in2 src in1 pre1 in1 src edge2 src"]),
    ("tail", "vdd", ["vdd tail1 src tail2 vdd tail3 src tail4 vdd"]),
    ("latch_in", "vdd", ["mid1 lin1 ltail lin1 mid1", "latchb clkp vdd", "mid2 lin2 ltail lin2 mid2"]),
    ("latch_p", "vdd", ["dummy dp vdd", "out1 lp1 mid1", "vdd ltail ltail ltail vdd", "mid2 lp2 out2", "vdd op comp"]),
    ("latch_n", "vss", ["mid1 rst3 vss rst1 out1 ln1 vss dn dummy", "latchb clkn vss",
                        "comp on vss ln2 out2 rst2 vss rst4 mid2"]),
]

PORTS = ["inp", "inn", "latch", "comp", "bias", "vdd", "vss"]

# Mirrored nets, the first of each pair routed to the left and the second to the right
PAIRS = [("pre1", "pre2"), ("mid1", "mid2"), ("out1", "out2"), ("dummy", "comp"), ("inp", "inn")]
PARTNER = {**dict(PAIRS), **{right: left for left, right in PAIRS}}

# Pitches and clearances of the core's rows, from the kit's rules with some margin
ISLAND_GAP = 0.8
TAP_GAP = 0.5
TRACK_PITCH = 0.5
TRACK_START = 0.3
ROW_CLEAR = 0.8
CHANNEL_PITCH = 0.5
WELL_MARGIN = 0.35
RING_CLEAR = 0.6


def parse(island):
    tokens = island.split()
    nets, devices = tokens[0::2], tokens[1::2]
    widths, lengths = [], set()
    for name in devices:
        _, width, length, fingers = SIZES[DEVICES[name][0]]
        widths.append(round(width / fingers, 3))
        lengths.add(length)
    assert len(lengths) == 1, f"mixed lengths in {island}"
    return nets, devices, widths, lengths.pop()


def is_right(net):
    return any(net == right for _, right in PAIRS)


def stack(nets, shield, flip):
    """Order tracks so that each mirrored pair lies between two tracks of the shield net."""
    order = []
    for net in nets:
        if net in PARTNER and net not in order:
            if order[-1:] != [shield]:
                order.append(shield)
            pair = sorted((net, PARTNER[net]), key=is_right, reverse=flip)
            order += [member for member in pair if member in nets] + [shield]
    return order + [net for net in nets if net not in order]


def draw_row(drawing, name, tap_net, islands, bottom):
    parsed = [parse(island) for island in islands]
    model = SIZES[DEVICES[parsed[0][1][0]][0]][0]
    pmos = model.startswith("pfet")
    implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")

    # Order tracks by first use, mirrored pairs between shields
    # The gate side takes each pair in the other order, so that neither net of a pair always
    # gets the longer stubs. This moved the extracted offset at fast_hot from -1.03 to 0.48 mV.
    gate_nets, drain_nets = [], [tap_net]
    for nets, devices, _, _ in parsed:
        drain_nets += [net for net in nets if net not in drain_nets]
        gate_nets += [DEVICES[d][1] for d in devices if DEVICES[d][1] not in gate_nets]
    gate_order = stack(gate_nets, tap_net, flip=True)
    drain_order = stack(drain_nets, tap_net, flip=False)
    height = max(max(p[2]) for p in parsed)
    lowest_gate_track = bottom + 0.3
    y0 = snap(lowest_gate_track + TRACK_PITCH * (len(gate_order) - 1) + 0.6 + HEAD_DROP)
    y1 = y0 + height
    gate_ys = [y0 - HEAD_DROP - 0.6 - TRACK_PITCH * k for k in range(len(gate_order))]
    drain_ys = [y0 + TRACK_START + TRACK_PITCH * k for k in range(len(drain_order))]
    gate_track = {net: y for net, y in reversed(list(zip(gate_order, gate_ys)))}
    drain_track = {net: y for net, y in reversed(list(zip(drain_order, drain_ys)))}

    # Place islands about the centre line, taps at both ends
    widths = [len(d) * l + (len(d) + 1) * SOURCE_DRAIN for _, d, _, l in parsed]
    span = sum(widths) + ISLAND_GAP * (len(widths) - 1)
    x = snap(-span / 2)
    left_edge = x
    for (nets, devices, fingers, length), extent in zip(parsed, widths):
        end = x + extent
        if SIZES[DEVICES[devices[0]][0]][0].endswith("lvt"):
            drawing.box("lvtn", x - 0.18, y0 - 0.18, end + 0.18, y0 + max(fingers) + 0.18)
        pitch = SOURCE_DRAIN + length
        for k, net in enumerate(nets):
            column_x = x + SOURCE_DRAIN / 2 + k * pitch
            beside = fingers[max(k - 1, 0):k + 1]
            drawing.column(column_x, y0, y0 + min(beside), net, drain_track[net])
            if k < len(devices):
                # Fingers of different widths step just past the middle of their shared diffusion,
                # so the wider keeps 0.25 um of diffusion beyond its gate
                left = x if k == 0 else column_x - 0.05
                right = end if k == len(devices) - 1 else column_x + pitch + 0.05
                drawing.box("diff", left, y0, right, y0 + fingers[k])
                gate_net = DEVICES[devices[k]][1]
                drawing.gate(column_x + pitch / 2, length, y0, y0 + fingers[k], gate_net, gate_track[gate_net])
        x += extent + ISLAND_GAP
    right_edge = x - ISLAND_GAP
    drawing.box(implant, left_edge - 0.125, y0 - 0.125, right_edge + 0.125, y1 + 0.125)
    heads = y0 - HEAD_DROP
    drawing.box("npc", left_edge, heads - 0.185, right_edge, heads + 0.185)

    for tap_x in (left_edge - TAP_GAP - TAP_WIDTH / 2, right_edge + TAP_GAP + TAP_WIDTH / 2):
        drawing.column(tap_x, y0, y1, tap_net, drain_track[tap_net], tap=tap_implant)
    outline = (left_edge - TAP_GAP - TAP_WIDTH, y0, right_edge + TAP_GAP + TAP_WIDTH, y1)
    reach = max(-left_edge, right_edge) + TAP_GAP + TAP_WIDTH / 2
    for net, y in zip(gate_order + drain_order, gate_ys + drain_ys):
        drawing.tracks.append((net, y, reach))
    top = max(max(drain_ys) + 0.3, y1 + ROW_CLEAR)
    print(f"row {name}: {len(islands)} islands, {sum(len(p[1]) for p in parsed)} fingers, "
          f"{right_edge - left_edge:.2f} um wide")
    return top, (pmos, tap_net, outline)


def draw_wells(drawing, outlines):
    # Merge neighbouring PMOS rows on the same well net
    wells = []
    previous = None
    for pmos, net, (x0, y0, x1, y1) in outlines:
        if pmos and net == previous:
            a0, b0, a1, b1 = wells[-1]
            wells[-1] = (min(a0, x0), min(b0, y0), max(a1, x1), max(b1, y1))
        elif pmos:
            wells.append((x0, y0, x1, y1))
        previous = net if pmos else None
    for x0, y0, x1, y1 in wells:
        drawing.box("nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)


def draw_tracks(drawing):
    """Run every track across its row, and join each net's tracks in a channel at the side,
    the left one for the first net of a pair, the right one for the second, both for the rest."""
    counts = {}
    for net, _, _ in drawing.tracks:
        counts[net] = counts.get(net, 0) + 1
    # Take vss to the channels even from one track, since they tie it to the guard ring
    joined = [net for net in counts if counts[net] > 1 or counts.get(PARTNER.get(net), 0) > 1 or net == "vss"]
    lanes = []
    for net in joined:
        lane = min(net, PARTNER.get(net, net), key=is_right)
        if lane not in lanes:
            lanes.append(lane)
    edge = max(reach for _, _, reach in drawing.tracks) + 0.8
    channel = {}
    for k, lane in enumerate(lanes):
        x = snap(edge + CHANNEL_PITCH * k)
        right = PARTNER.get(lane, lane)
        channel.setdefault(lane, []).append(-x)
        channel.setdefault(right, []).append(x)

    for net, y, reach in drawing.tracks:
        xs = [-reach, reach] + channel.get(net, [])
        for x in channel.get(net, []):
            drawing.via(x, y)
        drawing.box("met2", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)
    for net, xs in channel.items():
        ys = [y for name, y, _ in drawing.tracks if name == net]
        for x in xs:
            drawing.box("met1", x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)
    return channel


def draw_ring(drawing, channel):
    """Substrate guard ring on vss around the whole core."""
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    x0, y0, x1, y1 = x0 - RING_CLEAR, y0 - RING_CLEAR, x1 + RING_CLEAR, y1 + RING_CLEAR
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    low = drawing.ring(x0, y0, x1, y1)

    # Tie the ring to both vss wires where they cross the bottom side
    lowest = min(y for net, y, _ in drawing.tracks if net == "vss")
    for x in channel["vss"]:
        drawing.square("mcon", x, low, CONTACT)
        drawing.box("met1", x - 0.13, low - 0.145, x + 0.13, lowest)


def draw_labels(drawing, channel):
    for port in PORTS:
        y = min(y for net, y, _ in drawing.tracks if net == port)
        if port in channel:
            x, layer = channel[port][0], "met1"
        else:
            x, layer = 0.0, "met2"
        drawing.label(port, layer, x, y)


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator core")
    parser.add_argument("--output", default=str(ROOT / "build/gds/core.gds"))
    args = parser.parse_args()

    # Check finger counts against the size table
    for name, (size, _) in DEVICES.items():
        drawn = sum(island.split()[1::2].count(name) for _, _, islands in ROWS for island in islands)
        assert drawn == SIZES[size][3], f"{name}: {drawn} fingers drawn"

    drawing = Drawing("core")
    bottom = 0.0
    outlines = []
    for name, tap_net, islands in ROWS:
        bottom, outline = draw_row(drawing, name, tap_net, islands, bottom)
        outlines.append(outline)
        bottom += 0.2
    draw_wells(drawing, outlines)
    channel = draw_tracks(drawing)
    draw_ring(drawing, channel)
    draw_labels(drawing, channel)

    write(drawing, args.output)


if __name__ == "__main__":
    main()
