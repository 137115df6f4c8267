"""Psrr bench figure: supply ripple over differential IF output at 1 MHz."""

import os

import measure

RIPPLE_HZ = 1e6
LO_HZ = 2.448e9

# The fit reads the 1 MHz tone from 0.45 of its period. The window opens after
# 0.1 us, past the input and LO coupling constants (16 and 26 ns), and the decay
# term takes up the slowest settling left, that of the quad tail nodes after the
# LO starts (about 50 ns).
WINDOW = dict(start=0.1e-6, length=0.45e-6, settling_s=50e-9, reject_hz=LO_HZ)


def psrr_db(path):
    time, (supply, intermediate) = measure.read_waveform(path, 2)
    ripple = measure.fitted_tone(time, supply, RIPPLE_HZ, **WINDOW)
    leak = measure.fitted_tone(time, intermediate, RIPPLE_HZ, **WINDOW)
    return measure.ratio_db(ripple, leak)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        value = psrr_db(os.path.join(folder, "psrr.txt"))
    except measure.MeasureError as error:
        measure.main_fail(error)
    print(f"psrr_db = {value:.4f}")


if __name__ == "__main__":
    main()
