# Okemira IF amplifier layout

from layout.draw import Drawing

TRACK_H, TRACK_PITCH = 0.5, 0.8
GAP = 0.8  # Activ gap between segments
SPINE_W = 0.6

# segments of each device: ng, w, gate, source, drain
SINKS = {"A": (5, "20u", "vbif", "vss", "srcp"), "B": (5, "20u", "vbif", "vss", "srcn")}
PAIR = {"A": (10, "10u", "inp", "srcp", "outp"), "B": (10, "10u", "inn", "srcn", "outn")}
SOURCES = {"A": (18, "90u", "cmc", "degenp", "outp"), "B": (18, "90u", "cmc", "degenn", "outn")}

# Metal3 spines, p side at negative x and n side mirrored
SPINES = {"srcp": -3.0, "srcn": 3.0, "inp": -7.0, "inn": 7.0,
          "outp": -11.0, "outn": 11.0, "degenp": -15.0, "degenn": 15.0}

draw = Drawing("okemira_ifamp")
tracks = draw.tracks


def row_width(order, devices, dummy_ng, pitch):
    widths = [0.3 + devices[k][0] * pitch for k in order]
    return sum(widths) + GAP * (len(order) + 1) + 2 * (0.3 + dummy_ng * pitch)


def row(y0, kind, length, finger, order, devices, bottom, gates, tie, dummy_w, edge):
    """One row of segments between two tied dummies, with its Metal2 tracks below and gate tracks above."""
    pitch = length + 0.38
    below = {net: (y0 - TRACK_PITCH * (j + 1), y0 - TRACK_PITCH * (j + 1) + TRACK_H) for j, net in enumerate(bottom)}
    above = {net: (y0 + finger + 0.9 + TRACK_PITCH * j, y0 + finger + 0.9 + TRACK_PITCH * j + TRACK_H)
             for j, net in enumerate(gates)}
    for net, (y1, y2) in list(below.items()) + list(above.items()):
        draw.track(net, y1, y2, -edge, edge)

    # place dummies and segments centred on x = 0
    dummy = (1, dummy_w, tie, tie, tie)
    items = [dummy] + [devices[k] for k in order] + [dummy]
    widths = [0.3 + item[0] * pitch for item in items]
    x = -(sum(widths) + GAP * (len(items) - 1)) / 2
    for item, width in zip(items, widths):
        fingers, w, gate, source, drain = item
        draw.pcell(kind, {"w": w, "l": f"{length:g}u", "ng": str(fingers)}, x, y0)

        # drop each strip to its own track
        for k in range(fingers + 1):
            cx = x + 0.15 + k * pitch
            net = source if k % 2 == 0 else drain
            y1, y2 = below[net]
            top = y0 + finger + (0.58 if item is dummy else 0)
            draw.rect("Metal1", cx - 0.105, y1, cx + 0.105, top)
            draw.vias("Via1", cx - 0.105, y1, cx + 0.105, y2, inset=0.01)
        if item is dummy:
            draw.gate_bar(x, 1, length, pitch, y0 + finger, 0, 0, tie=True)
        else:
            draw.gate_bar(x, fingers, length, pitch, y0 + finger, *above[gate])
        x += width + GAP
    lowest = y0 - TRACK_PITCH * len(bottom)
    highest = y0 + finger + 0.9 + TRACK_PITCH * (len(gates) - 1) + TRACK_H
    return lowest, highest, below[tie]


def ordered(nets, index):
    """Track order of a row, reversed on every other row so that the strips of both sides cross as many tracks."""
    return nets if index % 2 == 0 else nets[::-1]


# draw the NMOS block

SINK_ROWS = (["A", "B", "B", "A"], ["B", "A", "A", "B"])
PAIR_ROWS = (["A", "B", "B", "A", "A", "B"], ["B", "A", "A", "B", "B", "A"])
nmos_half = max(row_width(PAIR_ROWS[0], PAIR, 1, 0.88), row_width(SINK_ROWS[0], SINKS, 1, 2.38)) / 2
nmos_edge = nmos_half + 1.2 + 0.78

# stack the sink rows, then the pair rows
y = 0.0
spans, ties = [], []
for index, order in enumerate(SINK_ROWS):
    bottom = ordered(["srcp", "vss", "srcn"], index)
    y0 = y + TRACK_PITCH * len(bottom)
    low, high, tie = row(y0, "nmos", 2.0, 4.0, order, SINKS, bottom, ["vbif"], "vss", "4u", nmos_edge)
    spans.append((low, high))
    ties.append(tie)
    y = high + 0.4
