"""Okemira noise estimate."""

import math
import os

from model import gain, spice
from model.spice import ModelError, check_op
from okemira import measure

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
SOURCE_OHM = 100.0
RF_HZ = 2.45e9
IF_HZ = 1e6

# Active switches add white noise only while they overlap (Analysis of
# Current-Commutating Passive and Active Mixers for mmWave Applications, section
# II.D). The overlap that fits the gain ends where the differential LO reaches a
# fifth of the overdrive. The pair's noise follows its transconductance, whose
# area over one crossing equals the equilibrium value held over plus and minus
# one overdrive, a window five times wider.
NOISE_WINDOW_SCALE = 5.0

# frozen quad with its real neighbours, shared with the linearity decks
FIXTURE = """
* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbgm vblo vbqg vbif cmref itailp itailn okemira_bias

* RF source, 100 ohm differential
vrfp rfsp 0 dc 0 {rf_p}
vrfn rfsn 0 dc 0 {rf_n}
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* signal path and IF load
xgm rfp rfn dp dn vbgm 0 okemira_gm
xxfmr dp dn vdd sp sn itailp itailn okemira_xfmr
xquad sp sn gp gn op on 0 okemira_quad
xifamp vdd 0 op on ifp ifn cmc vbif okemira_ifamp
xcmfb vdd 0 ifp ifn cmref cmc okemira_cmfb
rload ifp ifn 10k
cload ifp ifn 1p

* wire loads as in the top level
xwdp dp 0 cparasitic c=15f
xwdn dn 0 cparasitic c=15f
xwsp sp 0 cparasitic c=10f
xwsn sn 0 cparasitic c=10f
xwgp gp 0 cparasitic c=20f
xwgn gn 0 cparasitic c=20f
xwop op 0 cparasitic c=12f
xwon on 0 cparasitic c=12f
xwtailp itailp 0 cparasitic c=8f
xwtailn itailn 0 cparasitic c=8f

* quad gates, frozen
vgp gp 0 dc 0.8
vgn gn 0 dc 0.8
"""

NOISE_CONTROL = """
* tap merge for the shared-tail comparison, open until altered
rmerge itailp itailn 1e12 noisy=0

.control
* freeze the LO at its peak
op
let common = v(vbqg)
set common = "$&common"
let high = common + {half_gate}
let low = common - {half_gate}
set high = "$&high"
set low = "$&low"
alter vgp dc = $high
alter vgn dc = $low

* read the pin voltage and the transfer at the RF
* The quad current is the secondary current in phase with the switch-node
* voltage, because the drawn quad's devices cannot be probed by name.
ac lin 1 {rf_hz} {rf_hz}
let pin_over_emf = mag(v(rfp) - v(rfn)) / mag(v(rfsp) - v(rfsn))
let gmp = @n.xgm.xmp.nsg13_lv_nmos[gm] * v(xgm.gatep) + @n.xgm.xmp.nsg13_lv_nmos[gds] * v(dp)
let gmn = @n.xgm.xmn.nsg13_lv_nmos[gm] * v(xgm.gaten) + @n.xgm.xmn.nsg13_lv_nmos[gds] * v(dn)
let vsec = v(sp) - v(sn)
let isec = -l.xxfmr.ls1#branch - l.xxfmr.ls2#branch
let inphase = (real(isec) * real(vsec) + imag(isec) * imag(vsec)) / mag(vsec)
let deck_transfer = inphase / mag(gmp - gmn)
echo "pin_over_emf = $&pin_over_emf"
echo "deck_transfer = $&deck_transfer"

* read the RF noise in the on switches' drain current, LO peak
* The IF filter loads the quad drains alike for every source, so the ratios hold.
set filetype=ascii
noise v(op,on) vrfp lin 1 {rf_hz} {rf_hz} 1
write noise_rf.raw

* read the IF noise at the LO peak
noise v(ifp,ifn) vrfp lin 1 {if_hz} {if_hz} 1
write noise_on.raw

* read the IF noise with the quad balanced
alter vgp dc = $common
alter vgn dc = $common
noise v(ifp,ifn) vrfp lin 1 {if_hz} {if_hz} 1
write noise_balanced.raw

* read the IF noise at the LO peak with the taps merged into one tail
alter vgp dc = $high
alter vgn dc = $low
alter rmerge = 0.01
noise v(ifp,ifn) vrfp lin 1 {if_hz} {if_hz} 1
write noise_merged.raw
echo "gate_common_v = $common"
.endc
"""


