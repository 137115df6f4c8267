"""Okemira third-order intercept."""

import math
import os

import numpy as np

from model import noise, spice
from model.spice import ModelError

SOURCE_OHM = 100.0
FIT_DEGREE = 7
LEAST_POINTS = 40

# A 100 MHz sine reaches the transconductor gates through their coupling MIM
# while the primary still holds the drains near vdd. The device current is read
# without its charge terms, so the sweep is quasi-static.
SWEEP_HZ = 100e6
GATE_SWEEP_V = 0.1
SETTLE_S = 20e-9
STOP_S = 40e-9
IF_SWEEP_A = 250e-6

LINEARITY_CONTROL = """
* quad drains take the IF sweep current, quad balanced
iin op on dc 0

.save v(xgm.gatep) v(xgm.gaten) @n.xgm.xmp.nsg13_lv_nmos[ids] @n.xgm.xmn.nsg13_lv_nmos[ids]
.save v(op) v(on) v(ifp) v(ifn) v(vbqg)

.control
* balance the quad
op
let common = v(vbqg)
set common = "$&common"
alter vgp dc = $common
alter vgn dc = $common

* sweep the IF amplifier with a differential current into the quad loads
* Run the sweep ahead of the transient, because from the transient's end state
* the sweep converged to a false solution.
dc iin -{if_sweep} {if_sweep} {if_step}
let input_diff = v(op) - v(on)
let output_diff = v(ifp) - v(ifn)
wrdata linearity_if.txt input_diff output_diff

* drive the transconductor with a slow differential sine at the pins
tran 50p {stop} 0 50p
let gate_diff = v(xgm.gatep) - v(xgm.gaten)
let drain_diff = @n.xgm.xmp.nsg13_lv_nmos[ids] - @n.xgm.xmn.nsg13_lv_nmos[ids]
wrdata linearity_gm.txt gate_diff drain_diff
echo "gate_common_v = $common"
.endc
"""


def odd_terms(x, y, degree=FIT_DEGREE):
    """First- and third-order coefficients of a polynomial fit of y over x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < LEAST_POINTS or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"the sweep holds {x.size} points or bad values, at least {LEAST_POINTS} finite are needed")
    span = np.max(np.abs(x))
    if not span > 0 or np.min(x) > -span / 2 or np.max(x) < span / 2:
        raise ModelError("the sweep does not reach both signs of its input alike")

    # fit on the normalised input, then scale back
    coefficients = np.polynomial.polynomial.polyfit(x / span, y, degree)
    return coefficients[1] / span, coefficients[3] / span ** 3


def intercept_amplitude(a1, a3):
    """Input amplitude at the third-order intercept of y = a1 x + a3 x^3."""
    if not (math.isfinite(a1) and math.isfinite(a3)) or a1 == 0 or a3 == 0:
        raise ModelError(f"no intercept for a1 = {a1}, a3 = {a3}")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def cascade(amplitudes):
    """Intercept amplitude of stages already referred to one input, adding in phase."""
    if not amplitudes or any(not (amplitude > 0 and math.isfinite(amplitude)) for amplitude in amplitudes):
        raise ModelError(f"unusable stage intercepts {amplitudes}")
    return 1 / math.sqrt(sum(1 / amplitude ** 2 for amplitude in amplitudes))


def dbm(amplitude, resistance=SOURCE_OHM):
    """Power of a differential peak amplitude referred to the 100 ohm source."""
    if not amplitude > 0:
        raise ModelError(f"cannot take dBm of amplitude {amplitude}")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def sweep(path, settle=None):
    """Input and output columns of a wrdata file, after settle when it is a transient."""
    axis, (x, y) = spice.read_columns(path, 2)

    # A DC point that failed to converge breaks the order of the input.
    if settle is None and not (np.all(np.diff(x) > 0) or np.all(np.diff(x) < 0)):
        raise ModelError(f"{path} holds an input that does not follow the sweep")
    if settle is not None:
        keep = axis >= settle
        if np.count_nonzero(keep) < LEAST_POINTS:
            raise ModelError(f"{path} ends before the settling time")
        x, y = x[keep], y[keep]
    return x, y


def stages(gm_terms, if_terms, params):
    """Figures of each stage and of the cascade, all referred to the pins."""
    gm_a1, gm_a3 = gm_terms
    if_a1, if_a3 = if_terms
    gate_over_pin = params["gate_over_pin"]
    pin_to_if_input = params["conversion_gain"] / params["if_gain"]
    if not (gate_over_pin > 0 and pin_to_if_input > 0):
        raise ModelError(f"gate over pin {gate_over_pin} or gain to the IF amplifier {pin_to_if_input} is unusable")
    gm_amplitude = intercept_amplitude(gm_a1, gm_a3) / gate_over_pin
    if_amplitude = intercept_amplitude(if_a1, if_a3) / pin_to_if_input
    total = cascade([gm_amplitude, if_amplitude])

    # find where a pair's RF current peak reaches its tail current and the quad clips
    pair_current_per_volt = params["gm_s"] * gate_over_pin * params["transfer"] / 2
    clip_amplitude = params["tail_current_a"] / pair_current_per_volt
    return {
        "iip3_dbm": dbm(total),
        "iip3_gm_dbm": dbm(gm_amplitude),
        "iip3_ifamp_dbm": dbm(if_amplitude),
        "quad_clip_dbm": dbm(clip_amplitude),
        "gm_a1_ms": gm_a1 * 1e3,
        "gm_a3_ma_per_v3": gm_a3 * 1e3,
        "ifamp_a1": if_a1,
        "ifamp_a3_per_v2": if_a3,
    }


def iip3(corner, params):
    """IIP3 from the polynomial terms of the transconductor and the IF amplifier."""
    control = (LINEARITY_CONTROL.replace("{stop}", f"{STOP_S:.6g}").replace("{if_sweep}", f"{IF_SWEEP_A:.6g}")
               .replace("{if_step}", f"{IF_SWEEP_A / 50:.6g}"))
    rf = f"sin(0 {GATE_SWEEP_V:.6g} {SWEEP_HZ:.6g})"
    rf_inverted = f"sin(0 {GATE_SWEEP_V:.6g} {SWEEP_HZ:.6g} 0 0 180)"

    # clear old results
    paths = [os.path.join(corner.folder, f"linearity_{name}.txt") for name in ("gm", "if")]
    for path in paths:
        if os.path.exists(path):
            os.remove(path)

    spice.simulate(corner, "linearity", noise.fixture(rf, rf_inverted) + control, ["gate_common_v"], top=False)
    noise.check_op(corner, "linearity")
    gm_terms = odd_terms(*sweep(paths[0], settle=SETTLE_S))
    if_terms = odd_terms(*sweep(paths[1]))
    return stages(gm_terms, if_terms, params)
