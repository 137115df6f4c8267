"""Okemira model block simulations."""

import math
import os
import re

import numpy as np

from benches.post import convert as convert_post
from model import gain
from model.spice import PROJECT, TOP, ModelError, check_op, read_columns, simulate
from okemira import measure

LO_HZ = 2.448e9
IF_HZ = 2e6

# Frozen LO phases, as differential gate offsets. They are dense below 0.3 V,
# where the pairs steer, and reach past the largest gate swing of a 300 mV LO
# (0.78 V at fast). At slow a 1.0 V offset settles with the quad off.
GATE_OFFSETS_V = [0.0, 0.03, 0.06, 0.09, 0.12, 0.15, 0.18, 0.22, 0.26, 0.32, 0.4, 0.55, 0.7, 0.9]

# Settle the LO path for 40 ns, then read eight LO cycles. The gate amplitude
# read after 100 ns differed by under 0.1 % at tt.
LO_SETTLE_S = 40e-9
LO_CYCLES = 8

IDLE_SOURCES = """
vdd vdd 0 {vdd}
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50
"""

def quad_devices(corner):
    """Names of the switch devices in the simulated quad netlist, and the two that share sp, by gate."""
    with open(corner.netlist) as handle:
        _, lines = gain.subckt_lines(handle.read(), "okemira_quad")
    devices = [words for words in lines if len(words) > 5 and words[5] == "sg13_lv_nmos"]
    if len(devices) != 4:
        raise ModelError(f"the quad netlist holds {len(devices)} switch devices, expected 4 merged ones")

    # the extraction may swap drain and source, so look for sp on either side
    pair = {words[2]: words[0] for words in devices if "sp" in (words[1], words[3])}
    if sorted(pair) != ["gn", "gp"]:
        raise ModelError(f"the devices on sp have gates {sorted(pair)}, expected gn and gp")
    return [words[0] for words in devices], pair


def gate_over_pin(corner):
    """Transconductor gate over pin voltage at 2.45 GHz, whole mixer from a 100 ohm source."""
    body = f"""
vdd vdd 0 {corner.vdd}
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfp 50
rrfn rfsn rfn 50
rlop lop 0 50
rlon lon 0 50
xdut vdd 0 rfp rfn lop lon ifp ifn okemira_top
rload ifp ifn 10k
cload ifp ifn 1p
.control
ac lin 1 2.45g 2.45g
let ratio = mag((v(xdut.xgm.gatep) - v(xdut.xgm.gaten)) / (v(rfp) - v(rfn)))
echo "gate_over_pin = $&ratio"
.endc
"""
    return simulate(corner, "gatein", body, ["gate_over_pin"])["gate_over_pin"]


def probed_top():
    """The top level flattened, with a 0 V probe in series with every transformer port but pct."""
    with open(TOP) as handle:
        ports, lines = gain.subckt_lines(handle.read(), "okemira_top")
    flat = []
    probes = []
    found = False
    for words in lines:
        words = ["0" if word == "vss" else word for word in words]
        if words[-1] == "okemira_xfmr":
            found = True
            nodes = words[1:8]
            for position in (0, 1, 3, 4, 5, 6):
                node = nodes[position]
                probes.append(f"vprobe{node} {node} x{node} 0")
                nodes[position] = f"x{node}"
            words = [words[0]] + nodes + [words[-1]]
        flat.append(" ".join(words))
    if not found or ports[:2] != ["vdd", "vss"]:
        raise ModelError("the top level has no transformer instance, or its supply ports moved")
    return "\n".join(flat + probes)


