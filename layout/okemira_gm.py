# Okemira transconductor layout

from layout.draw import Drawing

# row and device sizes
HALF_W, HALF_NG, L = "28u", "7", "0.13u"
DUMMY_W = "4u"
FINGER = 4.0  # finger width, the row's Activ height (um)
GAP = 0.8  # Activ gap between neighbours in the row
STRIP0, STRIP_PITCH = 0.15, 0.51  # first contact strip centre and strip pitch
HALF_WIDTH = 0.3 + int(HALF_NG) * STRIP_PITCH
DUMMY_WIDTH = 0.81
MIM_IN, MIM_PRI = 45.0, 21.1
BIAS_W, BIAS_L = 1.0, 20.0

# halves A B | B A put the centroids of xmp (A) and xmn (B) on the centre line
PAIR = {"A": ("gatep", "dp"), "B": ("gaten", "dn")}
ROW = ["A", "B", "B", "A"]

# drain bands inside the fingers (Metal2 straps, Metal3 tracks) and gate tracks below the row (Metal2)
# The dn band is the one nearer the gate bars because it balances the gate-drain
# coupling of the two sides. With dp there, gatep took 1.1 fF to dp and gaten 0.6 fF to dn.
DRAIN_BANDS = {"dn": (0.3, 1.8), "dp": (2.2, 3.7)}
GATE_TRACKS = {"gatep": (-1.7, -1.3), "gaten": (-2.5, -2.1)}
GATE_BAR = (-0.78, -0.48)

# the p side sits at negative x, the n side mirrored
DRAIN_RISER = 2.0  # Metal4 risers to the primary MIM, 1.5 um wide for the 1.2 mA of each side
RISER_HALF = 0.75
GATE_TAP = 5.5  # Metal3 drop from the gate track to the input MIM's top plate
BIAS_X = 1.7  # gate bias resistor centre

# ring round the row
RING_IN, RING_W = 1.2, 0.78

drawing = Drawing("okemira_gm")
rect, vias, stack, pin = drawing.rect, drawing.vias, drawing.stack, drawing.pin
output = globals().get("output", "build/layout/okemira_gm.gds")


def strip_x(x, k):
    return x + STRIP0 + k * STRIP_PITCH


def half(x, right_side, gate, drain):
    """One seven-finger half at x, sources at its outer end, drains strapped to their band."""
    drawing.pcell("nmos", {"w": HALF_W, "l": L, "ng": HALF_NG}, x, 0)
    fingers = int(HALF_NG)
    strips = [strip_x(x, k) for k in range(fingers + 1)]
    sources, drains = (strips[1::2], strips[0::2]) if right_side else (strips[0::2], strips[1::2])

    # take the sources up to the ring
    for cx in sources:
        rect("Metal1", cx - 0.13, FINGER, cx + 0.13, source_top)

    # strap the drains in their own band
    y1, y2 = DRAIN_BANDS[drain]
    for cx in drains:
        rect("Metal1", cx - 0.105, y1, cx + 0.105, y2)
        vias("Via1", cx - 0.095, y1 + 0.05, cx + 0.095, y2 - 0.05)
    rect("Metal2", x, y1, x + HALF_WIDTH, y2)
    vias("Via2", x + 0.05, y1 + 0.05, x + HALF_WIDTH - 0.05, y2 - 0.05)

    # join the gates in a contacted poly bar below the row
    gates = [x + 0.405 + k * STRIP_PITCH for k in range(fingers)]
    for gx in gates:
        rect("GatPoly", gx - 0.065, GATE_BAR[0], gx + 0.065, -0.18)
        rect("Cont", gx - 0.08, GATE_BAR[0] + 0.07, gx + 0.08, GATE_BAR[0] + 0.23)
    rect("GatPoly", x + 0.25, GATE_BAR[0], x + HALF_WIDTH - 0.25, GATE_BAR[1])
    rect("Metal1", x + 0.275, GATE_BAR[0] + 0.02, x + HALF_WIDTH - 0.275, GATE_BAR[1] - 0.02)

    # drop a Metal1 stub onto the gate track
    stub = x + HALF_WIDTH / 2
    y1, y2 = GATE_TRACKS[gate]
    rect("Metal1", stub - 0.13, y1, stub + 0.13, GATE_BAR[1] - 0.02)
    vias("Via1", stub - 0.095, y1 + 0.1, stub + 0.095, y2 - 0.1)


