"""Convert bench plots for the datasheet."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from okemira import measure


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_convert.py CONVERT_TXT LABEL OUTPUT_PNG")
    path, label, output = sys.argv[1:]
    print(f"plot_convert: reading {path}")
    try:
        time, (rf, intermediate, supply, gm_current, secondary_v, secondary_i) = measure.read_waveform(path, 6)
        mask = measure.window(time)
    except measure.MeasureError as error:
        measure.main_fail(error)

    # resample the IF window for its spectrum
    points = 50000
    grid, value = measure.resample(time, intermediate, measure.SETTLE_S, measure.IF_PERIOD_S, points)
    spectrum = np.abs(np.fft.rfft(value)) / points * 2
    frequency = np.fft.rfftfreq(points, grid[1] - grid[0])
    keep = (frequency > 0) & (frequency <= 30e6)

    # draw the waveform and the spectrum
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    left.plot(time[mask] * 1e6, intermediate[mask] * 1e3, linewidth=0.8)
    left.set_xlabel("time (us)")
    left.set_ylabel("v(ifp) - v(ifn) (mV)")
    left.set_title("IF output, RF -30 dBm, LO 200 mV")
    right.stem(frequency[keep] / 1e6, 20 * np.log10(np.maximum(spectrum[keep], 1e-9) / 1e-3), bottom=-120)
    right.set_xlabel("frequency (MHz)")
    right.set_ylabel("amplitude (dBmV)")
    right.set_title("IF spectrum")
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_convert: wrote {output}")


if __name__ == "__main__":
    main()
