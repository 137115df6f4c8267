"""Lodrop bench figure: gain at 300 mV LO less gain at 150 mV LO."""

import os

from benches.post import convert
from okemira import measure


def gain_db(path):
    """Gain of one run, over the convert bench's window."""
    time, (rf, intermediate) = measure.read_waveform(path, 2)
    return convert.gain_db(time, rf, intermediate)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        high = gain_db(os.path.join(folder, "lodrop_300.txt"))
        low = gain_db(os.path.join(folder, "lodrop_150.txt"))
    except measure.MeasureError as error:
        measure.main_fail(error)
    print(f"gain_300_db = {high:.4f}")
    print(f"gain_150_db = {low:.4f}")
    print(f"drop_db = {high - low:.4f}")


if __name__ == "__main__":
    main()
