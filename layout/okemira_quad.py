# Draws the Okemira switching quad, cell okemira_quad, into a GDS.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r layout/okemira_quad.py -rd output=build/layout/okemira_quad.gds
#
# Optional: -rd mim_w=13.5u -rd mim_l=13.5u. By default the secondary MIM takes
# the w and l of xcsec in ip/okemira_quad.spice.
#
# One row of eight nmos halves (w=15u, ng=3) between two one-finger dummies:
# the four switches split in two, placed A1 A2 B1 B2 | B2 B1 A2 A1 so that all four
# centroids sit on the middle line and every net is drawn mirror-symmetric
# about it. Over each half, Metal2 straps join its sources (lower band) and
# its drains (upper band), and Metal3 tracks carry sp, sn, on and op along the
# row. The gate fingers meet in a poly bar above the row, and Metal1 stubs
# climb from it to the gp and gn tracks in Metal2. A ptap ring ties the
# substrate to vss, and the MIM sits below the ring, top plate (TopMetal1) on
# sp and bottom plate (Metal5) on sn, reached by Metal4 risers.

import os
import re

import pya

# ---------------------------------------------------------------- settings

HALF_W, HALF_NG, L = "15u", "3", "0.13u"
DUMMY_W = "5u"  # one finger at each end, as wide as a half's fingers
GAP = 0.8  # Activ gap between neighbouring halves (um)

# gate, source and drain of each switch of the schematic
SWITCHES = {
    "xma1": ("gp", "sp", "op"),
    "xma2": ("gn", "sp", "on"),
    "xmb1": ("gn", "sn", "op"),
    "xmb2": ("gp", "sn", "on"),
}
ROW = ["xma1", "xma2", "xmb1", "xmb2", "xmb2", "xmb1", "xma2", "xma1"]  # between the two dummies

# Metal3 tracks over the row (y from the bottom of Activ) and Metal2 gate tracks above it
TRACK_H = 0.6
TRACKS = {"sp": 0.4, "sn": 1.3, "on": 3.1, "op": 4.0}
SOURCE_BAND = (0.30, 2.00)  # Metal2 source strap
DRAIN_BAND = (3.00, 4.70)   # Metal2 drain strap, 1 um from the source strap to keep sn and on apart
GATE_TRACK_H = 0.6
GATE_TRACKS = {"gp": 6.1, "gn": 7.0}

HERE = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else "layout"


def schematic_mim():
    """The w and l of xcsec in ip/okemira_quad.spice, as strings such as '13.5u'."""
    for path in (os.path.join(HERE, "..", "ip", "okemira_quad.spice"), "ip/okemira_quad.spice"):
        if os.path.isfile(path):
            with open(path) as spice:
                for line in spice:
                    if line.split()[:1] == ["xcsec"]:
                        w = re.search(r"\bw=(\S+)", line).group(1)
                        l = re.search(r"\bl=(\S+)", line).group(1)
                        return w, l
    raise RuntimeError("xcsec not found in ip/okemira_quad.spice")


def um(value):
    """A SPICE length such as '13.5u' in um."""
    value = value.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(value[-1])
    return float(value[:-1]) * scale if scale else float(value) * 1e6


