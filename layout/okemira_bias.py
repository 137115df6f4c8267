# Okemira bias generator layout
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=. \
#     klayout -zz -r layout/okemira_bias.py -rd cell=okemira_bias -rd output=build/layout/okemira_bias.gds
#
# Give cell=okemira_iq_bias for the quadrature version.

import os
import re

from layout.draw import Drawing

# ---------------------------------------------------------------- arrangement

# (device, fingers) from left to right; a device that appears more than once is split
REFERENCE_N = [("xnwide", 2), ("xnref", 1), ("xnwide", 2), ("xnsense", 1), ("xnkick", 1)]
GM_LOOP_N = [("xngmwide", 2), ("xngmref", 1), ("xngmwide", 2),
             ("xngmcas2", 2), ("xngmcas1", 2), ("xngmcas1", 2), ("xngmcas2", 2), ("xngmkick", 1)]
REPLICAS_N = [("xngm", 1), ("xnlo", 1), ("xnthsense", 2), ("xnthfollow", 4), ("xnqg", 1), ("xnclamp", 3),
              ("xnampdiode", 1), ("xnampout", 1), ("xnif", 2), ("xndrain", 2), ("xnpair", 7), ("xnpairsink", 4)]
PMOS = [("xpleft", 2), ("xpdiode", 2), ("xpdiode", 2), ("xpleft", 2),
        ("xpsense1", 1), ("xpsense2", 1), ("xpsense3", 1), ("xpsense4", 1),
        ("xpgm1", 6), ("xpgm2", 6), ("xpgm2", 6), ("xpgm1", 6), ("xpgmloop", 6),
        ("xpthmirror", 8), ("xpgmthresh", 13), ("xpthup", 1), ("xplo", 20), ("xpqg", 6), ("xpif", 5),
        ("xptail", 6), ("xptailamp", 2), ("xpcopyin", 1), ("xpmeanin", 1), ("xpmeanin", 1), ("xpcopyin", 1)]

# The tail sinks sit in one common-centroid group around their copy.
CELLS = {
    "okemira_bias": {
        "tails": [("xntailp", 40), ("xntailn", 40), ("xntailcopy", 4), ("xntailn", 40), ("xntailp", 40)],
        "wide": ["itailp", "itailn"],
    },
    "okemira_iq_bias": {
        "tails": [("xntailip", 40), ("xntailin", 40), ("xntailqp", 40), ("xntailqn", 40), ("xntailcopy", 4),
                  ("xntailqn", 40), ("xntailqp", 40), ("xntailin", 40), ("xntailip", 40)],
        "wide": ["itailip", "itailin", "itailqp", "itailqn"],
    },
}

# geometry (um)
GAP = 1.0  # Activ gap between segments
RISER = 0.28  # riser width on Metal2 and Metal4
TRACK, TRACK_PITCH = 0.4, 0.85
WIDE_TRACK, WIDE_PITCH = 1.6, 2.2
CHANNEL_CLEAR = 0.8  # from the drain bars to the nearest track
PTAP_Y = -2.2  # bottom of the ptap bar under the NMOS row
RESISTOR_STAGGER = 1.3
MIM_GAP = 4.0

HERE = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else "layout"


def um(text):
    """A SPICE length such as '0.5u' in um."""
    text = text.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(text[-1])
    return float(text[:-1]) * scale if scale else float(text) * 1e6


