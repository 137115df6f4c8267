"""Convert bench figures: gain, power and transformer transfer."""

import os

from okemira import measure

RF_HZ = 2.45e9
IF_HZ = 2e6


def figures(path, vdd):
    time, (rf, intermediate, supply, gm_current, secondary_v, secondary_i) = measure.read_waveform(path, 6)
    rf_amplitude = measure.tone(time, rf, RF_HZ)
    if_amplitude = measure.tone(time, intermediate, IF_HZ)

    # take the quad current as the secondary current in phase with the switch-node voltage
    # The tuning MIM and the wiring carry only quadrature current, so what is left
    # is the current that the switches take, without probing the drawn devices.
    quad_current = measure.in_phase(measure.phasor(time, secondary_i, RF_HZ), measure.phasor(time, secondary_v, RF_HZ))
    if not quad_current > 0:
        raise measure.MeasureError(f"the quad returns RF power ({quad_current:.3g} A in phase), so a winding is reversed")
    return {
        "rf_dbm": measure.dbm(rf_amplitude),
        "if_mv": if_amplitude * 1e3,
        "gain_db": measure.ratio_db(if_amplitude, rf_amplitude),
        "power_mw": measure.average(time, supply) * vdd * 1e3,
        "xfmr_ratio": quad_current / measure.tone(time, gm_current, RF_HZ),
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
