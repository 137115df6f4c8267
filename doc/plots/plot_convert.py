"""Convert bench plots for the datasheet."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.post import convert
from okemira import measure


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_convert.py CONVERT_TXT LABEL OUTPUT_PNG")
    path, label, output = sys.argv[1:]
    print(f"plot_convert: reading {path}")
    try:
        time, (rf, intermediate, supply, gm_current, secondary_v, secondary_i) = measure.read_waveform(path, 6)
        mask = measure.window(time, convert.START_S, convert.WINDOW_S)
        # the tone and each odd harmonic, fitted over the window as the bench reads them
        orders = measure.IF_HARMONICS
        amplitudes = measure.harmonic_amplitudes(time, intermediate, convert.IF_HZ, convert.START_S, convert.WINDOW_S, orders)
    except measure.MeasureError as error:
        measure.main_fail(error)

    # draw the waveform and the fitted tones
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    left.plot(time[mask] * 1e6, intermediate[mask] * 1e3, linewidth=0.8)
    left.set_xlabel("time (us)")
    left.set_ylabel("v(ifp) - v(ifn) (mV)")
    left.set_title("IF output, RF -30 dBm, LO 200 mV")
    frequencies = [convert.IF_HZ * order / 1e6 for order in orders]
    right.stem(frequencies, [20 * np.log10(max(value, 1e-9) / 1e-3) for value in amplitudes], bottom=-120)
    right.set_xlabel("frequency (MHz)")
    right.set_ylabel("amplitude (dBmV)")
    right.set_title("IF tone and odd harmonics, fitted")
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_convert: wrote {output}")


if __name__ == "__main__":
    main()
