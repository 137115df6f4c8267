"""Drawing helpers shared by the block scripts under layout/.

A script makes one Drawing for its cell, places the kit's SG13_dev PCells with
pcell(), draws its wiring with rect(), vias() and stack(), marks its ports with
pin() and ends with write(). Lengths are in um. KLayout finds this module when
KLAYOUT_PYTHONPATH holds the project folder, as the Makefile sets it.
"""

import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
# cut size and space of each via layer (um)
CUT_RULES = {"Via1": (0.19, 0.22), "Via2": (0.19, 0.22), "Via3": (0.19, 0.22), "Via4": (0.19, 0.22),
             "TopVia1": (0.42, 0.42), "Cont": (0.16, 0.18)}


class Drawing:
    """One cell of a new sg13g2 layout, drawn in um."""

    def __init__(self, cell_name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = cell_name
        self.top = self.layout.create_cell(cell_name)
        self.tracks = {}  # net: list of (y1, y2) of its Metal2 tracks

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def rect(self, name, x1, y1, x2, y2):
        """A rectangle on a drawing layer."""
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name)).insert(box)

    def vias(self, name, x1, y1, x2, y2, inset=0.0):
        """As many cuts of the layer's size and space as fit in the box less its inset, centred in it."""
        size, space = CUT_RULES[name]
        x1, y1, x2, y2 = min(x1, x2) + inset, min(y1, y2) + inset, max(x1, x2) - inset, max(y1, y2) - inset
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
        y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(name, x, y, x + size, y + size)

    def stack(self, x, y, low, high, half=0.3):
        """Square pads on every metal from low to high centred on (x, y), joined by cuts."""
        first, last = METALS.index(low), METALS.index(high)
        for k in range(first, last + 1):
            self.rect(METALS[k], x - half, y - half, x + half, y + half)
        for k in range(first, last):
            self.vias(CUTS[k], x - half + 0.06, y - half + 0.06, x + half - 0.06, y + half - 0.06)

    def pcell(self, name, params, x, y, angle=0, mirror=False):
        """Place one SG13_dev PCell with its origin at (x, y), turned by angle degrees, mirrored about x if asked."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no SG13_dev PCell {name}: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, mirror, x, y)))
        return cell

    def pin(self, net, name, x1, y1, x2, y2):
        """A port: the metal, its pin rectangle (datatype 2) and the net's text (datatype 25)."""
        self.rect(name, x1, y1, x2, y2)
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name, 2)).insert(box)
        self.top.shapes(self.layer(name, 25)).insert(pya.DText(net, box.center().x, box.center().y))

    def track(self, net, y1, y2, x1, x2):
        """A horizontal Metal2 track of the net, remembered for the spines that join its tracks."""
        self.rect("Metal2", x1, y1, x2, y2)
        self.tracks.setdefault(net, []).append((y1, y2))

    def gate_bar(self, x, fingers, length, pitch, finger, y1, y2, tie=False):
        """Poly bar over the fingers with one contact each, and a Metal1 stub up to the gate track."""
        gates = [x + 0.34 + length / 2 + k * pitch for k in range(fingers)]
        for gx in gates:
            self.rect("GatPoly", gx - length / 2, finger, gx + length / 2, finger + 0.6)
            self.rect("Cont", gx - 0.08, finger + 0.37, gx + 0.08, finger + 0.53)
        self.rect("GatPoly", gates[0] - length / 2, finger + 0.3, gates[-1] + length / 2, finger + 0.6)
        if tie:
            self.rect("Metal1", x + 0.045, finger + 0.32, x + 0.3 + fingers * pitch - 0.045, finger + 0.58)
            return
        self.rect("Metal1", gates[0] - 0.13, finger + 0.32, gates[-1] + 0.13, finger + 0.58)
        stub = gates[len(gates) // 2] if fingers % 2 else (gates[0] + gates[-1]) / 2
        self.rect("Metal1", stub - 0.13, finger + 0.32, stub + 0.13, y2)
        self.vias("Via1", stub - 0.13, y1, stub + 0.13, y2, inset=0.03)

    def tap_ring(self, tap, left, bottom, right, top, bar, ties):
        """A ring of tap PCells inside the outer box; each tie track is cut down onto both side bars."""
        self.pcell(tap, {"w": f"{right - left:.2f}u", "l": f"{bar:g}u"}, left, bottom)
        self.pcell(tap, {"w": f"{right - left:.2f}u", "l": f"{bar:g}u"}, left, top - bar)
        for x in (left, right - bar):
            self.pcell(tap, {"w": f"{bar:g}u", "l": f"{top - bottom - 2 * bar:.2f}u"}, x, bottom + bar)
            self.rect("Metal1", x, bottom + 0.2, x + bar, top - 0.2)
        for y1, y2 in ties:
            for x in (left + bar / 2, right - bar / 2):
                self.rect("Metal1", x - 0.23, y1, x + 0.23, y2)
                self.vias("Via1", x - 0.23, y1, x + 0.23, y2, inset=0.03)

    def write(self, output):
        """Write the GDS, making its folder, and say what was written."""
        os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
        self.layout.write(output)
        box = self.top.dbbox()
        print(f"{self.name}: cell {box.width():.2f} x {box.height():.2f} um, wrote {output}")
