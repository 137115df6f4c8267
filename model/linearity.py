"""Okemira compression and third-order intercept."""

import math
import os

import numpy as np

from model import noise, spice
from model.spice import ModelError

SOURCE_OHM = 100.0
FIT_DEGREE = 7
LEAST_POINTS = 40
LEAST_STEPS = 6
ONE_DB = 10 ** (-1 / 20)
PHASES = 256
FUNDAMENTAL_WEIGHTS = (1, 3 / 4, 5 / 8, 35 / 64)
PARAMS = ("conversion_gain", "if_gain", "gm_s", "gate_over_pin", "transfer", "tail_current_a")

# Each RF step settles within 3 ns of the step before, and the fundamental is
# read over the last whole cycles of the step.
RF_HZ = 2.45e9
STEP_DBM = [-30, -24, -20, -16, -13, -10, -8, -7]
STEP_S = 5e-9
WINDOW_CYCLES = 4
PHASE_POINTS = 64

# The IF amplifier runs out of swing near 0.55 V differential at its output,
# so the sweep reaches past the input that the top RF step produces. The
# small-signal terms are fitted over the inner part only, because a polynomial
# of any usable order cannot follow the sharp knee.
IF_SWEEP_A = 900e-6
IF_STEP_A = 5e-6
IF_FIT_V = 0.15

LINEARITY_CONTROL = """
* RF amplitude per side, stepped
vamp amp 0 pwl({steps})

* quad drains take the IF sweep current, quad balanced
iin op on dc 0

.save v(rfp) v(rfn) v(op) v(on) v(ifp) v(ifn) v(vbqg)
.save @n.xgm.xmp.nsg13_lv_nmos[ids] @n.xgm.xmn.nsg13_lv_nmos[ids]
.save @n.xquad.xma1.nsg13_lv_nmos[ids] @n.xquad.xma2.nsg13_lv_nmos[ids]
.save @n.xquad.xmb1.nsg13_lv_nmos[ids] @n.xquad.xmb2.nsg13_lv_nmos[ids]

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

* step the RF through the transconductor, transformer and quad
tran 10p {stop} 0 10p
let pin_diff = v(rfp) - v(rfn)
let gm_diff = @n.xgm.xmp.nsg13_lv_nmos[ids] - @n.xgm.xmn.nsg13_lv_nmos[ids]
let sp_side = @n.xquad.xma1.nsg13_lv_nmos[ids] + @n.xquad.xma2.nsg13_lv_nmos[ids]
let sn_side = @n.xquad.xmb1.nsg13_lv_nmos[ids] + @n.xquad.xmb2.nsg13_lv_nmos[ids]
let quad_diff = sp_side - sn_side
wrdata linearity_rf.txt pin_diff gm_diff quad_diff
echo "gate_common_v = $common"
.endc
"""


def amplitude(power_dbm, resistance=SOURCE_OHM):
    """Differential peak amplitude of a power referred to the 100 ohm source."""
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def dbm(peak, resistance=SOURCE_OHM):
    """Power of a differential peak amplitude referred to the 100 ohm source."""
    if not peak > 0:
        raise ModelError(f"cannot take dBm of amplitude {peak}")
    return 10 * math.log10(peak ** 2 / (2 * resistance) / 1e-3)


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


def referred_ratios(terms):
    """Ratio a3 / a1 of each of the stages (a1, a3), in order, referred to the
    cascade's input with its own sign: a3 / a1 times the square of the gain before it."""
    if not terms:
        raise ModelError("no stages to cascade")
    gain, ratios = 1.0, []
    for a1, a3 in terms:
        if not (math.isfinite(a1) and math.isfinite(a3)) or a1 == 0:
            raise ModelError(f"unusable stage terms a1 = {a1}, a3 = {a3}")
        ratios.append(a3 / a1 * gain ** 2)
        gain *= a1
    return ratios