def phase_lines(number, offset, devices, pair):
    """Control lines and figure names of one frozen phase, gates at common +- offset/2."""
    lines = [
        f"* phase {number}", "setplot const",
        f"let vpos = common + {offset / 2}", f"let vneg = common - {offset / 2}",
        "alter vgp dc = $&vpos", "alter vgn dc = $&vneg",
        "alter itest acmag = 1e-3", "alter iif acmag = 0",
        "op", f"let offset_{number} = v(gp) - v(gn)", f'echo "offset_{number} = $&offset_{number}"',
        f"let gm_{number} = @n.xgm.xmp.nsg13_lv_nmos[gm]", f'echo "gm_{number} = $&gm_{number}"',
        f"let quad_{number} = " + " + ".join(f"@n.xquad.{device}.nsg13_lv_nmos[ids]" for device in devices),
        f'echo "quad_{number} = $&quad_{number}"',
        f"let steer_{number} = (abs(@n.xquad.{pair['gp']}.nsg13_lv_nmos[ids]) - abs(@n.xquad.{pair['gn']}.nsg13_lv_nmos[ids]))"
        f" / (abs(@n.xquad.{pair['gp']}.nsg13_lv_nmos[ids]) + abs(@n.xquad.{pair['gn']}.nsg13_lv_nmos[ids]))",
        f'echo "steer_{number} = $&steer_{number}"',
        "ac lin 1 2.45g 2.45g",
        "let vsec = v(sp) - v(sn)", "let vpri = v(dp) - v(dn)", "let vtap = v(itailp) - v(itailn)",
        "let ysec = (2e-3 - i(vprobesp) + i(vprobesn)) / vsec",
        "let ypri = (i(vprobedn) - i(vprobedp)) / vpri",
        "let ytap = (i(vprobeitailn) - i(vprobeitailp)) / vtap",
    ]
    names = []
    for quantity in ("ysec", "ypri", "ytap"):
        lines += [f"let {quantity}_re_{number} = real({quantity})", f"let {quantity}_im_{number} = imag({quantity})",
                  f'echo "{quantity}_re_{number} = $&{quantity}_re_{number}"',
                  f'echo "{quantity}_im_{number} = $&{quantity}_im_{number}"']
        names += [f"{quantity}_re_{number}", f"{quantity}_im_{number}"]
    lines += [
        "alter itest acmag = 0", "alter iif acmag = 1e-3",
        "ac lin 1 2e6 2e6",
        "let zdrain = (v(op) - v(on)) / 2e-3",
        "let ifgain = mag((v(ifp) - v(ifn)) / (v(op) - v(on)))",
        f"let zdrain_re_{number} = real(zdrain)", f"let zdrain_im_{number} = imag(zdrain)",
        f"let ifgain_{number} = ifgain",
        f'echo "zdrain_re_{number} = $&zdrain_re_{number}"', f'echo "zdrain_im_{number} = $&zdrain_im_{number}"',
        f'echo "ifgain_{number} = $&ifgain_{number}"',
    ]
    names += [f"offset_{number}", f"gm_{number}", f"quad_{number}", f"steer_{number}", f"zdrain_re_{number}", f"zdrain_im_{number}", f"ifgain_{number}"]
    return lines, names


def kept_bias(figures, number, idle_quad):
    """True when a frozen phase kept the idle gm of the transconductor and the idle quad current."""
    return (abs(figures[f"gm_{number}"] / figures["gm_p"] - 1) <= 0.01
            and abs(figures[f"quad_{number}"] / idle_quad - 1) <= 0.05)


def sweep_steps(start, stop, largest=0.01):
    """Number of equal steps from one gate offset to another, none wider than largest."""
    if stop <= start:
        raise ModelError(f"cannot walk the gate offset from {start} V down to {stop} V")
    return max(1, math.ceil((stop - start) / largest - 1e-9))


