"""Iq_reject bench figures: image rejection of an ideal 90 degree combination."""

import cmath
import math
import os

import numpy as np

from okemira import measure

RF_HZ = 2.45e9
IF_HZ = 2e6

# The window opens 0.1 us after the LO starts, four times the gate MIM's 26 ns.
# The buffer bias still settles then, but alike in both chains.
START_S = 0.1e-6
LENGTH_S = 0.2e-6

# Fit I - jQ with the IF harmonics of a balanced pair beside the two
# sidebands. Separate fits of I and Q over part of a period take the third
# harmonic, some 55 dB down, as a different tone error on each output, which
# limited two identical chains to 51 dB. With it in the fit they read 72 dB.
WANTED_ORDERS = (1, -1, 0, -3, 5)


def rejection_db(ratio, phase_error_deg):
    """Image rejection from the wanted tone's Q over I amplitude ratio and phase error.

    With the RF above the LO and Q's LO lagging I's by 90 degrees, Q's IF
    output leads I's by 90 degrees for the wanted tone, so the phase error is
    phi_Q - phi_I - 90 degrees. A circuit that selects the image reads negative.
    """
    theta = math.radians(phase_error_deg)
    wanted = 1 + 2 * ratio * math.cos(theta) + ratio ** 2
    image = 1 - 2 * ratio * math.cos(theta) + ratio ** 2
    if not (wanted > 0 and image > 0):
        raise measure.MeasureError(f"no finite rejection from a ratio of {ratio} and a phase error of {phase_error_deg} degrees")
    value = 10 * math.log10(wanted / image)
    if not math.isfinite(value):
        raise measure.MeasureError(f"the rejection is not finite ({value})")
    return value


def phase_error_deg(in_phase, quadrature):
    """phi_Q - phi_I - 90 degrees, wrapped into -180 to 180 degrees."""
    if not (abs(in_phase) > 0 and abs(quadrature) > 0):
        raise measure.MeasureError("an output has no IF tone, so no phase can be read")
    return math.degrees(cmath.phase(quadrature / in_phase * cmath.exp(-0.5j * math.pi)))


def sidebands(time, in_phase, quadrature, start, length):
    """Phasors at +IF and -IF of I - jQ, by a least-squares fit of both, the
    third and fifth harmonics of the stronger and an offset.

    +IF carries (I - jQ) / 2 in phasors, which an ideal combination passes for
    the wanted tone, and -IF carries the conjugate of (I + jQ) / 2. A tone at
    the image, or a circuit that selects it, puts the harmonics on the other side.
    """
    samples = int(np.count_nonzero(measure.window(time, start, length)))
    if samples < 16:
        raise measure.MeasureError("too few samples in the window")
    grid, real = measure.resample(time, in_phase, start, length, samples)
    _, imaginary = measure.resample(time, quadrature, start, length, samples)
    signal = real - 1j * imaginary

    # find the stronger sideband, then fit its harmonics too
    upper, lower = fit_orders(grid, signal, (1, -1, 0))
    orders = WANTED_ORDERS if abs(upper) >= abs(lower) else tuple(-order for order in WANTED_ORDERS)
    return fit_orders(grid, signal, orders)


def fit_orders(grid, signal, orders):
    """Least-squares phasors of the listed multiples of the IF, returned at +IF and -IF."""
    basis = np.column_stack([np.exp(2j * math.pi * IF_HZ * order * grid) for order in orders])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < basis.shape[1]:
        raise measure.MeasureError("the window is too short to tell the sidebands from the harmonics")
    by_order = dict(zip(orders, coefficients))
    return complex(by_order[1]), complex(by_order[-1])


def outputs(path, rf_hz=RF_HZ):
    """RF amplitude at the pins over whole RF periods, and the sidebands of I - jQ."""
    time, (rf, in_phase, quadrature) = measure.read_waveform(path, 3)
    length = math.floor(LENGTH_S * rf_hz + 1e-6) / rf_hz
    upper, lower = sidebands(time, in_phase, quadrature, START_S, length)
    return measure.tone(time, rf, rf_hz, start=START_S, length=length), upper, lower


def figures(path):
    rf, upper, lower = outputs(path)
    in_phase = upper + lower.conjugate()
    quadrature = 1j * (upper - lower.conjugate())
    ratio = abs(quadrature) / abs(in_phase)
    error = phase_error_deg(in_phase, quadrature)
    return {
        "irr_db": rejection_db(ratio, error),
        "gain_ratio_db": measure.ratio_db(abs(quadrature), abs(in_phase)),
        "phase_error_deg": error,
        "if_i_mv": abs(in_phase) * 1e3,
        "if_q_mv": abs(quadrature) * 1e3,
        "rf_dbm": measure.dbm(rf),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"iq_reject: fitting the I and Q tones in {folder}")
    try:
        result = figures(os.path.join(folder, "iq_reject.txt"))
    except measure.MeasureError as error:
        measure.main_fail(error)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
