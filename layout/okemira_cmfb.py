# Okemira IF common-mode feedback layout

from layout.draw import Drawing

TRACK_H, TRACK_PITCH = 0.5, 0.8
GAP = 0.8  # Activ gap between segments
SPINE_W = 0.6

# segments: ng, w, gate, source, drain
TAIL = {"M": (2, "4u", "bias", "vss", "bias"), "T": (4, "8u", "bias", "vss", "tail"),
        "A": (2, "10u", "cms", "tail", "mirror"), "B": (2, "10u", "cmref", "tail", "cmc")}
MIRROR = {"A": (3, "15u", "mirror", "vdd", "mirror"), "B": (3, "15u", "mirror", "vdd", "cmc")}

# Metal3 spines
SPINES = {"bias": -3.0, "cms": 0.0, "mirror": 3.0, "cmc": 6.0, "outp": -9.0, "outn": 9.0}

draw = Drawing("okemira_cmfb")
tracks = draw.tracks


def um(text):
    return float(text.rstrip("u"))


def row(y0, kind, length, order, devices, bottom, gates, tie, dummy_w, edge):
    """One row of segments between two tied dummies, Metal2 tracks below and gate tracks above."""
    pitch = length + 0.38
    dummy = (1, dummy_w, tie, tie, tie)
    items = [dummy] + [devices[k] for k in order] + [dummy]
    finger = max(um(item[1]) / item[0] for item in items)
    below = {net: (y0 - TRACK_PITCH * (j + 1), y0 - TRACK_PITCH * (j + 1) + TRACK_H) for j, net in enumerate(bottom)}
    above = {net: (y0 + finger + 0.9 + TRACK_PITCH * j, y0 + finger + 0.9 + TRACK_PITCH * j + TRACK_H)
             for j, net in enumerate(gates)}
    for net, (y1, y2) in list(below.items()) + list(above.items()):
        draw.track(net, y1, y2, -edge, edge)

    # place dummies and segments centred on x = 0
    widths = [0.3 + item[0] * pitch for item in items]
    x = -(sum(widths) + GAP * (len(items) - 1)) / 2
    for item, width in zip(items, widths):
        fingers, w, gate, source, drain = item
        height = um(w) / fingers
        draw.pcell(kind, {"w": w, "l": f"{length:g}u", "ng": str(fingers)}, x, y0)

        # drop each strip to its own track
        for k in range(fingers + 1):
            cx = x + 0.15 + k * pitch
            net = source if k % 2 == 0 else drain
            y1, y2 = below[net]
            top = y0 + height + (0.58 if item is dummy else 0)
            draw.rect("Metal1", cx - 0.105, y1, cx + 0.105, top)
            draw.vias("Via1", cx - 0.105, y1, cx + 0.105, y2, inset=0.01)
        if item is dummy:
            draw.gate_bar(x, 1, length, pitch, y0 + height, 0, 0, tie=True)
        else:
            draw.gate_bar(x, fingers, length, pitch, y0 + height, *above[gate])
        x += width + GAP
    lowest = y0 - TRACK_PITCH * len(bottom)
    highest = y0 + finger + 0.9 + TRACK_PITCH * (len(gates) - 1) + TRACK_H
    return lowest, highest, below[tie]


def row_half(order, devices, length, dummy_ng=1):
    pitch = length + 0.38
    widths = [0.3 + devices[k][0] * pitch for k in order] + [0.3 + dummy_ng * pitch] * 2
    return (sum(widths) + GAP * (len(widths) - 1)) / 2


def spine(net, extra=()):
    """A Metal3 spine over every track of the net, with a cut at each."""
    x = SPINES[net]
    spans = tracks.get(net, []) + list(extra)
    y1, y2 = min(t[0] for t in spans), max(t[1] for t in spans)
    draw.rect("Metal3", x - SPINE_W / 2, y1, x + SPINE_W / 2, y2)
    for t1, t2 in tracks.get(net, []):
        draw.vias("Via2", x - SPINE_W / 2, t1, x + SPINE_W / 2, t2, inset=0.06)
    return y1, y2


# draw the tail and error pair row

# The error pair is A B B A between the two halves of the tail, with the bias diode at the left end.
NMOS_ORDER = ["M", "T", "A", "B", "B", "A", "T"]
nmos_bottom_nets = ["vss", "tail", "mirror", "cmc", "bias"]
y0 = TRACK_PITCH * len(nmos_bottom_nets)
nmos_edge = row_half(NMOS_ORDER, TAIL, 1.0) + 1.2 + 0.78
low, high, tie = row(y0, "nmos", 1.0, NMOS_ORDER, TAIL, nmos_bottom_nets, ["bias", "cms", "cmref"],
                           "vss", "2u", nmos_edge)
