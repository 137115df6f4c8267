"""Iq_plain bench figures: the iq_convert figures from one run a setting."""

import os

from benches.post import iq_convert
from okemira import measure

# one whole 2 MHz period after 0.2 us of settling
WINDOW = dict(start=0.2e-6, length=0.5e-6)


def readings(folder):
    """Pin power and each output's gain in every run, and the supply current of the first."""
    steps = {}
    for name, _, _, _, level in iq_convert.STEPS:
        time, (rf, in_phase, quadrature, supply) = measure.read_waveform(os.path.join(folder, f"iq_plain_{name}.txt"), 4)
        rf_amplitude = measure.tone(time, rf, iq_convert.RF_HZ, **WINDOW)
        power = measure.dbm(rf_amplitude)
        if abs(power - level) > iq_convert.LEVEL_TOLERANCE_DB:
            raise measure.MeasureError(f"run {name} at {level} dBm reads {power:.2f} dBm at the pins")
        steps[name] = {
            "power": power,
            "i": measure.ratio_db(measure.tone(time, in_phase, iq_convert.IF_HZ, **WINDOW), rf_amplitude),
            "q": measure.ratio_db(measure.tone(time, quadrature, iq_convert.IF_HZ, **WINDOW), rf_amplitude),
        }
        if name == "lo200":
            current = measure.average(time, supply, **WINDOW)
    return steps, current


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"iq_plain: reading {len(iq_convert.STEPS)} runs in {folder}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        steps, current = readings(folder)
        result = iq_convert.figures(steps, current, vdd)
    except (KeyError, ValueError, measure.MeasureError) as error:
        measure.main_fail(error)
    iq_convert.report(steps, result)


if __name__ == "__main__":
    main()
