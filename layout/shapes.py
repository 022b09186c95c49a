# Drawing primitives shared by the layout scripts

import os
import pathlib

import gdstk

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_GDS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# sky130 GDS layers, (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
}

# Label layers, (layer, text datatype, pin datatype)
LABELS = {
    "li": (67, 5, 16), "met1": (68, 5, 16), "met2": (69, 5, 16), "met3": (70, 5, 16),
    "met4": (71, 5, 16), "met5": (72, 5, 16),
}

# Contacts and device pitches, from the kit's rules with some margin
GRID = 0.005
CONTACT = 0.17
SOURCE_DRAIN = 0.40
ENDCAP = 0.15
TAP_WIDTH = 0.41
HEAD_DROP = 0.385


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def contacts(self, layer, x, y0, y1, side, space, margin):
        count = max(1, int((y1 - y0 - 2 * margin + space) / (side + space) + 1e-6))
        span = count * side + (count - 1) * space
        start = snap((y0 + y1 - span) / 2)
        centres = [start + side / 2 + k * (side + space) for k in range(count)]
        for y in centres:
            self.square(layer, x, y, side)
        return centres

    def column(self, x, y0, y1, net, track_y, tap=None):
        """Contacted source, drain or tap strip, joined to its track."""
        if tap:
            self.box("tap", x - TAP_WIDTH / 2, y0, x + TAP_WIDTH / 2, y1)
            self.box(tap, x - TAP_WIDTH / 2 - 0.125, y0 - 0.125, x + TAP_WIDTH / 2 + 0.125, y1 + 0.125)
        licons = self.contacts("licon", x, y0, y1, CONTACT, 0.17, 0.08)
        li0, li1 = licons[0] - 0.17, licons[-1] + 0.17
        self.box("li", x - 0.085, li0, x + 0.085, li1)
        mcons = self.contacts("mcon", x, li0, li1, CONTACT, 0.19, 0)
        self.box("met1", x - 0.13, min(mcons[0] - 0.145, track_y - 0.16),
                 x + 0.13, max(mcons[-1] + 0.145, track_y + 0.16))
        self.via(x, track_y)

    def gate(self, x, length, y0, y1, net, track_y):
        """Gate finger with its contact head below the diffusion."""
        head = y0 - HEAD_DROP
        half = max(length / 2, 0.165)
        self.box("poly", x - length / 2, head, x + length / 2, y1 + ENDCAP)
        self.box("poly", x - half, head - 0.165, x + half, head + 0.165)
        self.square("licon", x, head, CONTACT)
        self.box("li", x - 0.115, head - 0.165, x + 0.115, head + 0.165)
        self.square("mcon", x, head, CONTACT)
        self.box("met1", x - 0.13, track_y - 0.16, x + 0.13, head + 0.145)
        self.via(x, track_y)

    def via(self, x, y):
        self.square("via", x, y, 0.15)

    def ring(self, x0, y0, x1, y1):
        """Substrate tap ring outside the box, contacted to li all round; gives the centre line
        of its bottom side."""
        w = TAP_WIDTH
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        for a0, b0, a1, b1 in sides:
            self.box("tap", a0, b0, a1, b1)
            self.box("psdm", a0 - 0.125, b0 - 0.125, a1 + 0.125, b1 + 0.125)
        left, right, low, high = x0 - w / 2, x1 + w / 2, y0 - w / 2, y1 + w / 2
        for y in (low, high):
            self.box("li", left - 0.085, y - 0.085, right + 0.085, y + 0.085)
            for k in range(int((right - left - 0.4) / 0.5)):
                self.square("licon", left + 0.45 + 0.5 * k, y, CONTACT)
        for x in (left, right):
            self.box("li", x - 0.085, low - 0.085, x + 0.085, high + 0.085)
            for k in range(int((high - low - 0.8) / 0.5)):
                self.square("licon", x, low + 0.65 + 0.5 * k, CONTACT)
        return low

    def label(self, net, layer, x, y, half=0.1):
        """Port label with its pin shape, on metal that is already drawn there."""
        number, text, pin = LABELS[layer]
        self.cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                                      layer=number, datatype=pin))
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=text))

    def place(self, cell, x, y, mirror=False, rotation=0):
        """Place a subcell, such as a kit cell from kit_cells()."""
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))


def kit_cells(names):
    """The kit's sky130_fd_sc_hd cells of these names, read from its GDS."""
    library = gdstk.read_gds(str(KIT_GDS))
    found = {cell.name: cell for cell in library.cells if cell.name in names}
    missing = sorted(set(names) - set(found))
    if missing:
        raise SystemExit(f"not in {KIT_GDS}: {', '.join(missing)}")
    return found


def write(drawing, output):
    """Write the cell and every subcell it places into one GDS file."""
    library = gdstk.Library("asar8", unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"wrote {output}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