def describing_gain(x, y, peak):
    """Fundamental gain of a sine of the given peak through the sampled transfer y(x)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if not peak > 0:
        raise ModelError(f"no describing gain at amplitude {peak}")
    if peak > min(-np.min(x), np.max(x)):
        raise ModelError(f"amplitude {peak:.4g} lies outside the swept input {np.min(x):.4g} to {np.max(x):.4g}")
    order = np.argsort(x)
    phase = (np.arange(PHASES) + 0.5) * 2 * math.pi / PHASES
    output = np.interp(peak * np.sin(phase), x[order], y[order])
    return 2 * float(np.mean(output * np.sin(phase))) / peak


def amplitude_terms(inputs, outputs):
    """Odd terms a1, a3, a5, a7 fitted to the fundamental gain at each input amplitude."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if (inputs.shape != outputs.shape or inputs.size < LEAST_STEPS or not np.all(np.isfinite(outputs))
            or not np.all(inputs > 0) or not np.all(np.isfinite(inputs))):
        raise ModelError(f"{inputs.size} steps or bad amplitudes, at least {LEAST_STEPS} are needed")

    # The fundamental gain of a1 x + a3 x^3 + ... is a1 + 3/4 a3 A^2 + 5/8 a5 A^4 + 35/64 a7 A^6.
    span = np.max(inputs)
    coefficients = np.polynomial.polynomial.polyfit((inputs / span) ** 2, outputs / inputs, 3)
    return [c / w / span ** (2 * k) for k, (c, w) in enumerate(zip(coefficients, FUNDAMENTAL_WEIGHTS))]


def polynomial_stage(terms, largest):
    """Fundamental gain of an odd polynomial stage, within its measured amplitudes."""
    def stage(peak):
        if not 0 <= peak <= largest * 1.01:
            raise ModelError(f"amplitude {peak:.4g} lies outside the measured steps up to {largest:.4g}")
        return sum(w * a * peak ** (2 * k) for k, (w, a) in enumerate(zip(FUNDAMENTAL_WEIGHTS, terms)))

    return stage


def cascade_gain(stages, peak):
    """Fundamental gain of stages in order, each a function of its own input amplitude."""
    gain = 1.0
    for stage in stages:
        step = stage(peak)
        if not math.isfinite(step):
            raise ModelError(f"a stage returned gain {step}")
        gain *= step
        peak *= abs(step)
    return gain


class CompressionNotReached(ModelError):
    pass


def compression_point(stages, low, high):
    """Input amplitude where the cascade has lost 1 dB against its gain at low."""
    reference = abs(cascade_gain(stages, low))

    def loss(peak):
        return abs(cascade_gain(stages, peak)) / reference - ONE_DB

    if not loss(high) < 0:
        raise CompressionNotReached(f"the cascade has not lost 1 dB at amplitude {high:.4g}")

    # bisect on a log scale
    for _ in range(60):
        middle = math.sqrt(low * high)
        if loss(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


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


def step_source():
    """Piecewise-linear amplitude per side for the RF steps, with the stop time."""
    points = []
    for k, power in enumerate(STEP_DBM):
        level = amplitude(power) / 2
        points.append((k * STEP_S + (1e-12 if k else 0), level))
        points.append(((k + 1) * STEP_S, level))
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points), len(STEP_DBM) * STEP_S


def fundamentals(path):
    """Fundamental amplitude of each column at the end of every RF step."""
    axis, columns = spice.read_columns(path, 3)
    if np.any(np.diff(axis) <= 0) or axis[-1] < len(STEP_DBM) * STEP_S * (1 - 1e-6):
        raise ModelError(f"{path} ends at {axis[-1]:.4g} s, before the last RF step")
    found = np.zeros((len(STEP_DBM), len(columns)))
    for k in range(len(STEP_DBM)):
        end = (k + 1) * STEP_S
        times = end - np.arange(WINDOW_CYCLES * PHASE_POINTS)[::-1] / (PHASE_POINTS * RF_HZ)
        rotor = np.exp(-2j * math.pi * RF_HZ * times)
        for c, column in enumerate(columns):
            found[k, c] = 2 * abs(np.mean(np.interp(times, axis, column) * rotor))
    if not np.all(found > 0):
        raise ModelError(f"{path} holds a step without signal")
    return found


