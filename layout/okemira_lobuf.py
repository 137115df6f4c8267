# Okemira LO buffer layout
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r layout/okemira_lobuf.py -rd output=build/layout/okemira_lobuf.gds

import os

import pya

# row and device sizes
SEGMENT_W, SEGMENT_NG, L = "48u", "24", "0.13u"
REPLICA_W, REPLICA_NG = "4u", "2"
FINGER = 2.0  # finger width, the row's Activ height (um)
GAP = 0.8  # Activ gap between segments
STRIP0, STRIP_PITCH = 0.15, 0.51  # first contact strip centre and strip pitch
LOAD_W, LOAD_L = 3.5, 5.4  # one half of a load resistor
BIAS_W = 0.5
MIM, MIM_IN = 42.0, 50.0  # output and input MIM sides

# segments A B B A | replica | A B B A put xmp (A) and xmn (B) on the replica's centre line
PAIR = {"A": ("gatep", "drainp"), "B": ("gaten", "drainn")}
ROW = ["A", "B", "B", "A", "R", "A", "B", "B", "A"]

# horizontal tracks: Metal3 drains inside the row, Metal2 gates above it
# The tracks are kept narrow and far apart because the coupling between the two
# sides counts twice in the differential load.
DRAIN_TRACKS = {"drainp": (0.1, 0.55), "drainn": (1.45, 1.9)}
GATE_TRACKS = {"gatep": (3.0, 3.3), "gaten": (4.0, 4.3), "replica": (4.8, 5.4)}

# Metal4 spines, the p side at negative x and the n side mirrored
SPINES = {"drainp": -12.0, "gatep": -28.0, "replica": 0.0}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("okemira_lobuf")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal5": 67, "TopMetal1": 126}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def rect(name, x1, y1, x2, y2):
    """A rectangle in um on a drawing layer of the top cell."""
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(name, x1, y1, x2, y2, size=0.19, space=0.22, inset=0.06):
    """As many cuts as fit in the box less its inset, centred in it."""
    x1, y1, x2, y2 = x1 + inset, y1 + inset, x2 - inset, y2 - inset
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(name, x, y, x + size, y + size)


def stack(x, y, low, high, half=0.3):
    """Pads on every metal from low to high, centred on (x, y), with one cut between each pair."""
    first, last = METALS.index(low), METALS.index(high)
    for k in range(first, last + 1):
        rect(METALS[k], x - half, y - half, x + half, y + half)
    for k in range(first, last):
        vias(CUTS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name, params, x, y, angle=0):
    """Place one SG13_dev PCell at (x, y) um, turned counter-clockwise by angle degrees."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no SG13_dev PCell {name}: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, False, x, y)))
    return cell


def pin(net, name, x1, y1, x2, y2):
    """Port: a pin rectangle and its text on the metal's pin and text layers."""
    number = PIN_LAYER[name]
    rect(name, x1, y1, x2, y2)
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


def resistor(length, x_left, y_bottom):
    """A horizontal rppd of width BIAS_W, body from x_left to x_left + length; returns the head centres."""
    pcell("rppd", {"w": f"{BIAS_W}u", "l": f"{length:g}u"}, x_left + length, y_bottom, 90)
    y = y_bottom + BIAS_W / 2
    return (x_left - 0.215, y), (x_left + length + 0.215, y)


def head_to(head, x, y, high):
    """Metal1 from a resistor head to a pad at (x, y), then a stack up to metal high."""
    hx, hy = head
    rect("Metal1", min(hx, x) - 0.2, hy - 0.2, max(hx, x) + 0.2, hy + 0.2)
    rect("Metal1", x - 0.2, min(hy, y) - 0.2, x + 0.2, max(hy, y) + 0.2)
    stack(x, y, "Metal1", high)


