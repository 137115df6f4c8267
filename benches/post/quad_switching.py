"""Quad switching bench figures: the switching factor and the conversion transresistance.

The bench injects an RF current into the source nodes, where the secondary MIM
and the switch-node capacitance take part of it; in the mixer the secondary's
inductance tunes that capacitance out, and the transformer transfer row counts
it. The switches take the part of the RF current in phase with the source
voltage, which carries all the RF power, since capacitance takes none. The
factor is the IF differential current over that part: (2/pi) times the overlap
factor for an ideal quad. The IF current is the IF voltage over the quad load
R_L, read from the drains' common-mode drop, which carries half the two 0.6 mA
tails in each load, so the factor does not move with the resistor corner.
Tones are read as phasors over one IF period.
"""

import cmath
import math
import os

import numpy as np

from okemira import measure

RF_HZ = 2.45e9
IF_HZ = 2e6
SETTLE_S = 0.035e-6
TAIL_A = 0.6e-3  # each source node's tail, half of it in each load on average


def phasor(time, value, frequency, start=SETTLE_S, length=measure.IF_PERIOD_S):
    """Complex peak amplitude of one tone over a whole number of its periods."""
    samples = int(np.count_nonzero(measure.window(time, start, length)))
    points = max(samples, int(math.ceil(length * frequency * 16)))
    grid, v = measure.resample(time, value, start, length, points)
    return complex(np.mean(v * np.exp(-2j * math.pi * frequency * grid)) * 2)


def figures(path):
    time, (intermediate, rf_current, rf_voltage, drop) = measure.read_waveform(path, 4)
    if_v = measure.tone(time, intermediate, IF_HZ, SETTLE_S, measure.IF_PERIOD_S)
    current = phasor(time, rf_current, RF_HZ)
    voltage = phasor(time, rf_voltage, RF_HZ)
    load_ohm = measure.average(time, drop, SETTLE_S, measure.IF_PERIOD_S) / TAIL_A
    if not (abs(current) > 0 and abs(voltage) > 0 and load_ohm > 0):
        raise measure.MeasureError(f"RF current {abs(current):.3g} A, RF voltage {abs(voltage):.3g} V and "
                                   f"load {load_ohm:.3g} ohm must be positive")
    # the RF current in phase with the source voltage, which the switches take
    switch_a = abs(current) * math.cos(cmath.phase(current) - cmath.phase(voltage))
    if not switch_a > 0:
        raise measure.MeasureError(f"the switches take no RF power ({switch_a:.3g} A in phase)")
    return {
        "if_mv": if_v * 1e3,
        "rf_ua": abs(current) * 1e6,
        "switch_ua": switch_a * 1e6,
        "rl_ohm": load_ohm,
        "transres_ohm": if_v / abs(current),
        "quad_factor": if_v / (switch_a * load_ohm),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(os.path.join(folder, "quad_switching.txt"))
    except measure.MeasureError as error:
        measure.main_fail(error)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