for index, order in enumerate(PAIR_ROWS):
    bottom = ordered(["outp", "srcp", "vss", "srcn", "outn"], index)
    y0 = y + TRACK_PITCH * len(bottom)
    low, high, tie = row(y0, "nmos", 0.5, 1.0, order, PAIR, bottom, ["inp", "inn"], "vss", "1u", nmos_edge)
    spans.append((low, high))
    ties.append(tie)
    y = high + 0.4

# tie the substrate to vss
nmos_bottom, nmos_top = spans[0][0] - 0.6 - 0.78, spans[-1][1] + 0.6 + 0.78
draw.tap_ring("ptap1", -nmos_edge, nmos_bottom, nmos_edge, nmos_top, 0.78, ties)
draw.pin("vss", "Metal1", -nmos_edge + 0.16, nmos_bottom + 0.14, -nmos_edge + 1.16, nmos_bottom + 0.64)

# join the sink gates on a centre spine
vbif = [t for t in tracks["vbif"]]
draw.rect("Metal3", -SPINE_W / 2, vbif[0][0], SPINE_W / 2, vbif[-1][1])
for y1, y2 in vbif:
    draw.vias("Via2", -SPINE_W / 2, y1, SPINE_W / 2, y2, inset=0.06)
draw.pin("vbif", "Metal3", -SPINE_W / 2, vbif[0][0], SPINE_W / 2, vbif[0][1])

# draw the resistors

# C, L and D are the source resistors, quad loads and output loads, each in two
# parallel halves. Each half has its mirror image about x = 0 on the same net,
# which gives every pair one centroid.
RESISTORS = {"C": (2.0, 6.0, "degen"), "L": (2.0, 6.7, "in"), "D": (1.0, 22.9, "out")}
LEFT = [("C", "p"), ("C", "n"), ("L", "p"), ("L", "n"), ("D", "p"), ("D", "n")]
RES_GAP = 1.2
XRS_W, XRS_L = 2.0, 7.4

band = ["inp", "outp", "degenp", "degenn", "outn", "inn"]
y_res = nmos_top + 1.0 + TRACK_PITCH * len(band) + 0.6
band_edge = 22.0
band_tracks = {}
for j, net in enumerate(band):
    y1 = y_res - 1.0 - TRACK_PITCH * j - TRACK_H
    band_tracks[net] = (y1, y1 + TRACK_H)
    draw.track(net, y1, y1 + TRACK_H, -band_edge, band_edge)
y_rail = y_res + max(length for _, length, _ in RESISTORS.values()) + 2.2


def resistor(x, w, length, net):
    """One rppd body from (x, y_res), its lower head down to the net's band track and its upper head up to the rail."""
    draw.pcell("rppd", {"w": f"{w:g}u", "l": f"{length:g}u"}, x, y_res)
    cx, half = x + w / 2, min(0.3, w / 2 - 0.02)
    y1, y2 = band_tracks[net]
    draw.rect("Metal1", cx - half, y1, cx + half, y_res - 0.13)
    draw.vias("Via1", cx - half, y1, cx + half, y2, inset=0.03)
    draw.rect("Metal1", x + 0.02, y_res + length + 0.13, x + w - 0.02, y_rail + 0.5)


# place the halves mirror-imaged about the degeneration resistor
x = -XRS_W / 2 - RES_GAP
for kind, side in reversed(LEFT):
    w, length, stem = RESISTORS[kind]
    resistor(x - w, w, length, stem + side)
    resistor(-x, w, length, stem + side)
    x -= w + RES_GAP

# run each head of the degeneration resistor to its spine
draw.pcell("rppd", {"w": f"{XRS_W:g}u", "l": f"{XRS_L:g}u"}, -XRS_W / 2, y_res)
for net, y_head in (("srcp", y_res - 0.28), ("srcn", y_res + XRS_L + 0.28)):
    draw.vias("Via1", -XRS_W / 2 + 0.02, y_head - 0.15, XRS_W / 2 - 0.02, y_head + 0.15, inset=0.0)
    x = SPINES[net]
    draw.rect("Metal2", min(x - SPINE_W / 2, -XRS_W / 2), y_head - 0.25, max(x + SPINE_W / 2, XRS_W / 2), y_head + 0.25)
    tracks[net].append((y_head - 0.25, y_head + 0.25))

# draw the PMOS block

SOURCE_ROWS = (["A", "B", "B", "A"], ["B", "A", "A", "B"], ["A", "B", "B", "A"], ["B", "A", "A", "B"])
pmos_half = row_width(SOURCE_ROWS[0], SOURCES, 1, 1.38) / 2
pmos_edge = pmos_half + 1.2 + 1.0