def last_point(path):
    """Last point of every node voltage in an ngspice ASCII raw file, by node name."""
    try:
        variables, rows = measure.read_ascii_table(path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error
    voltages = {}
    for (name, kind), value in zip(variables, rows[-1]):
        match = re.fullmatch(r"v\((.+)\)", name) if kind == "voltage" else None
        if match and "#" not in match.group(1):
            voltages[match.group(1)] = float(value)
    if not voltages or not all(math.isfinite(value) for value in voltages.values()):
        raise ModelError(f"raw file {path} holds no finite node voltages")
    return voltages


def network(corner, offsets=GATE_OFFSETS_V):
    """Operating point, frozen-phase port loads at 2.45 GHz and IF loads at 2 MHz."""
    devices, pair = quad_devices(corner)
    names = ["gm_p", "gm_n"]
    circuit = [probed_top(), IDLE_SOURCES.format(vdd=corner.vdd),
               "rload ifp ifn 10k", "cload ifp ifn 1p",
               "* quad gates, frozen at one LO phase for each analysis",
               "vgp gpsource 0 dc 0.8", "rgp gpsource gp 50", "vgn gnsource 0 dc 0.8", "rgn gnsource gn 50",
               "* differential test currents into the switch nodes and the quad drains",
               "itest sn sp dc 0 ac 1e-3", "iif on op dc 0 ac 0"]
    lines = circuit + [".control", "op",
                       "let gm_p = @n.xgm.xmp.nsg13_lv_nmos[gm]", "let gm_n = @n.xgm.xmn.nsg13_lv_nmos[gm]",
                       'echo "gm_p = $&gm_p"', 'echo "gm_n = $&gm_n"']
    for number, device in enumerate(devices):
        for quantity in ("vgs", "vth", "ids", "gm"):
            lines.append(f"let switch_{quantity}_{number} = @n.xquad.{device}.nsg13_lv_nmos[{quantity}]")
            lines.append(f'echo "switch_{quantity}_{number} = $&switch_{quantity}_{number}"')
            names.append(f"switch_{quantity}_{number}")
    lines += ["let common = v(vbqg)", "set bias = $curplot", "setplot const", "let common = {$bias}.common"]

    for number, offset in enumerate(offsets):
        phase, phase_names = phase_lines(number, offset, devices, pair)
        lines += phase
        names += phase_names
    lines.append(".endc")
    figures = simulate(corner, "network", "\n".join(lines), names, top=False)
    check_op(corner, "network")

    # Every ngspice op starts afresh, and at a large gate offset at ss with a low supply
    # it can settle with the tail servo latched off. Re-solve such a phase from nodesets
    # at the end of a DC sweep that walks the offset up from the last good phase.
    idle_quad = sum(figures[f"switch_ids_{k}"] for k in range(len(devices)))
    left = [k for k in range(len(offsets)) if not kept_bias(figures, k, idle_quad)]
    if left and left[0] > 0:
        figures.update(continue_phases(corner, circuit, offsets, left, devices, pair))

    # gather the tables
    count = len(offsets)
    table = {
        "offset_v": np.array([figures[f"offset_{k}"] for k in range(count)]),
        "ysec": np.array([complex(figures[f"ysec_re_{k}"], figures[f"ysec_im_{k}"]) for k in range(count)]),
        "ypri": np.array([complex(figures[f"ypri_re_{k}"], figures[f"ypri_im_{k}"]) for k in range(count)]),
        "ytap": np.array([complex(figures[f"ytap_re_{k}"], figures[f"ytap_im_{k}"]) for k in range(count)]),
        "ydrain": np.array([1 / complex(figures[f"zdrain_re_{k}"], figures[f"zdrain_im_{k}"]) for k in range(count)]),
        "if_gain": np.array([figures[f"ifgain_{k}"] for k in range(count)]),
        "steer": np.array([figures[f"steer_{k}"] for k in range(count)]),
    }
    if abs(table["offset_v"][0]) > 1e-3 or np.any(np.diff(table["offset_v"]) <= 0):
        raise ModelError(f"the frozen gate offsets came out as {np.round(table['offset_v'], 4).tolist()} V")
    # Some corners need the transient fallback of the operating point, so check
    # that every frozen phase kept the idle bias of the transconductor and the quad.
    for k in range(count):
        if not kept_bias(figures, k, idle_quad):
            raise ModelError(f"frozen phase {k} left the idle bias: gm {figures[f'gm_{k}'] * 1e3:.4g} mS, "
                             f"quad current {figures[f'quad_{k}'] * 1e3:.4g} mA")
    overdrive = [figures[f"switch_vgs_{k}"] - figures[f"switch_vth_{k}"] for k in range(len(devices))]
    if min(overdrive) <= 0:
        raise ModelError(f"a switch sits below threshold at balance ({min(overdrive):.3g} V)")
    table.update({
        "gm_s": (figures["gm_p"] + figures["gm_n"]) / 2,
        "overdrive_v": float(np.mean(overdrive)),
        "tail_current_a": sum(figures[f"switch_ids_{k}"] for k in range(len(devices))) / 2,
        "switch_gm_s": float(np.mean([figures[f"switch_gm_{k}"] for k in range(len(devices))])),
    })
    return table


def continue_phases(corner, circuit, offsets, left, devices, pair):
    """Figures of the phases that left the idle bias, re-solved along the gate offset."""
    # drive gn as the mirror of gp about vcm, so one source sweeps the offset
    mirrored = {"vgp gpsource 0 dc 0.8": "vcm cm 0 dc 0.8\nvgp gpsource cm dc 0",
                "vgn gnsource 0 dc 0.8": "egn cm gnsource gpsource cm 1"}
    lines = [mirrored.get(line, line) for line in circuit]
    lines += [".control", "set filetype=ascii", "op", "let common = v(vbqg)", 'echo "common = $&common"',
              "alter vcm dc = $&common"]

    # sweep from the last good phase below each failing one
    for number in left:
        good = max(k for k in range(number) if k not in left)
        steps = sweep_steps(offsets[good], offsets[number])
        lines += [f"dc vgp {offsets[good] / 2} {offsets[number] / 2} {(offsets[number] - offsets[good]) / 2 / steps}",
                  f"write continuation_{number}.raw"]
    lines.append(".endc")
    common = simulate(corner, "continuation", "\n".join(lines), ["common"], top=False)["common"]
    check_op(corner, "continuation")

    # solve each phase from its nodeset
    figures = {}
    for number in left:
        voltages = last_point(os.path.join(corner.folder, f"continuation_{number}.raw"))
        if abs(voltages.get("v-sweep", math.inf) - offsets[number] / 2) > 1e-6:
            raise ModelError(f"continuation_{number}: the sweep did not reach the {offsets[number]} V gate offset")
        nodesets = [f".nodeset v({node})={value:.10g}" for node, value in voltages.items()
                    if node not in ("v-sweep", "cm")]
        phase, names = phase_lines(number, offsets[number], devices, pair)
        body = circuit + nodesets + [".control", f"let common = {common:.10g}"] + phase + [".endc"]
        figures.update(simulate(corner, f"network_phase{number}", "\n".join(body), names, top=False))
        check_op(corner, f"network_phase{number}")
    return figures


def mims(corner, transformer):
    """Admittance at 2.45 GHz of each MIM in the transformer, simulated alone."""
    lines = []
    names = []
    for name, _, _, width, length in transformer["mims"]:
        lines += [f"v{name} {name}top 0 dc 0 ac 1", f"x{name} {name}top 0 cap_cmim w={width} l={length}"]
    lines += [".control", "ac lin 1 2.45g 2.45g"]
    for name, _, _, _, _ in transformer["mims"]:
        lines += [f"let {name}_re = real(-i(v{name}))", f"let {name}_im = imag(-i(v{name}))",
                  f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']
        names += [f"{name}_re", f"{name}_im"]
    lines.append(".endc")
    figures = simulate(corner, "mims", "\n".join(lines), names, top=False)
    return {name: complex(figures[f"{name}_re"], figures[f"{name}_im"]) for name, _, _, _, _ in transformer["mims"]}


def gate_amplitude(corner, lo_peak_v):
    """Differential quad gate amplitude for a differential LO peak, whole mixer with the RF idle."""
    name = f"lo{round(lo_peak_v * 1e3)}"
    stop = LO_SETTLE_S + LO_CYCLES / LO_HZ
    body = f"""
vdd vdd 0 {corner.vdd}
rrfp rfp 0 50
rrfn rfn 0 50
vlop losp 0 dc 0 sin(0 {lo_peak_v / 2} {LO_HZ})
vlon losn 0 dc 0 sin(0 {-lo_peak_v / 2} {LO_HZ})
rlop losp lop 50
rlon losn lon 50
xdut vdd 0 rfp rfn lop lon ifp ifn okemira_top
rload ifp ifn 10k
cload ifp ifn 1p
.save v(lop) v(lon) v(xdut.gp) v(xdut.gn)
.tran 10p {stop:.6g} 0 10p
.control
run
let lodiff = v(lop) - v(lon)
let gatediff = v(xdut.gp) - v(xdut.gn)
wrdata {name}.txt lodiff gatediff
.endc
"""
    simulate(corner, name, body, [])
    time, (lo, gate) = read_columns(os.path.join(corner.folder, f"{name}.txt"), 2)
    length = LO_CYCLES / LO_HZ
    try:
        lo_amplitude = measure.tone(time, lo, LO_HZ, LO_SETTLE_S, length)
        gate_peak = measure.tone(time, gate, LO_HZ, LO_SETTLE_S, length)
    except measure.MeasureError as error:
        raise ModelError(f"{name}: {error}") from error
    if not 0.5 * lo_peak_v < lo_amplitude < lo_peak_v:
        raise ModelError(f"{name}: the LO pins carry {lo_amplitude:.4g} V for a {lo_peak_v} V source peak")
    return gate_peak


def convert(corner):
    """Gain and transformer transfer of the whole mixer, as the convert bench reads them."""
    with open(os.path.join(PROJECT, "benches", "convert.sp")) as handle:
        deck = handle.read().splitlines()

    # drop the title and the top-level include, which simulate adds itself
    body = [line for line in deck[1:] if not re.match(r"^\s*\.(include|end)\b", line, re.IGNORECASE)]
    body = "\n".join(body).replace("{vdd}", str(corner.vdd))
    if "wrdata convert.txt" not in body:
        raise ModelError("benches/convert.sp no longer writes convert.txt")
    simulate(corner, "convert", body, [])
    path = os.path.join(corner.folder, "convert.txt")
    try:
        figures = convert_post.figures(path, corner.vdd)

        # split the gain at the quad current, which the model also computes
        time, (rf, intermediate, _, _, secondary_v, secondary_i) = measure.read_waveform(path, 6)
        quad = measure.in_phase(convert_post.rf_phasor(time, secondary_i), convert_post.rf_phasor(time, secondary_v))
        figures["upstream_ms"] = quad / abs(convert_post.rf_phasor(time, rf)) * 1e3
        figures["downstream_ohm"] = convert_post.if_amplitude(time, intermediate) / quad
    except measure.MeasureError as error:
        raise ModelError(f"convert: {error}") from error
    return figures
