"""Iq_convert bench figures: gain, power, gain drop and compression of each output."""

import math
import os

import numpy as np

from benches.post import p1db
from okemira import measure

RF_HZ = 2.45e9
IF_HZ = 2e6
LEVEL_TOLERANCE_DB = 1.5

# step name, window start, odd harmonics fitted beside the tone, LO differential peak in mV, RF level in dBm
# Each output's gain comes from the sidebands of I - jQ with the harmonics of
# a balanced pair, which hold it within 0.01 dB as the window slides. Fitted
# apart over 0.1 us, a compressed output moved by several dB.
WINDOW_S = 0.2e-6
STEPS = [
    ("lo200", 0.15e-6, (3, 5), 200, -30),
    ("rf13", 0.43e-6, (3, 5, 7, 9), 200, -13),
    ("rf10", 0.71e-6, (3, 5, 7, 9), 200, -10),
    ("lo300", 1.06e-6, (3, 5), 300, -30),
    ("lo150", 1.41e-6, (3, 5), 150, -30),
]
LADDER = ["lo200", "rf13", "rf10"]


def readings(path):
    """Pin power and each output's gain at every step, and the supply current of the first."""
    time, (rf, in_phase, quadrature, supply) = measure.read_waveform(path, 4)
    steps = {}
    for name, start, harmonics, _, level in STEPS:
        rf_amplitude = measure.tone(time, rf, RF_HZ, start=start, length=math.floor(WINDOW_S * RF_HZ + 1e-6) / RF_HZ)
        power = measure.dbm(rf_amplitude)
        if abs(power - level) > LEVEL_TOLERANCE_DB:
            raise measure.MeasureError(f"step {name} at {level} dBm reads {power:.2f} dBm at the pins")
        upper, lower = measure.fitted_sidebands(time, in_phase, quadrature, IF_HZ, start, WINDOW_S, harmonics)
        in_phasor, quadrature_phasor = measure.outputs_of_sidebands(upper, lower)
        steps[name] = {
            "power": power,
            "i": measure.ratio_db(abs(in_phasor), rf_amplitude),
            "q": measure.ratio_db(abs(quadrature_phasor), rf_amplitude),
        }
    current = measure.average(time, supply, start=STEPS[0][1], length=WINDOW_S)
    return steps, current


def compression(steps, output):
    """Input 1 dB compression point of one output, and whether the ladder reached it."""
    powers = np.array([steps[name]["power"] for name in LADDER])
    gains = np.array([steps[name][output] for name in LADDER])
    point = p1db.compression_point(powers, gains)
    if point is None:
        return powers[-1], False
    return point, True


def figures(steps, current, vdd):
    result = {"power_mw": current * vdd * 1e3}
    for output in ("i", "q"):
        result[f"gain_{output}_db"] = steps["lo200"][output]
        result[f"gain_300_{output}_db"] = steps["lo300"][output]
        result[f"gain_150_{output}_db"] = steps["lo150"][output]
        result[f"drop_{output}_db"] = steps["lo300"][output] - steps["lo150"][output]
        result[f"ip1db_{output}_dbm"], result[f"ip1db_{output}_reached"] = compression(steps, output)
    result["gain_db"] = min(result["gain_i_db"], result["gain_q_db"])
    result["drop_db"] = max(result["drop_i_db"], result["drop_q_db"])
    result["ip1db_dbm"] = min(result["ip1db_i_dbm"], result["ip1db_q_dbm"])
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"iq_convert: reading {len(STEPS)} steps in {folder}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        steps, current = readings(os.path.join(folder, "iq_convert.txt"))
        result = figures(steps, current, vdd)
    except (KeyError, ValueError, measure.MeasureError) as error:
        measure.main_fail(error)

    report(steps, result)


def report(steps, result):
    """Print each step, then the figures."""
    for name, _, _, lo_mv, _ in STEPS:
        step = steps[name]
        print(f"step {name}, LO {lo_mv} mV, {step['power']:.2f} dBm: gain I {step['i']:.3f} dB, Q {step['q']:.3f} dB")
    for output in ("i", "q"):
        if not result.pop(f"ip1db_{output}_reached"):
            print(f"output {output.upper()}: no 1 dB compression up to {result[f'ip1db_{output}_dbm']:.2f} dBm, printed as a lower bound")
    for name in ("gain_db", "gain_i_db", "gain_q_db", "power_mw", "drop_db", "drop_i_db", "drop_q_db",
                 "gain_300_i_db", "gain_300_q_db", "gain_150_i_db", "gain_150_q_db",
                 "ip1db_dbm", "ip1db_i_dbm", "ip1db_q_dbm"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    main()