def segment(x, gate, drain):
    """One ten-finger segment of a pair device at x, drains strapped up to their Metal3 track."""
    pcell("nmos", {"w": SEGMENT_W, "l": L, "ng": SEGMENT_NG}, x, 0)
    fingers = int(SEGMENT_NG)
    width = 0.3 + fingers * STRIP_PITCH
    strips = [x + STRIP0 + k * STRIP_PITCH for k in range(fingers + 1)]

    # tie the sources down to the substrate bar
    for cx in strips[0::2]:
        rect("Metal1", cx - 0.105, -1.5, cx + 0.105, FINGER)

    # strap the drains under their own track only, which keeps the two drains apart
    y1, y2 = DRAIN_TRACKS[drain]
    for cx in strips[1::2]:
        rect("Metal1", cx - 0.105, y1, cx + 0.105, y2)
        vias("Via1", cx - 0.095, y1 + 0.05, cx + 0.095, y2 - 0.05)
    rect("Metal2", x, y1, x + width, y2)
    vias("Via2", x + 0.1, y1 + 0.1, x + width - 0.1, y2 - 0.1)

    gate_bar(x, fingers, gate)


def gate_bar(x, fingers, net):
    """Join the fingers in a contacted poly bar above the row and climb to the net's gate track."""
    width = 0.3 + fingers * STRIP_PITCH
    gates = [x + 0.405 + k * STRIP_PITCH for k in range(fingers)]
    for gx in gates:
        rect("GatPoly", gx - 0.065, FINGER, gx + 0.065, FINGER + 0.6)
        rect("Cont", gx - 0.08, FINGER + 0.37, gx + 0.08, FINGER + 0.53)
    rect("GatPoly", x + 0.25, FINGER + 0.3, x + width - 0.25, FINGER + 0.6)
    rect("Metal1", x + 0.275, FINGER + 0.32, x + width - 0.275, FINGER + 0.58)
    stub = x + width / 2
    y1, y2 = GATE_TRACKS[net]
    rect("Metal1", stub - 0.13, FINGER + 0.32, stub + 0.13, y2)
    vias("Via1", stub - 0.095, y1 + 0.1, stub + 0.095, y2 - 0.1)
    return stub


def replica(x):
    """The two-finger diode: drain strip tied up to the gate bar, sources to the substrate bar."""
    pcell("nmos", {"w": REPLICA_W, "l": L, "ng": REPLICA_NG}, x, 0)
    strips = [x + STRIP0 + k * STRIP_PITCH for k in range(3)]
    for cx in (strips[0], strips[2]):
        rect("Metal1", cx - 0.105, -1.5, cx + 0.105, FINGER)
    rect("Metal1", strips[1] - 0.105, 0.1, strips[1] + 0.105, FINGER + 0.58)
    gate_bar(x, int(REPLICA_NG), "replica")


# ---------------------------------------------------------------- pair row

# place the segments
output = globals().get("output", "build/layout/okemira_lobuf.gds")

widths = [0.3 + int(REPLICA_NG if kind == "R" else SEGMENT_NG) * STRIP_PITCH for kind in ROW]
row_width = sum(widths) + GAP * (len(ROW) - 1)
x = -row_width / 2
for kind, width in zip(ROW, widths):
    if kind == "R":
        replica(x)
    else:
        segment(x, *PAIR[kind])
    x += width + GAP
row_left, row_right = -row_width / 2, row_width / 2

# tie the substrate below the row
tap_left, tap_right = row_left - 0.5, row_right + 0.5
pcell("ptap1", {"w": f"{tap_right - tap_left:.2f}u", "l": "0.78u"}, tap_left, -1.98)
pin("vss", "Metal1", tap_left + 0.2, -1.84, tap_left + 1.2, -1.34)

# run the drain tracks along the row and the gate tracks out to their spines
for net, (y1, y2) in DRAIN_TRACKS.items():
    rect("Metal3", row_left - 0.3, y1, row_right + 0.3, y2)
gate_reach = max(-SPINES["gatep"] + 0.4, row_right)
rect("Metal2", -gate_reach, GATE_TRACKS["gatep"][0], row_right, GATE_TRACKS["gatep"][1])
rect("Metal2", row_left, GATE_TRACKS["gaten"][0], gate_reach, GATE_TRACKS["gaten"][1])
rect("Metal2", -3.0, GATE_TRACKS["replica"][0], 3.0, GATE_TRACKS["replica"][1])

# ---------------------------------------------------------------- loads

