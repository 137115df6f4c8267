"""Iq_reject bench figures: image rejection of an ideal 90 degree combination, read on the image tone."""

import cmath
import math
import os

from okemira import measure

WANTED_HZ = 2.45e9
IMAGE_HZ = 2.446e9
IF_HZ = 2e6

# The window opens 0.1 us after the LO starts, four times the gate MIM's 26 ns.
# The buffer bias still settles then, but alike in both chains. Two identical
# chains read 51 dB when I and Q were fitted apart, and 72 dB from the
# sidebands of I - jQ.
START_S = 0.1e-6
LENGTH_S = 0.2e-6


def rejection_db(ratio, phase_error_deg):
    """Image rejection from one tone's Q over I amplitude ratio and phase error.

    With Q's LO lagging I's by 90 degrees, Q's IF output leads I's by 90
    degrees for the wanted tone above the LO and lags by 90 degrees for the
    image below it. The phase error is phi_Q - phi_I less that lead. A circuit
    that selects the image reads negative.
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


def phase_error_deg(in_phase, quadrature, lead_deg):
    """phi_Q - phi_I less the ideal lead, wrapped into -180 to 180 degrees."""
    if not (abs(in_phase) > 0 and abs(quadrature) > 0):
        raise measure.MeasureError("an output has no IF tone, so no phase can be read")
    return math.degrees(cmath.phase(quadrature / in_phase * cmath.exp(-1j * math.radians(lead_deg))))


def outputs(path, rf_hz):
    """RF amplitude at the pins over whole RF periods, and the sidebands of I - jQ."""
    time, (rf, in_phase, quadrature) = measure.read_waveform(path, 3)
    length = math.floor(LENGTH_S * rf_hz + 1e-6) / rf_hz
    upper, lower = measure.fitted_sidebands(time, in_phase, quadrature, IF_HZ, START_S, length)
    return measure.tone(time, rf, rf_hz, start=START_S, length=length), upper, lower


def tone_figures(path, rf_hz, lead_deg):
    """Rejection, gain ratio, phase error and amplitudes of one run's tone, Q ideally leading I by lead_deg."""
    rf, upper, lower = outputs(path, rf_hz)
    in_phase, quadrature = measure.outputs_of_sidebands(upper, lower)
    ratio = abs(quadrature) / abs(in_phase)
    error = phase_error_deg(in_phase, quadrature, lead_deg)
    return {
        "irr_db": rejection_db(ratio, error),
        "gain_ratio_db": measure.ratio_db(abs(quadrature), abs(in_phase)),
        "phase_error_deg": error,
        "if_i_mv": abs(in_phase) * 1e3,
        "if_q_mv": abs(quadrature) * 1e3,
        "rf_dbm": measure.dbm(rf),
    }


def figures(path):
    """The figures of the image tone, which Q's output ideally lags by 90 degrees."""
    return tone_figures(path, IMAGE_HZ, -90.0)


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