# ---------------------------------------------------------------- layout

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("okemira_quad")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30}


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    """A rectangle in um on a drawing layer of the top cell."""
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(name, x1, y1, x2, y2, size, space):
    """As many cuts as fit in the box, centred in it."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(name, x, y, x + size, y + size)


def pcell(name, params, x, y, mirror=False):
    """Place one SG13_dev PCell with its origin at (x, y) um; mirror flips it about its own middle."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no SG13_dev PCell {name}: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    box = cell.dbbox()
    if mirror:
        trans = pya.DCplxTrans(1, 180, True, x + box.left + box.right, y)
    else:
        trans = pya.DCplxTrans(1, 0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def pin(net, name, x1, y1, x2, y2):
    """Port: a pin rectangle and its text on the metal's pin and text layers."""
    number = LABEL_LAYER[name]
    rect(name, x1, y1, x2, y2)
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


def half(x, mirror, gate, source, drain):
    """One nmos half with its Activ from x to x + 1.83 um, wired to its tracks."""
    pcell("nmos", {"w": HALF_W, "l": L, "ng": HALF_NG}, x, 0, mirror)
    width, strip, pitch = 1.83, 0.15, 0.51  # Activ width, first strip centre, strip pitch
    fingers = int(HALF_NG)
    strips = [x + strip + k * pitch for k in range(fingers + 1)]
    if mirror:
        strips = strips[::-1]
    gates = [x + 0.405 + k * pitch for k in range(fingers)]
    # sources on strips 0, 2 and drains on 1, 3, counted from the outer end
    for band, net, chosen in ((SOURCE_BAND, source, strips[0::2]), (DRAIN_BAND, drain, strips[1::2])):
        for cx in chosen:
            rect("Metal1", cx - 0.105, band[0], cx + 0.105, band[1])
            vias("Via1", cx - 0.095, band[0] + 0.05, cx + 0.095, band[1] - 0.05, 0.19, 0.22)
        rect("Metal2", x, band[0], x + width, band[1])
        y = TRACKS[net]
        vias("Via2", x + 0.05, y + 0.1, x + width - 0.05, y + TRACK_H - 0.1, 0.19, 0.22)
    # gate fingers into a poly bar, contacted, and a Metal1 stub up to the gate track
    for gx in gates:
        rect("GatPoly", gx - 0.065, 5.0, gx + 0.065, 5.6)
    rect("GatPoly", x + 0.25, 5.3, x + width - 0.25, 5.6)
    for gx in gates:
        rect("Cont", gx - 0.08, 5.37, gx + 0.08, 5.53)
    rect("Metal1", x + 0.275, 5.32, x + width - 0.275, 5.58)
    stub = x + width / 2
    y = GATE_TRACKS[gate]
    rect("Metal1", stub - 0.13, 5.32, stub + 0.13, y + GATE_TRACK_H)
    vias("Via1", stub - 0.095, y + 0.1, stub + 0.095, y + GATE_TRACK_H - 0.1, 0.19, 0.22)


def dummy(x, ring_bottom, ring_top):
    """A one-finger dummy (the halves' 5 um finger) with gate, source and drain in Metal1 to the vss ring."""
    pcell("nmos", {"w": DUMMY_W, "l": L, "ng": "1"}, x, 0)
    for cx in (x + 0.15, x + 0.66):
        rect("Metal1", cx - 0.08, ring_bottom, cx + 0.08, 5.0)
    rect("GatPoly", x + 0.34, 5.0, x + 0.47, 5.6)
    rect("GatPoly", x + 0.25, 5.3, x + 0.56, 5.6)
    rect("Cont", x + 0.325, 5.37, x + 0.485, 5.53)
    rect("Metal1", x + 0.275, 5.32, x + 0.535, ring_top)


# ---------------------------------------------------------------- placement

try:
    mim_w, mim_l = um(mim_w), um(mim_l)  # noqa: F821 (from -rd)
except NameError:
    mim_w, mim_l = (um(v) for v in schematic_mim())
output = globals().get("output", "build/layout/okemira_quad.gds")

pitch = 1.83 + GAP
dummies = (-GAP - 0.81, len(ROW) * pitch)  # one-finger dummies, 0.81 um of Activ, GAP from the ends
row_right = dummies[1] + 0.81
middle = (len(ROW) * pitch - GAP) / 2

# substrate ring: ptap1 bars round the row
ring_in, ring_w = 1.2, 0.78
left, right = dummies[0] - ring_in - ring_w, row_right + ring_in + ring_w
bottom, top_y = -ring_in - ring_w, GATE_TRACKS["gn"] + GATE_TRACK_H + 0.6
pcell("ptap1", {"w": f"{right - left:.2f}u", "l": f"{ring_w}u"}, left, bottom)
pcell("ptap1", {"w": f"{right - left:.2f}u", "l": f"{ring_w}u"}, left, top_y)
for x in (left, right - ring_w):
    pcell("ptap1", {"w": f"{ring_w}u", "l": f"{top_y - bottom - ring_w:.2f}u"}, x, bottom + ring_w)
ring_m1 = (bottom + 0.14, top_y + ring_w - 0.14)

# the halves, mirrored right of the middle line, and the dummies
for i, name in enumerate(ROW):
    half(i * pitch, i >= len(ROW) // 2, *SWITCHES[name])
for x in dummies:
    dummy(x, ring_m1[0] + 0.3, ring_m1[1] - 0.3)

# tracks along the row, out to the cell's sides, ports at the left end
edge_l, edge_r = left - 0.6, right + 0.6
for net, y in TRACKS.items():
    rect("Metal3", edge_l, y, edge_r, y + TRACK_H)
    pin(net, "Metal3", edge_l, y, edge_l + 0.6, y + TRACK_H)
for net, y in GATE_TRACKS.items():
    rect("Metal2", edge_l, y, edge_r, y + GATE_TRACK_H)
    pin(net, "Metal2", edge_l, y, edge_l + 0.6, y + GATE_TRACK_H)
pin("vss", "Metal1", left + 0.14, bottom + 0.14, left + 0.64, bottom + 0.64)

# the secondary MIM below the ring, centred on the middle line
plate_top = bottom - 2.9  # top of the Metal5 bottom plate
mim_x, mim_y = middle - mim_w / 2, plate_top - 0.6 - mim_l
pcell("cmim", {"w": f"{mim_w:g}u", "l": f"{mim_l:g}u"}, mim_x, mim_y)

# sn: Metal4 riser from its track down onto the bottom plate
sn_x = middle + 1.2
rect("Metal4", sn_x - 0.4, plate_top - 1.0, sn_x + 0.4, TRACKS["sn"] + TRACK_H)
vias("Via3", sn_x - 0.4, TRACKS["sn"] + 0.1, sn_x + 0.4, TRACKS["sn"] + TRACK_H - 0.1, 0.19, 0.22)
vias("Via4", sn_x - 0.4, plate_top - 0.55, sn_x + 0.4, plate_top - 0.05, 0.19, 0.22)

# sp: TopMetal1 from the top plate out to a Metal5 island, then a Metal4 riser up to its track
sp_x = middle - 1.2
island = (plate_top + 0.6, plate_top + 1.8)
rect("TopMetal1", sp_x - 1.0, mim_y + mim_l - 1.5, sp_x + 1.0, island[1] + 0.3)
rect("Metal5", sp_x - 0.6, island[0], sp_x + 0.6, island[1])
vias("TopVia1", sp_x - 0.21, island[0] + 0.39, sp_x + 0.21, island[1] - 0.39, 0.42, 0.42)
vias("Via4", sp_x - 0.4, island[0] + 0.1, sp_x + 0.4, island[0] + 0.4, 0.19, 0.22)
rect("Metal4", sp_x - 0.4, island[0], sp_x + 0.4, TRACKS["sp"] + TRACK_H)
vias("Via3", sp_x - 0.4, TRACKS["sp"] + 0.1, sp_x + 0.4, TRACKS["sp"] + TRACK_H - 0.1, 0.19, 0.22)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
print(f"okemira_quad: MIM {mim_w:g} x {mim_l:g} um, cell {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, wrote {output}")