nmos_bottom, nmos_top = low - 0.6 - 0.78, high + 0.6 + 0.78
draw.tap_ring("ptap1", -nmos_edge, nmos_bottom, nmos_edge, nmos_top, 0.78, [tie])
draw.pin("vss", "Metal1", -nmos_edge + 0.1, nmos_bottom + 0.14, -nmos_edge + 1.1, nmos_bottom + 0.64)
y1, y2 = tracks["cmref"][0]
draw.pin("cmref", "Metal2", -nmos_edge, y1, -nmos_edge + 1.0, y2)

# draw the resistors

# Each sense resistor is eight series segments and xrb three. A chain runs
# from its first lower head, joined alternately at the upper and lower heads.
SENSE_N, SENSE_L = 8, 27.5
BIAS_N, BIAS_L = 3, 22.2
RES_W, RES_PITCH = 0.5, 1.7

band = ["outp", "cms", "bias", "outn"]
y_res = nmos_top + 1.0 + TRACK_PITCH * len(band) + 0.6
band_edge = 20.0
band_tracks = {}
for j, net in enumerate(band):
    y1 = y_res - 1.0 - TRACK_PITCH * j - TRACK_H
    band_tracks[net] = (y1, y1 + TRACK_H)
    draw.track(net, y1, y1 + TRACK_H, -band_edge, band_edge)
y_rail = y_res + SENSE_L + 2.2


def head(length, upper):
    """The y of a segment's head, with its lower and upper edges."""
    return (y_res + length + 0.13, y_res + length + 0.43) if upper else (y_res - 0.43, y_res - 0.13)


def chain(xs, length, first, last):
    """Series segments at xs from first (lower head of xs[0]) to last (a band track or, upper, the rail)."""
    for x in xs:
        draw.pcell("rppd", {"w": f"{RES_W:g}u", "l": f"{length:g}u"}, x, y_res)
    for k in range(len(xs) - 1):
        y1, y2 = head(length, k % 2 == 0)
        left, right = sorted((xs[k], xs[k + 1]))
        draw.rect("Metal1", left + 0.02, y1, right + RES_W - 0.02, y2)
    for x, net in ((xs[0], first), (xs[-1], last)):
        cx = x + RES_W / 2
        if net == "vdd":
            draw.rect("Metal1", x + 0.02, y_res + length + 0.13, x + RES_W - 0.02, y_rail + 0.5)
            continue
        y1, y2 = band_tracks[net]
        draw.rect("Metal1", cx - 0.23, y1, cx + 0.23, y_res - 0.13)
        draw.vias("Via1", cx - 0.23, y1, cx + 0.23, y2, inset=0.02)


# place the sense chains mirror-imaged with xrb between them
inner = (BIAS_N * RES_PITCH) / 2 + 0.6
left_xs = [-inner - RES_PITCH * (SENSE_N - k) for k in range(SENSE_N)]
right_xs = [-x - RES_W for x in left_xs]
chain(left_xs, SENSE_L, "outp", "cms")
chain(right_xs, SENSE_L, "outn", "cms")
bias_xs = [-BIAS_N * RES_PITCH / 2 + 0.6 + k * RES_PITCH for k in range(BIAS_N)]
chain(bias_xs, BIAS_L, "bias", "vdd")

# draw the mirror row

pmos_edge = row_half(["A", "B", "B", "A"], MIRROR, 0.5) + 1.2 + 1.0
pmos_bottom_nets = ["vdd", "mirror", "cmc"]
y0 = y_rail + 2.0 + TRACK_PITCH * len(pmos_bottom_nets)
low, high, tie = row(y0, "pmos", 0.5, ["A", "B", "B", "A"], MIRROR, pmos_bottom_nets, ["mirror"],
                           "vdd", "5u", pmos_edge)
pmos_top = high + 1.0 + 1.0
draw.tap_ring("ntap1", -pmos_edge, y_rail, pmos_edge, pmos_top, 1.0, [tie])
draw.rect("NWell", -pmos_edge - 0.3, y_rail - 0.3, pmos_edge + 0.3, pmos_top + 0.3)
draw.rect("Metal1", -band_edge, y_rail + 0.03, band_edge, y_rail + 0.97)
draw.pin("vdd", "Metal1", -pmos_edge + 0.2, y_rail + 0.2, -pmos_edge + 1.2, y_rail + 0.8)

# place the sense MIMs