def stages_from_runs(steps, if_sweep, params):
    """Large-signal stages from the pins to the IF output, with the figures of each."""
    missing = [name for name in PARAMS if name not in params]
    if missing:
        raise ModelError("the linearity part needs " + ", ".join(missing))
    conversion_gain, if_gain = params["conversion_gain"], params["if_gain"]
    if not (conversion_gain > 0 and if_gain > 0):
        raise ModelError(f"conversion gain {conversion_gain} or IF gain {if_gain} is unusable")
    pins, gm_currents, quad_currents = steps[:, 0], steps[:, 1], steps[:, 2]
    gm_terms = amplitude_terms(pins, gm_currents)
    quad_terms = amplitude_terms(gm_currents, quad_currents)

    # fit the IF amplifier's small-signal terms on the inner sweep
    if_x, if_y = if_sweep
    inner = np.abs(if_x) <= IF_FIT_V
    if_a1, if_a3 = odd_terms(if_x[inner], if_y[inner])

    # take the linear gain from the model's own chain, the shape from the blocks
    load = conversion_gain / (if_gain * gm_terms[0] * quad_terms[0])
    if not load > 0:
        raise ModelError(f"the transconductor {gm_terms[0]:.4g} S or the quad {quad_terms[0]:.4g} has no gain")

    def ifamp(peak):
        return if_gain * describing_gain(if_x, if_y, peak) / if_a1

    stages = [polynomial_stage(gm_terms, np.max(pins)), polynomial_stage(quad_terms, np.max(gm_currents)),
              lambda peak: load, ifamp]
    small = amplitude(STEP_DBM[0]) / 100

    # Take the top RF step as a lower bound when the cascade has not lost 1 dB
    # there, as the p1db bench does, so that the run still prints its figures.
    try:
        p1db, lower_bound = compression_point(stages, small, np.max(pins)), 0.0
    except CompressionNotReached as error:
        print(f"model: {error}, so model_ip1db_dbm is a lower bound", flush=True)
        p1db, lower_bound = float(np.max(pins)), 1.0

    # split the loss at the compression point between the stages
    losses, peak = [], p1db
    for stage in stages:
        losses.append(-20 * math.log10(abs(stage(peak) / stage(small * peak / p1db))))
        peak *= abs(stage(peak))

    # Refer each stage's third-order term to the pins with its sign kept,
    # because the transconductor expands and offsets part of the other two.
    ratios = referred_ratios([(gm_terms[0], gm_terms[1]), (quad_terms[0] * load, quad_terms[1] * load),
                              (if_a1, if_a3)])
    gm_ratio, quad_ratio, if_ratio = ratios
    total = sum(ratios)
    figures = {
        "model_ip1db_dbm": dbm(p1db),
        "model_ip1db_is_lower_bound": lower_bound,
        "iip3_dbm": dbm(intercept_amplitude(1, total)),
        "iip3_gm_dbm": dbm(intercept_amplitude(1, gm_ratio)),
        "iip3_quad_dbm": dbm(intercept_amplitude(1, quad_ratio)),
        "iip3_ifamp_dbm": dbm(intercept_amplitude(1, if_ratio)),
        "ip1db_loss_gm_db": losses[0],
        "ip1db_loss_quad_db": losses[1],
        "ip1db_loss_ifamp_db": losses[3],
        "gm_a1_ms": gm_terms[0] * 1e3,
        "gm_a3_ma_per_v3": gm_terms[1] * 1e3,
        "quad_a1": quad_terms[0],
        "quad_a3_per_a2": quad_terms[1],
        "ifamp_a1": if_a1,
        "ifamp_a3_per_v2": if_a3,
    }

    # find where a pair's RF current peak reaches its tail current
    pair_current_per_volt = params["gm_s"] * params["gate_over_pin"] * params["transfer"] / 2
    figures["quad_clip_dbm"] = dbm(params["tail_current_a"] / pair_current_per_volt)
    return stages, figures


def measure(corner, params):
    """Simulate the linearity deck and return the large-signal stages and figures."""
    steps, stop = step_source()
    control = (LINEARITY_CONTROL.replace("{steps}", steps).replace("{stop}", f"{stop:.6g}")
               .replace("{if_sweep}", f"{IF_SWEEP_A:.6g}").replace("{if_step}", f"{IF_STEP_A:.6g}"))

    # drive the pins from the stepped amplitude
    fixture = noise.fixture("ac 0", "ac 0")
    for side, sign in (("p", ""), ("n", "-")):
        line = f"vrf{side} rfs{side} 0 dc 0 ac 0"
        if line not in fixture:
            raise ModelError(f"the noise fixture has no RF source '{line}'")
        fixture = fixture.replace(line, f"brf{side} rfs{side} 0 v = {sign}v(amp) * sin(2 * pi * {RF_HZ:.6g} * time)")

    # clear old results
    paths = [os.path.join(corner.folder, f"linearity_{name}.txt") for name in ("rf", "if")]
    for path in paths:
        if os.path.exists(path):
            os.remove(path)

    spice.simulate(corner, "linearity", fixture + control, ["gate_common_v"], top=False)
    spice.check_op(corner, "linearity")
    return stages_from_runs(fundamentals(paths[0]), sweep(paths[1]), params)


def iip3(corner, params):
    """Compression point and IIP3 from the large-signal stages of the cascade."""
    return measure(corner, params)[1]
