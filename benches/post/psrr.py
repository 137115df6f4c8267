"""Psrr bench figure: supply ripple over differential IF output at 1 MHz."""

import os

import measure

RIPPLE_HZ = 1e6
WINDOW = dict(start=0.3e-6, length=1e-6)


def psrr_db(path):
    time, (supply, intermediate) = measure.read_waveform(path, 2)
    ripple = measure.tone(time, supply, RIPPLE_HZ, **WINDOW)
    leak = measure.tone(time, intermediate, RIPPLE_HZ, **WINDOW)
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
