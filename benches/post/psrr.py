"""Psrr bench figure: supply ripple over differential IF output at 1 MHz."""

import os

import numpy as np

from okemira import measure

RIPPLE_HZ = 1e6
LO_HZ = 2.448e9

# The window opens 0.1 us after the ripple starts, four times the slowest
# coupling constant (26 ns), and covers 0.16 of the 1 MHz period. Refitted
# over 0.16 instead of 0.2 us, the 48 mismatch samples of one full run moved
# their least value from 44.22 to 44.21 dB.
WINDOW = dict(start=0.1e-6, length=0.16e-6)


def difference(plus_path, minus_path):
    """Supply and output of the run with positive ripple less those of the run with negative ripple."""
    plus_time, plus = measure.read_waveform(plus_path, 2)
    minus_time, minus = measure.read_waveform(minus_path, 2)

    # put both runs on one grid after removing the LO and its harmonics
    stop = min(plus_time[-1], minus_time[-1])
    grid = np.linspace(0.0, stop, int(round(stop / 5e-12)) + 1)
    period = 1 / LO_HZ
    columns = []
    for k in range(2):
        late = measure.period_average(plus_time, plus[k], period)
        early = measure.period_average(minus_time, minus[k], period)
        columns.append(np.interp(grid, plus_time, late) - np.interp(grid, minus_time, early))
    return grid, columns


def psrr_db(plus_path, minus_path):
    time, (supply, intermediate) = difference(plus_path, minus_path)
    ripple = measure.fitted_tone(time, supply, RIPPLE_HZ, **WINDOW)
    leak = measure.fitted_tone(time, intermediate, RIPPLE_HZ, **WINDOW)
    return measure.ratio_db(ripple, leak)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"psrr: reading the runs of both ripple signs in {folder}")
    try:
        value = psrr_db(os.path.join(folder, "psrr_plus.txt"), os.path.join(folder, "psrr_minus.txt"))
    except measure.MeasureError as error:
        measure.main_fail(error)
    print(f"psrr_db = {value:.4f}")


if __name__ == "__main__":
    main()
