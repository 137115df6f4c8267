"""Convert bench figures: gain, power and transformer transfer."""

import os

from okemira import measure

RF_HZ = 2.45e9
LO_HZ = 2.448e9
IMAGE_HZ = 2 * LO_HZ - RF_HZ
IF_HZ = 2e6

# The deck runs 0.35 us: 0.1 us of settling, about four times the slowest
# coupling constant (the 2.6 pF LO output MIM into 10 kohm, 26 ns), then a
# window of half an IF period. The RF-frequency tones are fitted over 0.24 us
# of it, 588 RF periods and a whole number of 10 ps steps, with the LO and the
# image beside them.
START_S = measure.SETTLE_S
WINDOW_S = measure.HALF_IF_S
RF_WINDOW_S = 0.24e-6


def rf_phasor(time, value, start=START_S):
    """Complex peak amplitude at the RF over whole RF periods of a window, with
    the LO and the image (2 and 4 MHz below) fitted beside it."""
    return measure.fitted_phasor(time, value, RF_HZ, start, RF_WINDOW_S, beside=(LO_HZ, IMAGE_HZ))


def if_amplitude(time, value, start=START_S):
    """Peak amplitude of the IF tone over a window, its odd harmonics fitted beside it."""
    return measure.harmonic_tone(time, value, IF_HZ, start, WINDOW_S)


def gain_db(time, rf, intermediate, start=START_S):
    """IF amplitude over RF amplitude in a window, in dB."""
    return measure.ratio_db(if_amplitude(time, intermediate, start), abs(rf_phasor(time, rf, start)))


def figures(path, vdd):
    time, (rf, intermediate, supply, gm_current, secondary_v, secondary_i) = measure.read_waveform(path, 6)
    rf_amplitude = abs(rf_phasor(time, rf))
    output = if_amplitude(time, intermediate)

    # take the quad current as the secondary current in phase with the switch-node voltage
    # The tuning MIM and the wiring carry only quadrature current, so what is left
    # is the current that the switches take, without probing the drawn devices.
    quad_current = measure.in_phase(rf_phasor(time, secondary_i), rf_phasor(time, secondary_v))
    if not quad_current > 0:
        raise measure.MeasureError(f"the quad returns RF power ({quad_current:.3g} A in phase), so a winding is reversed")
    return {
        "rf_dbm": measure.dbm(rf_amplitude),
        "if_mv": output * 1e3,
        "gain_db": measure.ratio_db(output, rf_amplitude),
        "power_mw": measure.average(time, supply, START_S, WINDOW_S) * vdd * 1e3,
        "xfmr_ratio": quad_current / abs(rf_phasor(time, gm_current)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = figures(os.path.join(folder, "convert.txt"), vdd)
    except (KeyError, ValueError, measure.MeasureError) as error:
        measure.main_fail(error)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
