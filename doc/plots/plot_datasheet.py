"""Datasheet plots."""

import csv
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model.spice import ModelError, parse_figures

CORNERS = ["tt", "slow", "fast"]
CROSSINGS = ["ss_low_hot", "ff_low_hot", "ff_high_cold", "ss_passives_bcs", "ff_passives_wcs"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
STEP = re.compile(r"^step at (\S+) dBm: gain (\S+) dB$")
NOISE_TERMS = [
    ("noise_gm", "transconductor"),
    ("noise_winding", "winding loss"),
    ("noise_bias", "bias at RF"),
    ("noise_switch_rf", "switches at RF"),
    ("noise_switch_overlap", "switches in overlap"),
    ("noise_switch_on", "switches on, via tap"),
    ("noise_ifamp", "R_L and IF amplifier"),
    ("noise_flicker", "switch flicker"),
]


class PlotError(Exception):
    pass


def read_csv(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def column(rows, name, path):
    try:
        return [float(row[name]) for row in rows]
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path}: column {name} is missing or garbled: {error}") from error


def read_figures(path, names):
    """The named 'name = value' lines of a bench log, each one there and finite."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        try:
            return parse_figures(handle.read(), names)
        except ModelError as error:
            raise PlotError(f"{path}: {error}") from error


def read_steps(path):
    """Pin power and gain of each step that the p1db post script printed."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    powers, gains = [], []
    with open(path) as handle:
        for line in handle:
            match = STEP.match(line.strip())
            if match:
                powers.append(float(match.group(1)))
                gains.append(float(match.group(2)))
    if len(powers) < 2:
        raise PlotError(f"{path} holds {len(powers)} compression steps")
    return powers, gains


def bench_file(run, bench, corner, name):
    return os.path.join(run, "spec", bench, corner, name)


def gain_against_lo(sweep, output):
    """Model gain against LO amplitude, transistor points beside it."""
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    for corner in CORNERS:
        model_path = os.path.join(sweep, f"model_vs_lo_{corner}.csv")
        model = read_csv(model_path)
        axes.plot(column(model, "lo_mv", model_path), column(model, "model_gain_db", model_path),
                  color=COLOURS[corner], label=f"model, {corner}")
        transistor_path = os.path.join(sweep, f"transistors_vs_lo_{corner}.csv")
        transistors = read_csv(transistor_path)
        axes.plot(column(transistors, "lo_mv", transistor_path), column(transistors, "gain_db", transistor_path),
                  "o", color=COLOURS[corner], label=f"transistors, {corner}")
    axes.axhline(8, color="grey", linestyle="--", linewidth=0.8)
    axes.axvspan(150, 300, color="grey", alpha=0.1)
    axes.set_xlabel("LO amplitude, differential peak (mV)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, output)


def compression(run, sweep, output):
    """Gain at each RF step of the p1db bench, and the model's curve."""
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    for corner in CORNERS:
        powers, gains = read_steps(bench_file(run, "p1db", corner, "post.log"))
        axes.plot(powers, gains, "o-", color=COLOURS[corner], label=f"transistors, {corner}")
        model_path = os.path.join(sweep, f"model_vs_rf_{corner}.csv")
        model = read_csv(model_path)
        axes.plot(column(model, "rf_dbm", model_path), column(model, "model_gain_db", model_path),
                  ":", color=COLOURS[corner], label=f"model, {corner}")
    axes.axvline(-18, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("RF input power (dBm, 100 ohm differential)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, output)


def noise_terms(run, output):
    """Noise factor terms of the model's estimate at each corner."""
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        figures = read_figures(bench_file(run, "model", corner, "command.log"),
                               [name for name, _ in NOISE_TERMS] + ["nf_dsb_db"])
        values = [figures[name] for name, _ in NOISE_TERMS]
        positions = [k + (index - 1) * width for k in range(len(NOISE_TERMS))]
        axes.bar(positions, values, width, color=COLOURS[corner],
                 label=f"{corner}, NF {figures['nf_dsb_db']:.1f} dB")
    axes.set_xticks(range(len(NOISE_TERMS)))
    axes.set_xticklabels([label for _, label in NOISE_TERMS], rotation=35, ha="right", fontsize=7)
    axes.set_ylabel("noise factor term")
    axes.set_title("DSB noise at 1 MHz IF, model estimate", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    save(figure, output)


def gain_over_corners(run, crossings, output):
    """Conversion gain at the corners and at the crossings."""
    names, values = [], []
    for folder, where in ((run, CORNERS), (crossings, CROSSINGS)):
        path = os.path.join(folder, "spec", "values.csv")
        rows = read_csv(path)
        for place in where:
            found = [float(row["value"]) for row in rows if row.get("row") == "gain" and row.get("where") == place]
            if not found:
                raise PlotError(f"{path} has no gain at {place}")
            names.append(place)
            values.append(min(found))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    colours = ["tab:blue"] * len(CORNERS) + ["tab:purple"] * len(CROSSINGS)
    axes.bar(range(len(names)), values, color=colours)
    for index, value in enumerate(values):
        axes.text(index, value + 0.2, f"{value:.2f}", ha="center", fontsize=7)
    axes.axhline(8, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels(names, rotation=30, ha="right", fontsize=7)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(0, max(values) + 2)
    axes.set_title("LO 200 mV, RF -30 dBm, extracted core", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"plot_datasheet: wrote {output}")


def main():
    usage = ("usage: plot_datasheet.py lo SWEEP OUT | compression RUN SWEEP OUT | noise RUN OUT"
             " | corners RUN CROSSINGS OUT")
    if len(sys.argv) < 2:
        sys.exit(usage)
    kind, arguments = sys.argv[1], sys.argv[2:]
    plots = {"lo": (gain_against_lo, 2), "compression": (compression, 3), "noise": (noise_terms, 2),
             "corners": (gain_over_corners, 3)}
    if kind not in plots or len(arguments) != plots[kind][1]:
        sys.exit(usage)
    print(f"plot_datasheet: {kind} from {', '.join(arguments[:-1])}")
    try:
        plots[kind][0](*arguments)
    except PlotError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