def dummy(x):
    """A one-finger dummy with gate, source and drain tied up to the ring."""
    drawing.pcell("nmos", {"w": DUMMY_W, "l": L, "ng": "1"}, x, 0)
    rect("GatPoly", x + 0.34, 4.18, x + 0.47, 4.9)
    rect("GatPoly", x + 0.25, 4.6, x + 0.56, 4.9)
    rect("Cont", x + 0.325, 4.67, x + 0.485, 4.83)
    rect("Metal1", x + 0.07, FINGER, x + 0.74, source_top)


def bias_head(x, y):
    """A resistor head lifted to Metal3."""
    vias("Via1", x - 0.4, y - 0.15, x + 0.4, y + 0.15, inset=0.0)
    rect("Metal2", x - 0.45, y - 0.3, x + 0.45, y + 0.3)
    vias("Via2", x - 0.4, y - 0.25, x + 0.4, y + 0.25)
    rect("Metal3", x - 0.45, y - 0.3, x + 0.45, y + 0.3)


def top_plate_tap(x, island, reach):
    """A Metal5 island clear of the bottom plate, lifted to TopMetal1 that runs onto the top plate."""
    rect("Metal5", x - 0.6, island[0], x + 0.6, island[1])
    vias("TopVia1", x - 0.21, island[0] + 0.39, x + 0.21, island[1] - 0.39)
    rect("TopMetal1", x - 1.0, min(island[0] - 0.2, reach), x + 1.0, max(island[1] + 0.2, reach))


# ---------------------------------------------------------------- pair row

ring_bottom = GATE_TRACKS["gaten"][0] - 0.5 - RING_W
ring_top = FINGER + RING_IN
source_top = ring_top + 0.5