def fixture(rf_p="ac 0.5", rf_n="ac 0.5 180"):
    return FIXTURE.replace("{rf_p}", rf_p).replace("{rf_n}", rf_n)


def read_raw(path):
    """Every (name, value) of the first point of an ngspice ASCII raw file, in order."""
    try:
        pairs = measure.read_ascii_pairs(path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error
    if any(not math.isfinite(value) or value < 0 for _, value in pairs):
        raise ModelError(f"raw file {path} holds a negative or unfinished value")
    return pairs


def totals(entries):
    """Each noise source's total density, leaving out its parts (name_flicker and so on)."""
    names = [name for name, _ in entries if name.startswith("onoise_") and name != "onoise_spectrum"]
    found = {}
    for name, value in entries:
        if name not in names or name in found:
            continue
        if any(other.startswith(name + "_") for other in names):
            found[name] = value
        elif not any(name.startswith(other + "_") for other in names):
            found[name] = value
    return found


def group_power(found, instance, least=1):
    """Noise power of every source under one top-level instance, such as xquad."""
    members = {name: value for name, value in found.items() if name.split(".")[0] in ("onoise_n", "onoise_r")
               and len(name.split(".")) > 2 and name.split(".")[1] == instance}
    members.update({name: value for name, value in found.items() if name == f"onoise_{instance}"})
    if len(members) < least:
        raise ModelError(f"the noise run names {len(members)} sources in {instance}, expected at least {least}")
    return sum(value ** 2 for value in members.values())


def flicker_power(entries, found, instance, least=1):
    """Flicker power of the devices under one instance.

    The kit's devices list their flicker part twice, one of them zero, so every
    listed part is added in power.
    """
    power, count = 0.0, 0
    for name in found:
        if name.split(".")[1:2] != [instance]:
            continue
        parts = [value for key, value in entries if key == name + "_flicker"]
        if parts:
            power += sum(value ** 2 for value in parts)
            count += 1
    if count < least:
        raise ModelError(f"the noise run gives flicker for {count} devices in {instance}, expected {least}")
    return power


def noise_window(overlap):
    """Time share over which the pair passes its noise at its equilibrium transconductance."""
    if not 0 <= overlap <= 1:
        raise ModelError(f"overlap fraction {overlap} is out of range")
    return 2 / math.pi * math.asin(min(1.0, NOISE_WINDOW_SCALE * math.sin(math.pi * overlap / 2)))


def on_state_weights(window):
    """Share of the frozen on-state noise that reaches the IF, at low frequency and at the RF.

    Each switch conducts alone for (1 - window) / 2 of the LO period, and the two
    switches of a pair take turns. The DC term of that window gives the low
    frequency share, and its first harmonic, against the full commutation of
    the signal, gives the RF share.
    """
    if not 0 <= window <= 1:
        raise ModelError(f"noise window {window} is out of range")
    return (1 - window) ** 2 / 2, math.cos(math.pi * window / 2) ** 2 / 2


def tap_rejection_db(split, merged):
    """How far the split tap keeps the on-state switch noise below one shared tail."""
    if not (split > 0 and merged > 0 and math.isfinite(split) and math.isfinite(merged)):
        raise ModelError(f"on-state switch noise of {split} split and {merged} merged is unusable")
    return 10 * math.log10(merged / split)


def source_power_if(conversion_gain, pin_over_emf):
    """Output noise of the 100 ohm source at 290 K, both sidebands."""
    if not (conversion_gain > 0 and 0 < pin_over_emf <= 1.5):
        raise ModelError(f"conversion gain {conversion_gain} or pin over source {pin_over_emf} is unusable")
    return 2 * 4 * BOLTZMANN * REFERENCE_K * SOURCE_OHM * (pin_over_emf * conversion_gain) ** 2


def noise_figure_db(terms):
    """Total noise factor (one plus the added terms) and its dB figure."""
    for name, value in terms.items():
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"noise term {name} is {value}")
    factor = 1.0 + sum(terms.values())
    return factor, 10 * math.log10(factor)


