"""P1db bench figure: input power at which the gain has fallen by 1 dB."""

import os
import sys

import numpy as np

from benches.post import convert
from okemira import measure

LEVELS_DBM = [-30, -16, -13, -10]
# the steps of the deck's timeline: the first window opens after the LO's
# settling, each later one after a hold that outlasts the input MIMs into the
# gate bias (16 ns) three times; every window is half an IF period
FIRST_WINDOW_S = convert.START_S
STEP_START_S = 0.35e-6
STEP_S = 0.30e-6
HOLD_S = 0.05e-6
LEVEL_TOLERANCE_DB = 1.5


def windows():
    """Start of each step's window, one per level."""
    starts = [FIRST_WINDOW_S]
    for k in range(1, len(LEVELS_DBM)):
        starts.append(STEP_START_S + (k - 1) * STEP_S + HOLD_S)
    return starts


def curve(path):
    """Measured pin power and gain at every step."""
    time, (rf, intermediate) = measure.read_waveform(path, 2)
    powers, gains = [], []
    for level, start in zip(LEVELS_DBM, windows()):
        power = measure.dbm(abs(convert.rf_phasor(time, rf, start)))
        if abs(power - level) > LEVEL_TOLERANCE_DB:
            raise measure.MeasureError(f"step {level} dBm reads {power:.2f} dBm at the pins")
        powers.append(power)
        gains.append(convert.gain_db(time, rf, intermediate, start))
    return np.array(powers), np.array(gains)


def compression_point(powers, gains):
    """Input power at 1 dB below the first step's gain, or None if not reached."""
    if np.any(np.diff(powers) <= 0):
        raise measure.MeasureError("pin power does not rise from step to step")
    drop = gains[0] - gains
    for k in range(1, len(drop)):
        if drop[k] >= 1.0:
            fraction = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
            return powers[k - 1] + fraction * (powers[k] - powers[k - 1])
    return None


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        powers, gains = curve(os.path.join(folder, "p1db.txt"))
    except measure.MeasureError as error:
        measure.main_fail(error)
    for power, gain in zip(powers, gains):
        print(f"step at {power:.2f} dBm: gain {gain:.3f} dB")
    point = compression_point(powers, gains)
    if point is None:
        print(f"no 1 dB compression up to {powers[-1]:.2f} dBm, which is printed as a lower bound")
        point = powers[-1]
    print(f"ip1db_dbm = {point:.3f}")


if __name__ == "__main__":
    sys.exit(main())