# place the halves and the dummies
row_width = len(ROW) * HALF_WIDTH + (len(ROW) - 1) * GAP
row_left = -row_width / 2
for index, kind in enumerate(ROW):
    half(row_left + index * (HALF_WIDTH + GAP), index >= len(ROW) // 2, *PAIR[kind])
dummy_x = row_left - GAP - DUMMY_WIDTH
dummy(dummy_x)
dummy(-dummy_x - DUMMY_WIDTH)

# draw the ptap ring
left = dummy_x - RING_IN - RING_W
right = -left
span = f"{right - left:.2f}u"
drawing.pcell("ptap1", {"w": span, "l": f"{RING_W}u"}, left, ring_bottom)
drawing.pcell("ptap1", {"w": span, "l": f"{RING_W}u"}, left, ring_top)
for x in (left, right - RING_W):
    drawing.pcell("ptap1", {"w": f"{RING_W}u", "l": f"{ring_top - ring_bottom - RING_W:.2f}u"}, x, ring_bottom + RING_W)

# close the ring's Metal1 at the corners, where the bars' own Metal1 leaves notches
for y in (ring_bottom, ring_top):
    rect("Metal1", left + 0.09, y + 0.09, right - 0.09, y + RING_W - 0.09)
for x in (left, right - RING_W):
    rect("Metal1", x + 0.09, ring_bottom + 0.09, x + RING_W - 0.09, ring_top + RING_W - 0.09)

# widen the top bar in Metal1 to carry both sources to the vss pin
vss_top = ring_top + 2.6
rect("Metal1", left + 0.16, ring_top + 0.09, right - 0.16, vss_top)
pin("vss", "Metal1", left + 0.16, ring_top + 0.5, left + 1.16, vss_top - 0.5)

# run the drain tracks over the halves of their own side
outer = row_width / 2
inner = outer - HALF_WIDTH - GAP
for net, reach in (("dp", outer), ("dn", inner)):
    rect("Metal3", -reach, DRAIN_BANDS[net][0], reach, DRAIN_BANDS[net][1])

# run the gate tracks, each out to its own tap
rect("Metal2", -outer, GATE_TRACKS["gatep"][0], outer, GATE_TRACKS["gatep"][1])
rect("Metal2", -GATE_TAP - 0.5, GATE_TRACKS["gaten"][0], GATE_TAP + 0.5, GATE_TRACKS["gaten"][1])

# ---------------------------------------------------------------- primary MIM above the row

# place the MIM, top plate on dp and bottom plate on dn
pri_y = vss_top + 2.0
drawing.pcell("cmim", {"w": f"{MIM_PRI:g}u", "l": f"{MIM_PRI:g}u"}, -MIM_PRI / 2, pri_y)
plate_bottom = pri_y - 0.6

for side, net in ((-1, "dp"), (1, "dn")):
    x = side * DRAIN_RISER
    y1, y2 = DRAIN_BANDS[net]
    reach = plate_bottom + 0.6 if net == "dn" else plate_bottom - 0.3
    rect("Metal4", x - RISER_HALF, y1, x + RISER_HALF, reach)
    vias("Via3", x - RISER_HALF, y1, x + RISER_HALF, y2, inset=0.06)

    # pin each drain on a Metal3 pad above the ring
    pad = (ring_top + 1.0, ring_top + 2.0)
    vias("Via3", x - RISER_HALF, pad[0], x + RISER_HALF, pad[1], inset=0.06)
    pin(net, "Metal3", x - RISER_HALF, pad[0], x + RISER_HALF, pad[1])

# land dn on the bottom plate
vias("Via4", DRAIN_RISER - RISER_HALF, plate_bottom + 0.05, DRAIN_RISER + RISER_HALF, plate_bottom + 0.55)

# reach the top plate for dp through an island under the plate
island = (plate_bottom - 1.5, plate_bottom - 0.3)
rect("Metal5", -DRAIN_RISER - RISER_HALF, island[0], -DRAIN_RISER + RISER_HALF, island[1])
vias("Via4", -DRAIN_RISER - RISER_HALF, island[0], -DRAIN_RISER + RISER_HALF, island[1], inset=0.1)
top_plate_tap(-DRAIN_RISER, island, pri_y + 2.0)

# ---------------------------------------------------------------- input MIMs and gate bias below the row

mim_top = ring_bottom - 3.5
tap_y = mim_top + 1.5  # centre of the gate tap island, clear of the bottom plate
for side, gate, rf in ((-1, "gatep", "rfp"), (1, "gaten", "rfn")):
    # place the input MIM, top plate on the gate and bottom plate on the pin
    mim_x = -4.0 - MIM_IN if side < 0 else 4.0
    drawing.pcell("cmim", {"w": f"{MIM_IN:g}u", "l": f"{MIM_IN:g}u"}, mim_x, mim_top - MIM_IN)
    edge = mim_x - 0.6 if side < 0 else mim_x + MIM_IN + 0.6
    pin(rf, "Metal5", edge, mim_top - MIM_IN - 0.6, edge - side * 1.0, mim_top - MIM_IN + 0.4)

    # tap the top plate and drop the gate track onto it
    x = side * GATE_TAP
    top_plate_tap(x, (tap_y - 0.6, tap_y + 0.6), mim_top - 2.0)
    stack(x, tap_y, "Metal3", "Metal5", half=0.5)
    y1, y2 = GATE_TRACKS[gate]
    rect("Metal3", x - 0.3, tap_y - 0.5, x + 0.3, y2)
    vias("Via2", x - 0.3, y1, x + 0.3, y2, inset=0.06)

    # place the bias resistor in the gap between the input MIMs, its upper head on the gate
    bias_left = side * BIAS_X - BIAS_W / 2
    bias_y = tap_y - BIAS_L - 0.28
    drawing.pcell("rppd", {"w": f"{BIAS_W:g}u", "l": f"{BIAS_L:g}u"}, bias_left, bias_y)
    bias_head(side * BIAS_X, tap_y)
    rect("Metal3", min(x, side * BIAS_X) - 0.3, tap_y - 0.3, max(x, side * BIAS_X) + 0.3, tap_y + 0.3)

# join the lower heads and bring vbgm down to the cell's lower edge
vbgm_y = bias_y - 0.28
rect("Metal1", -BIAS_X - 0.48, vbgm_y - 0.15, BIAS_X + 0.48, vbgm_y + 0.15)
vias("Via1", -0.2, vbgm_y - 0.15, 0.2, vbgm_y + 0.15, inset=0.0)
cell_bottom = mim_top - MIM_IN - 0.6
rect("Metal2", -0.3, cell_bottom, 0.3, vbgm_y + 0.15)
pin("vbgm", "Metal2", -0.3, cell_bottom, 0.3, cell_bottom + 1.0)

drawing.write(output)