def terms_from_runs(rf, on, balanced, params, echoed, temp_c):
    """Noise factor terms from the RF, on-state and balanced runs and the gain figures."""
    rf_found, on_found, balanced_found = totals(rf), totals(on), totals(balanced)

    # weigh the RF terms against the source, both at 290 K
    source_rf = (group_power(rf_found, "rrfp") + group_power(rf_found, "rrfn")) * REFERENCE_K / (temp_c + 273.15)
    if not source_rf > 0:
        raise ModelError("the source resistors make no noise in the RF run")
    transfer_scale = (echoed["deck_transfer"] / params["transfer"]) ** 2
    terms = {
        "gm": group_power(rf_found, "xgm", least=2) / source_rf,
        "winding": group_power(rf_found, "xxfmr", least=4) / source_rf * transfer_scale,
        "bias": group_power(rf_found, "xbias", least=2) / source_rf,
    }

    # weigh the IF terms against the source seen through the conversion gain
    source_if = source_power_if(params["conversion_gain"], echoed["pin_over_emf"])
    overlap = gain.overlap_time(params["gate_amplitude_v"] / 2, params["overdrive_v"])
    window = noise_window(overlap)
    ifamp = group_power(on_found, "xifamp", least=4) + group_power(on_found, "xcmfb")
    try:
        measure.quad_load_noise(on_found)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error
    low_share, rf_share = on_state_weights(window)
    switch_on = group_power(on_found, "xquad", least=4)
    switch_balanced = group_power(balanced_found, "xquad", least=4)
    switch_flicker = flicker_power(balanced, balanced_found, "xquad", least=4)
    terms["switch_rf"] = rf_share * group_power(rf_found, "xquad", least=4) / source_rf
    terms["switch_overlap"] = window * (switch_balanced - switch_flicker) / source_if
    terms["switch_on"] = low_share * switch_on / source_if
    terms["ifamp"] = ifamp / source_if
    terms["flicker"] = window ** 2 * switch_flicker / source_if
    return terms, window


def estimate(corner, params):
    """DSB noise figure at 1 MHz IF, an estimate from .noise of each block."""
    half_gate = params["gate_amplitude_v"] / 2
    control = (NOISE_CONTROL.replace("{half_gate}", f"{half_gate:.6g}").replace("{rf_hz}", f"{RF_HZ:.6g}")
               .replace("{if_hz}", f"{IF_HZ:.6g}"))
    # clear old results
    raws = [os.path.join(corner.folder, f"noise_{name}.raw") for name in ("rf", "on", "balanced", "merged")]
    for path in raws:
        if os.path.exists(path):
            os.remove(path)

    echoed = spice.simulate(corner, "noise", fixture() + control, ["pin_over_emf", "deck_transfer", "gate_common_v"],
                            top=False)
    check_op(corner, "noise")
    runs = [read_raw(path) for path in raws]
    terms, window = terms_from_runs(*runs[:3], params, echoed, corner.temp)
    rejection = tap_rejection_db(group_power(totals(runs[1]), "xquad", least=4),
                                 group_power(totals(runs[3]), "xquad", least=4))
    factor, figure = noise_figure_db(terms)

    # Mark every figure as an estimate, because ngspice has no periodic noise analysis.
    figures = {f"noise_{name}": value for name, value in terms.items()}
    figures.update({"noise_overlap_fraction": gain.overlap_time(half_gate, params["overdrive_v"]),
                    "noise_window": window, "noise_pin_over_emf": echoed["pin_over_emf"],
                    "noise_deck_transfer": echoed["deck_transfer"], "noise_tap_rejection_db": rejection,
                    "noise_factor_total": factor,
                    "nf_dsb_db": figure, "nf_dsb_is_estimate": 1.0})
    return figures