# An ntap bar between the second and third rows keeps every PMOS within 20 um of a well tie (LU.a).
# The track order runs normal, reversed, reversed, normal, so that degenp and
# degenn each lie next to one cmc gate track.
y = y_rail + 1.0 + 1.0
spans, ties, well_bars = [], [], []
for index, order in enumerate(SOURCE_ROWS):
    bottom = ordered(["degenp", "outp", "vdd", "outn", "degenn"], (0, 1, 1, 0)[index])
    y0 = y + TRACK_PITCH * len(bottom)
    low, high, tie = row(y0, "pmos", 1.0, 5.0, order, SOURCES, bottom, ["cmc"], "vdd", "5u", pmos_edge)
    spans.append((low, high))
    ties.append(tie)
    y = high + 0.4
    if index == 1:
        well_bars.append(y + 0.4)
        y += 2.2

# tie the well to vdd through an ntap ring whose lower bar is the resistor rail
pmos_top = spans[-1][1] + 1.0 + 1.0
draw.tap_ring("ntap1", -pmos_edge, y_rail, pmos_edge, pmos_top, 1.0, ties)
for bar in well_bars:
    draw.pcell("ntap1", {"w": f"{2 * pmos_edge - 2.0:.2f}u", "l": "1u"}, -pmos_edge + 1.0, bar)
    draw.rect("Metal1", -pmos_edge + 0.5, bar + 0.03, pmos_edge - 0.5, bar + 0.97)
draw.rect("NWell", -pmos_edge - 0.3, y_rail - 0.3, pmos_edge + 0.3, pmos_top + 0.3)
draw.rect("Metal1", -band_edge, y_rail + 0.03, band_edge, y_rail + 0.97)
draw.pin("vdd", "Metal1", -pmos_edge + 0.2, y_rail + 0.2, -pmos_edge + 1.2, y_rail + 0.8)

# join the source gates on a centre spine
cmc = tracks["cmc"]
draw.rect("Metal3", -SPINE_W / 2, cmc[0][0], SPINE_W / 2, cmc[-1][1])
for y1, y2 in cmc:
    draw.vias("Via2", -SPINE_W / 2, y1, SPINE_W / 2, y2, inset=0.06)
draw.pin("cmc", "Metal3", -SPINE_W / 2, cmc[-1][0], SPINE_W / 2, cmc[-1][1])

# join the rows on their spines

ends = {}
for net, x in SPINES.items():
    spans = tracks[net]
    y1, y2 = min(t[0] for t in spans), max(t[1] for t in spans)
    draw.rect("Metal3", x - SPINE_W / 2, y1, x + SPINE_W / 2, y2)
    for t1, t2 in spans:
        draw.vias("Via2", x - SPINE_W / 2, t1, x + SPINE_W / 2, t2, inset=0.06)
    ends[net] = (y1, y2)
for net in ("inp", "inn", "outp", "outn"):
    x, (y1, y2) = SPINES[net], ends[net]
    draw.pin(net, "Metal3", x - SPINE_W / 2, y2 - 1.0, x + SPINE_W / 2, y2)

# place the IF filter MIM

# The MIM sits above the sources, top plate on inp and bottom plate on inn,
# reached by Metal4 risers from the tops of their spines.
MIM = 32.0
mim_x, mim_y = -MIM / 2, pmos_top + 4.0
draw.pcell("cmim", {"w": f"{MIM:g}u", "l": f"{MIM:g}u"}, mim_x, mim_y)
plate_bottom = mim_y - 0.6

for net in ("inp", "inn"):
    x, (y1, y2) = SPINES[net], ends[net]
    draw.vias("Via3", x - SPINE_W / 2, y2 - 0.5, x + SPINE_W / 2, y2, inset=0.06)

# lift inn onto the bottom plate's margin
x = SPINES["inn"]
draw.rect("Metal4", x - 0.4, ends["inn"][1] - 0.5, x + 0.4, mim_y - 0.05)
draw.vias("Via4", x - 0.4, plate_bottom + 0.05, x + 0.4, mim_y - 0.05)

# lift inp to an island below the plate and run TopMetal1 onto the top plate
x = SPINES["inp"]
island = (plate_bottom - 1.8, plate_bottom - 0.6)
draw.rect("Metal4", x - 0.4, ends["inp"][1] - 0.5, x + 0.4, island[1])
draw.rect("Metal5", x - 0.6, island[0], x + 0.6, island[1])
draw.vias("Via4", x - 0.4, island[0] + 0.1, x + 0.4, island[0] + 0.5)
draw.vias("TopVia1", x - 0.21, island[0] + 0.39, x + 0.21, island[1] - 0.39)
draw.rect("TopMetal1", x - 1.0, island[0] - 0.2, x + 1.0, mim_y + 1.5)

draw.write(globals().get("output", "build/layout/okemira_ifamp.gds"))