def read_schematic(name):
    """Ports, and nets, model and sizes of every device, of ip/NAME.spice.

    Every size is taken from the schematic, so a change there needs only a redraw.
    """
    for path in (os.path.join(HERE, "..", "ip", f"{name}.spice"), f"ip/{name}.spice"):
        if os.path.isfile(path):
            break
    else:
        raise RuntimeError(f"no schematic ip/{name}.spice")
    ports, devices = [], {}
    with open(path) as spice:
        for line in spice:
            words = line.split("$")[0].split()
            if words[:1] == [".subckt"]:
                ports = words[2:]
            if not words or not words[0].lower().startswith("x"):
                continue
            sizes = dict(re.match(r"(\w+)=(\S+)", word).groups() for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = {"nets": plain[:-1], "model": plain[-1], **sizes}
    return ports, devices


# ---------------------------------------------------------------- settings

cell_name = globals().get("cell", "okemira_bias")
if cell_name not in CELLS:
    raise RuntimeError(f"unknown cell {cell_name}: choose one of {', '.join(CELLS)}")
output = globals().get("output", f"build/layout/{cell_name}.gds")
arrangement = CELLS[cell_name]
ports, devices = read_schematic(cell_name)
drawing = Drawing(cell_name)
NMOS = REFERENCE_N + GM_LOOP_N + REPLICAS_N + arrangement["tails"]
wide_nets = arrangement["wide"]

# check that every MOS is drawn with all its fingers
for row in (NMOS, PMOS):
    for name in {name for name, _ in row}:
        drawn = sum(fingers for other, fingers in row if other == name)
        if drawn != int(devices[name]["ng"]):
            raise RuntimeError(f"{name}: {drawn} fingers drawn, {devices[name]['ng']} in the schematic")
mos_names = {name for name, device in devices.items() if device["model"].startswith("sg13_lv")}
if mos_names != {name for name, _ in NMOS + PMOS}:
    raise RuntimeError(f"MOS devices not arranged: {sorted(mos_names ^ {name for name, _ in NMOS + PMOS})}")


# ---------------------------------------------------------------- segments

class Segment:
    """One PCell of a MOS device in a row, with its strips and riser columns."""

    def __init__(self, name, fingers, x0):
        device = devices[name]
        self.name, self.fingers, self.x0 = name, fingers, x0
        self.drain, self.gate, self.source, _ = device["nets"]
        self.model = "pmos" if "pmos" in device["model"] else "nmos"
        self.length = um(device["l"])
        self.finger_w = um(device["w"]) / int(device["ng"])
        narrow = self.finger_w < 0.3
        # narrow fingers get dogbone contacts and a wider pitch
        self.pitch = self.length + (0.44 if narrow else 0.38)
        self.poly0 = 0.37 if narrow else 0.34
        self.height = max(self.finger_w, 0.3)
        self.width = 0.3 + fingers * self.pitch
        self.strips = [x0 + 0.15 + k * self.pitch for k in range(fingers + 1)]
        self.rail = "vss" if self.model == "nmos" else "vdd"
        self.wide = self.drain in wide_nets
        self.gate_x = x0 - 0.45

    def taps(self):
        """(net, x, local y) of each riser start."""
        h = self.height
        result = [(self.gate, self.gate_x, h + 0.45)]
        drains = self.strips[1::2] if self.wide else [self.strips[1]]
        result += [(self.drain, x, h + 1.1) for x in drains]
        if self.source != self.rail:
            result.append((self.source, self.strips[0], -0.7))
        return result


def place(row, x):
    segments = []
    for name, fingers in row:
        segment = Segment(name, fingers, x + 0.65)
        segments.append(segment)
        x = segment.x0 + segment.width + GAP
    return segments, x


nmos_row, nmos_end = place(NMOS, 0.0)
pmos_row, pmos_end = place(PMOS, 0.0)
row_end = max(nmos_end, pmos_end)

# reserve the vss and vdd tie columns right of the rows
vss_tie_x, vdd_tie_x = row_end + 0.5, row_end + 1.3

# ---------------------------------------------------------------- resistors

resistors = [name for name, device in devices.items() if device["model"] == "rppd"]
field_x = row_end + 5.0
resistor_heads = {}  # name -> [(net, x, y), (net, x, y), (x_left, y_bottom, width, length)]
head_xs = []
line_y = -0.5
for index, name in enumerate(resistors):
    device = devices[name]
    width, length = um(device["w"]), um(device["l"])

    # slide right until both heads have a riser column of their own
    x_left = field_x + RESISTOR_STAGGER * index
    while any(abs(x - other) < RISER + 0.4 for x in (x_left - 0.28, x_left + length + 0.28) for other in head_xs):
        x_left += 0.1
    head_xs += [x_left - 0.28, x_left + length + 0.28]
    resistor_heads[name] = [(device["nets"][0], x_left - 0.28, line_y + width / 2),
                            (device["nets"][1], x_left + length + 0.28, line_y + width / 2),
                            (x_left, line_y, width, length)]
    line_y += width + 1.5

# ---------------------------------------------------------------- MIMs and their columns

mims = [name for name, device in devices.items() if device["model"] == "cap_cmim"]
pmos_columns = sorted(x for segment in pmos_row for _, x, _ in segment.taps()) + [vdd_tie_x]
mim_places = {}
x = 0.0
mim_top = PTAP_Y - 1.8
for name in mims:
    side_w, side_l = um(devices[name]["w"]), um(devices[name]["l"])
    # find a column clear of the PMOS risers for the island
    island = None
    candidate = x + 1.5
    while candidate < x + side_w - 1.5:
        if all(abs(candidate - other) > 0.9 for other in pmos_columns):
            island = candidate
            break
        candidate += 0.05
    if island is None:
        raise RuntimeError(f"{name}: no column clear of the PMOS risers")
    mim_places[name] = (x, mim_top - side_l, side_w, side_l, island)
    x += side_w + MIM_GAP

# ---------------------------------------------------------------- channel lanes

taps = {}  # net -> list of x


def add_tap(net, x):
    taps.setdefault(net, []).append(x)


for segment in nmos_row + pmos_row:
    for net, x, _ in segment.taps():
        add_tap(net, x)
for heads in resistor_heads.values():
    for net, x, _ in heads[:2]:
        add_tap(net, x)
for name, (_, _, _, _, island) in mim_places.items():
    add_tap(devices[name]["nets"][0], island)
if "vss" in taps:
    add_tap("vss", vss_tie_x)
if "vdd" in taps:
    add_tap("vdd", vdd_tie_x)

spans = {}
for net, xs in taps.items():
    left = min(xs) - 0.5 - (1.2 if net in ports else 0.0)
    spans[net] = (left, max(xs) + 0.5)

# give the wide tails their own lanes next to the NMOS row and pack the rest from the left
lanes = {}
channel_y = max(segment.height for segment in nmos_row) + 1.5 + CHANNEL_CLEAR
y = channel_y
for net in wide_nets:
    lanes[net] = (y, WIDE_TRACK)
    y += WIDE_PITCH
lane_ends = []
for net in sorted((net for net in spans if net not in wide_nets), key=lambda net: spans[net][0]):
    left, right = spans[net]
    for index, end in enumerate(lane_ends):
        if end + 0.6 < left:
            lane_ends[index] = right
            break
    else:
        index = len(lane_ends)
        lane_ends.append(right)
    lanes[net] = (y + index * TRACK_PITCH, TRACK)
channel_top = y + len(lane_ends) * TRACK_PITCH
pmos_base = channel_top + CHANNEL_CLEAR + max(segment.height for segment in pmos_row) + 1.5


# ---------------------------------------------------------------- drawing helpers

def tower(x, y, low, high):
    """Pads 0.3 x 0.5 um on every metal from low to high at (x, y), one cut between each pair."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via1", "Via2", "Via3", "Via4"]
    first, last = metals.index(low), metals.index(high)
    for k in range(first, last + 1):
        drawing.rect(metals[k], x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    for k in range(first, last):
        drawing.vias(cuts[k], x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def riser(net, x, y, layer):
    """A vertical strip from y to the net's track, with cuts onto the track."""
    track_y, track_w = lanes[net]
    drawing.rect(layer, x - RISER / 2, min(y, track_y) - 0.25, x + RISER / 2, max(y + 0.25, track_y + track_w))
    cut = "Via2" if layer == "Metal2" else "Via3"
    drawing.vias(cut, x - RISER / 2, track_y + 0.05, x + RISER / 2, track_y + track_w - 0.05)


def draw_segment(segment, base, sign):
    """A MOS segment with its gate bar, source and drain bars, rail tie and risers."""
    def rect(layer, x1, y1, x2, y2):
        drawing.rect(layer, x1, base + sign * y1, x2, base + sign * y2)

    def at(y):
        return base + sign * y

    s = segment
    h = s.height
    drawing.pcell(s.model, {"w": f"{s.finger_w * s.fingers:.4g}u", "l": f"{s.length:g}u", "ng": str(s.fingers)},
                  s.x0, base, mirror=sign < 0)

    # join the gate fingers in a poly bar, contacted left of the Activ
    for k in range(s.fingers):
        gx = s.x0 + s.poly0 + k * s.pitch
        rect("GatPoly", gx, h, gx + s.length, h + 0.6)
    last_gate = s.x0 + s.poly0 + (s.fingers - 1) * s.pitch + s.length
    rect("GatPoly", s.gate_x - 0.15, h + 0.3, last_gate, h + 0.6)
    rect("Cont", s.gate_x - 0.08, h + 0.37, s.gate_x + 0.08, h + 0.53)
    rect("Metal1", s.gate_x - 0.2, h + 0.25, s.gate_x + 0.2, h + 0.65)

    # run the drains up to their bar and the sources down to theirs
    drains, sources = s.strips[1::2], s.strips[0::2]
    drain_top = h + (1.5 if s.wide else 1.3)
    for x in drains:
        rect("Metal1", x - 0.08, h - 0.1, x + 0.08, drain_top)
    rect("Metal1", drains[0] - 0.15, h + 0.9, drains[-1] + 0.15, drain_top)
    for x in sources:
        rect("Metal1", x - 0.08, -0.9, x + 0.08, 0.1)
    rect("Metal1", sources[0] - 0.15, -0.9, sources[-1] + 0.15, -0.5)
    if s.source == s.rail and sign > 0:
        rect("Metal1", sources[0] - 0.15, -0.9, sources[-1] + 0.15, PTAP_Y + 0.4)

    # climb to the channel on Metal2 from below and on Metal4 from above
    for net, x, y in s.taps():
        if sign > 0:
            drawing.vias("Via1", x - 0.1, at(y) - 0.1, x + 0.1, at(y) + 0.1)
            riser(net, x, at(y), "Metal2")
        else:
            tower(x, at(y), "Metal1", "Metal4")
            riser(net, x, at(y), "Metal4")


# ---------------------------------------------------------------- rows

left_edge = -0.5
right_edge = max(nmos_end, pmos_end) + 2.0

# place the NMOS row over its ptap bar
for segment in nmos_row:
    draw_segment(segment, 0.0, 1)
drawing.pcell("ptap1", {"w": f"{right_edge - left_edge:.2f}u", "l": "0.78u"}, left_edge, PTAP_Y)
drawing.pin("vss", "Metal1", left_edge + 0.2, PTAP_Y + 0.14, left_edge + 1.2, PTAP_Y + 0.64)
drawing.vias("Via1", vss_tie_x - 0.1, PTAP_Y + 0.29, vss_tie_x + 0.1, PTAP_Y + 0.49)
if "vss" in lanes:
    riser("vss", vss_tie_x, PTAP_Y + 0.39, "Metal2")

# place the PMOS row under its ntap bar, mirrored so its gates face the channel
for segment in pmos_row:
    draw_segment(segment, pmos_base, -1)
ntap_y = pmos_base + 1.3
drawing.pcell("ntap1", {"w": f"{right_edge - left_edge:.2f}u", "l": "1u"}, left_edge, ntap_y)
for segment in pmos_row:
    if segment.source == "vdd":
        sources = segment.strips[0::2]
        drawing.rect("Metal1", sources[0] - 0.15, pmos_base + 0.9, sources[-1] + 0.15, ntap_y + 0.5)
drawing.pin("vdd", "Metal1", left_edge + 0.2, ntap_y + 0.25, left_edge + 1.2, ntap_y + 0.75)
lowest = min(pmos_base - segment.height - 1.3 for segment in pmos_row)
drawing.rect("NWell", left_edge - 0.3, lowest - 0.6, right_edge + 0.3, ntap_y + 1.3)
if "vdd" in lanes:
    tower(vdd_tie_x, ntap_y + 0.5, "Metal1", "Metal4")
    riser("vdd", vdd_tie_x, ntap_y + 0.5, "Metal4")

# ---------------------------------------------------------------- resistor field

for name, heads in resistor_heads.items():
    x_left, y_bottom, width, length = heads[2]
    drawing.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"}, x_left + length, y_bottom, angle=90)
    for net, x, y in heads[:2]:
        drawing.vias("Via1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        riser(net, x, y, "Metal2")

# ---------------------------------------------------------------- MIMs

for name, (x, y, side_w, side_l, island) in mim_places.items():
    net = devices[name]["nets"][0]
    drawing.pcell("cmim", {"w": f"{side_w:g}u", "l": f"{side_l:g}u"}, x, y)

    # take the bottom plate up onto the ptap bar
    drawing.rect("Metal5", x, y + side_l, x + side_w, PTAP_Y + 0.7)
    count = max(2, int(side_w / 5))
    for k in range(count):
        tx = round((x + 1.0 + k * (side_w - 2.0) / (count - 1)) / 0.01) * 0.01
        tower(tx, PTAP_Y + 0.39, "Metal1", "Metal5")

    # lift the top plate to an island on the net's track
    track_y, track_w = lanes[net]
    centre = track_y + track_w / 2
    drawing.rect("TopMetal1", island - 1.0, y + side_l - 1.5, island + 1.0, centre + 1.0)
    drawing.rect("Metal5", island - 0.6, centre - 0.6, island + 0.6, centre + 0.6)
    drawing.vias("TopVia1", island - 0.21, centre - 0.21, island + 0.21, centre + 0.21)
    drawing.rect("Metal4", island - 0.3, centre - 0.6, island + 0.3, centre + 0.6)
    drawing.vias("Via4", island - 0.3, centre - 0.55, island + 0.3, centre + 0.55, inset=0.05)
    drawing.vias("Via3", island - 0.3, track_y + 0.05, island + 0.3, track_y + track_w - 0.05, inset=0.06)

# ---------------------------------------------------------------- tracks and ports

for net, (track_y, track_w) in lanes.items():
    left, right = spans[net]
    drawing.rect("Metal3", left, track_y, right, track_y + track_w)
    if net in ports and net not in ("vdd", "vss"):
        drawing.pin(net, "Metal3", left, track_y, left + 1.0, track_y + track_w)

drawing.write(output)