# Both bottom plates are on cms, joined by a Metal4 bar along their upper
# margins. Each top plate reaches its output spine through a Metal5 island above the plate.
SENSE_MIM = 18.0
mim_y = nmos_bottom - 4.0 - SENSE_MIM
plate_top = mim_y + SENSE_MIM + 0.6
for side, net in ((-1, "outp"), (1, "outn")):
    mim_x = -0.4 - 0.6 - SENSE_MIM if side < 0 else 1.0
    draw.pcell("cmim", {"w": f"{SENSE_MIM:g}u", "l": f"{SENSE_MIM:g}u"}, mim_x, mim_y)
    draw.vias("Via4", mim_x + 2.0, plate_top - 0.55, mim_x + 6.0, plate_top - 0.05)
    x = SPINES[net]
    island = (plate_top + 0.6, plate_top + 1.8)
    draw.rect("Metal5", x - 0.6, island[0], x + 0.6, island[1])
    draw.rect("Metal4", x - 0.4, island[0], x + 0.4, island[1])
    draw.vias("Via4", x - 0.4, island[0] + 0.1, x + 0.4, island[0] + 0.5)
    draw.vias("Via3", x - 0.3, island[1] - 0.6, x + 0.3, island[1], inset=0.06)
    draw.vias("TopVia1", x - 0.21, island[0] + 0.39, x + 0.21, island[1] - 0.39)
    draw.rect("TopMetal1", x - 1.0, mim_y + SENSE_MIM - 1.5, x + 1.0, island[1] + 0.2)
draw.rect("Metal4", -SENSE_MIM, plate_top - 0.55, SENSE_MIM, plate_top - 0.05)
draw.vias("Via3", -0.3, plate_top - 0.55, 0.3, plate_top - 0.05, inset=0.06)

# join the rows on their spines

spine("bias")
spine("mirror")
for net in ("outp", "outn"):
    y1, y2 = spine(net, [(plate_top + 1.2, plate_top + 1.8)])
    draw.pin(net, "Metal3", SPINES[net] - SPINE_W / 2, y2 - 1.0, SPINES[net] + SPINE_W / 2, y2)
spine("cms", [(plate_top - 0.55, plate_top - 0.05)])

# place the compensation

# xrz sits above the mirror ring with its lower head on the ring's vdd bar, and
# its upper head (comp) is lifted to the bottom plate of xcc.
RZ_W, RZ_L = 4.0, 3.0
rz_x, rz_y = -4.0 - RZ_W / 2, pmos_top + 2.0
draw.pcell("rppd", {"w": f"{RZ_W:g}u", "l": f"{RZ_L:g}u"}, rz_x, rz_y)
draw.rect("Metal1", rz_x + 0.02, pmos_top - 0.5, rz_x + RZ_W - 0.02, rz_y - 0.13)
comp_x, comp_y = rz_x + RZ_W / 2, rz_y + RZ_L + 0.28
draw.rect("Metal1", rz_x + 0.02, comp_y - 0.15, rz_x + RZ_W - 0.02, comp_y + 0.15)
draw.stack(comp_x, comp_y, "Metal1", "Metal4")

CC = 54.0
cc_x, cc_y = -CC / 2, comp_y + 3.0
draw.pcell("cmim", {"w": f"{CC:g}u", "l": f"{CC:g}u"}, cc_x, cc_y)
cc_bottom = cc_y - 0.6
draw.rect("Metal4", comp_x - 0.4, comp_y - 0.3, comp_x + 0.4, cc_y - 0.05)
draw.vias("Via4", comp_x - 0.4, cc_bottom + 0.05, comp_x + 0.4, cc_y - 0.05)

# lift cmc to an island below xcc and run TopMetal1 onto the top plate
x = SPINES["cmc"]
y1, y2 = spine("cmc")
island = (cc_bottom - 1.8, cc_bottom - 0.6)
draw.vias("Via3", x - 0.3, y2 - 0.5, x + 0.3, y2, inset=0.06)
draw.rect("Metal4", x - 0.4, y2 - 0.5, x + 0.4, island[1])
draw.rect("Metal5", x - 0.6, island[0], x + 0.6, island[1])
draw.vias("Via4", x - 0.4, island[0] + 0.1, x + 0.4, island[0] + 0.5)
draw.vias("TopVia1", x - 0.21, island[0] + 0.39, x + 0.21, island[1] - 0.39)
draw.rect("TopMetal1", x - 1.0, island[0] - 0.2, x + 1.0, cc_y + 1.5)
draw.pin("cmc", "Metal3", x - SPINE_W / 2, y2 - 1.0, x + SPINE_W / 2, y2)

draw.write(globals().get("output", "build/layout/okemira_cmfb.gds"))