# place the load halves p n n p above the row
LOAD_Y = 8.0
LOAD_LINKS = {"drainp": 6.3, "drainn": LOAD_Y - 0.215}
LOAD_PITCH = LOAD_W + 1.0
halves = [-2 * LOAD_PITCH + 0.5 + k * LOAD_PITCH for k in range(4)]
load_x = {"drainp": (halves[0], halves[3]), "drainn": (halves[1], halves[2])}
for net, xs in load_x.items():
    for x0 in xs:
        pcell("rppd", {"w": f"{LOAD_W:g}u", "l": f"{LOAD_L:g}u"}, x0, LOAD_Y)
        centre = x0 + LOAD_W / 2
        if net == "drainp":
            rect("Metal1", x0 + 0.02, LOAD_LINKS[net] - 0.3, x0 + LOAD_W - 0.02, LOAD_Y)
            stack(centre, LOAD_LINKS[net], "Metal1", "Metal3")
        else:
            rect("Metal1", x0 + 0.02, LOAD_Y - 0.55, x0 + LOAD_W - 0.02, LOAD_Y)
            vias("Via1", x0 + 0.2, LOAD_Y - 0.5, x0 + LOAD_W - 0.2, LOAD_Y - 0.05)
            rect("Metal2", x0, LOAD_Y - 0.55, x0 + LOAD_W, LOAD_Y)
rect("Metal3", SPINES["drainp"] - 0.3, LOAD_LINKS["drainp"] - 0.3, halves[3] + LOAD_W / 2 + 0.3, LOAD_LINKS["drainp"] + 0.3)
rect("Metal2", halves[1] + 1.0, LOAD_Y - 0.43, -SPINES["drainp"] + 0.3, LOAD_Y)
stack(-SPINES["drainp"], LOAD_Y - 0.215, "Metal2", "Metal4", half=0.215)

# join the upper heads to vdd
vdd_y = LOAD_Y + LOAD_L
rect("Metal1", halves[0], vdd_y, halves[3] + LOAD_W, vdd_y + 1.0)
pin("vdd", "Metal1", -0.5, vdd_y + 0.2, 0.5, vdd_y + 0.8)

# ---------------------------------------------------------------- bias resistors below the row

SENSE_L, BIAS_L, START_L = 34.0, 19.0, 76.0
ROWS_Y = {"sense": -6.25, "bias": -8.75, "start": -11.25}
INNER = 2.0  # inner end of the side resistors


def link(head, x, high="Metal3"):
    """A resistor head stacked up to Metal3 and joined to a spine at x by a Metal3 strip."""
    stack(head[0], head[1], "Metal1", high)
    rect(high, min(head[0], x) - 0.3, head[1] - 0.3, max(head[0], x) + 0.3, head[1] + 0.3)


# place the sense and gate feed resistors of each side
for side in (-1, 1):
    drain_x, gate_x = SPINES["drainp"] * -side, SPINES["gatep"] * -side
    for row, length, outer_x in (("sense", SENSE_L, drain_x), ("bias", BIAS_L, gate_x)):
        x_left = -INNER - length if side < 0 else INNER
        left, right = resistor(length, x_left, ROWS_Y[row])
        outer, inner = (left, right) if side < 0 else (right, left)
        link(outer, outer_x)
        link(inner, SPINES["replica"])

# place the vblo pull across the cell
left, right = resistor(START_L, -START_L / 2, ROWS_Y["start"])
link(right, SPINES["replica"])
stack(left[0], left[1], "Metal1", "Metal2")
pin("vblo", "Metal2", left[0] - 1.3, left[1] - 0.3, left[0] + 0.3, left[1] + 0.3)

# ---------------------------------------------------------------- MIMs

# The bottom plate of each MIM, with its substrate capacitance, sits on the
# low-impedance side: the LO source at the input and the drain at the output.
IN_Y, OUT_Y = -20.0 - MIM_IN, 17.0
ISLAND = (IN_Y + MIM_IN + 2.0, IN_Y + MIM_IN + 3.2)
rgate_y = OUT_Y + MIM + 2.0


def top_plate(x, island, reach):
    """A Metal5 island outside the bottom plate, lifted to TopMetal1 that runs onto the top plate."""
    rect("Metal5", x - 0.6, island[0], x + 0.6, island[1])
    vias("TopVia1", x - 0.21, island[0] + 0.39, x + 0.21, island[1] - 0.39, 0.42, 0.42)
    rect("TopMetal1", x - 1.0, min(island[0] - 0.2, reach), x + 1.0, max(island[1] + 0.2, reach))


for side, lo, quad_gate in ((-1, "lop", "gp"), (1, "lon", "gn")):
    mim_x = -4.0 - MIM if side < 0 else 4.0
    in_x = -4.0 - MIM_IN if side < 0 else 4.0
    drain_x, gate_x = SPINES["drainp"] * -side, SPINES["gatep"] * -side
    edge = in_x - 0.6 if side < 0 else in_x + MIM_IN + 0.6

    # place the input MIM, bottom plate on the LO pin
    pcell("cmim", {"w": f"{MIM_IN:g}u", "l": f"{MIM_IN:g}u"}, in_x, IN_Y)
    pin(lo, "Metal5", edge, IN_Y + 3.0, edge + 1.0 * side, IN_Y + 4.0)
    track = GATE_TRACKS["gatep" if side < 0 else "gaten"]
    rect("Metal4", gate_x - 0.3, ISLAND[0], gate_x + 0.3, track[1])
    vias("Via4", gate_x - 0.3, ISLAND[0] + 0.1, gate_x + 0.3, ISLAND[0] + 0.4)
    top_plate(gate_x, ISLAND, IN_Y + MIM_IN - 2.0)

    # place the output MIM, bottom plate on the drain
    pcell("cmim", {"w": f"{MIM:g}u", "l": f"{MIM:g}u"}, mim_x, OUT_Y)
    vias("Via4", drain_x - 0.3, OUT_Y + 0.5, drain_x + 0.3, OUT_Y + 1.5)

    # feed the quad gate from vbqg above the output MIM
    x_left = -4.0 - BIAS_L if side < 0 else 4.0
    left, right = resistor(BIAS_L, x_left, rgate_y)
    outer, inner = (left, right) if side < 0 else (right, left)
    stack(outer[0], outer[1], "Metal1", "Metal5")
    top_plate(outer[0], (outer[1] - 0.6, outer[1] + 0.6), OUT_Y + MIM - 2.0)
    pin(quad_gate, "TopMetal1", outer[0] - 0.8, outer[1] - 0.5, outer[0] + 0.8, outer[1] + 0.5)
    stack(inner[0], inner[1], "Metal1", "Metal2")
    rect("Metal2", min(inner[0], 0.0), inner[1] - 0.3, max(inner[0], 0.0), inner[1] + 0.3)
pin("vbqg", "Metal2", -0.5, rgate_y + BIAS_W / 2 - 0.3, 0.5, rgate_y + BIAS_W / 2 + 0.3)

# ---------------------------------------------------------------- spines

for side in (-1, 1):
    # tap the drain spine at the sense link, drain track and load link
    x = SPINES["drainp"] * -side
    track = DRAIN_TRACKS["drainp" if side < 0 else "drainn"]
    taps = [ROWS_Y["sense"] + 0.25, sum(track) / 2] + ([LOAD_LINKS["drainp"]] if side < 0 else [])
    rect("Metal4", x - 0.3, taps[0] - 0.3, x + 0.3, OUT_Y + 1.5)
    for y in taps:
        vias("Via3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # tap the gate spine at the gate track and the feed link
    x = SPINES["gatep"] * -side
    y = sum(GATE_TRACKS["gatep" if side < 0 else "gaten"]) / 2
    stack(x, y, "Metal2", "Metal4")
    vias("Via3", x - 0.3, ROWS_Y["bias"] - 0.05, x + 0.3, ROWS_Y["bias"] + 0.55)

# tap the replica spine at its three links and the replica track
rect("Metal4", -0.3, ROWS_Y["start"] - 0.05, 0.3, GATE_TRACKS["replica"][1])
for row in ("sense", "bias", "start"):
    vias("Via3", -0.3, ROWS_Y[row] - 0.05, 0.3, ROWS_Y[row] + 0.55)
stack(0.0, sum(GATE_TRACKS["replica"]) / 2, "Metal2", "Metal4")

# write the GDS
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"okemira_lobuf: cell {box.width():.2f} x {box.height():.2f} um, wrote {output}")
