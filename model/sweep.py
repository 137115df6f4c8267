"""Okemira model gain sweep."""

import argparse
import csv
import os
import subprocess
import sys

from benches.post import convert as convert_post
from model import blocks, gain, linearity, run
from model.spice import Corner, ModelError
from okemira import measure

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(PROJECT, "build", "model_sweep")
MODEL_LO_V = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4]
TRANSISTOR_LO_V = [0.05, 0.1, 0.15, 0.2, 0.3]
RF_DBM = list(range(-40, -7, 2))
CELLS = ["okemira_gm", "okemira_xfmr", "okemira_quad", "okemira_lobuf", "okemira_ifamp", "okemira_cmfb",
         "okemira_bias"]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"sweep: wrote {os.path.relpath(path, PROJECT)}", flush=True)


def bench():
    """Model gain against LO amplitude and RF power at the corner that signoff hands over."""
    corner = Corner()
    with open(corner.netlist) as handle:
        transformer = gain.read_transformer(handle.read())
    mims = blocks.mims(corner, transformer)
    gate_over_pin = blocks.gate_over_pin(corner)
    gate_peaks = {lo_v: blocks.gate_amplitude(corner, lo_v) for lo_v in MODEL_LO_V}

    # Extend the frozen phases just past the largest gate swing, which is all
    # that the averaging needs, because each extra phase costs an operating
    # point that may need the slow re-solve from a DC sweep.
    offsets = list(blocks.GATE_OFFSETS_V)
    if max(gate_peaks.values()) > offsets[-1]:
        offsets.append(1.02 * max(gate_peaks.values()))
    table = blocks.network(corner, offsets)

    # sweep the LO amplitude
    rows = []
    chains = {}
    for lo_v in MODEL_LO_V:
        gate_peak = gate_peaks[lo_v]
        chains[lo_v] = run.chain(table, transformer, mims, gate_over_pin, gate_peak)
        factors = chains[lo_v]
        rows.append([lo_v * 1e3, gain.db(factors["conversion_gain"]), gate_peak, factors["overlap_factor"],
                     factors["steering_factor"], factors["transfer"], factors["switch_load_ohm"],
                     factors["r_load_ohm"]])
    os.makedirs(OUTPUT, exist_ok=True)
    write_csv(os.path.join(OUTPUT, f"model_vs_lo_{corner.name}.csv"),
              ["lo_mv", "model_gain_db", "gate_amplitude_v", "overlap_factor", "steering_factor", "transfer",
               "switch_load_ohm", "r_load_ohm"], rows)

    # sweep the RF power at 200 mV LO through the large-signal stages
    main = chains[0.2]
    params = run.parameters(main, table)
    stages, _ = linearity.measure(corner, params)
    rows = [[power, gain.db(linearity.cascade_gain(stages, linearity.amplitude(power)))] for power in RF_DBM]
    write_csv(os.path.join(OUTPUT, f"model_vs_rf_{corner.name}.csv"), ["rf_dbm", "model_gain_db"], rows)
    print("sweep_done = 1")


def convert_deck(lo_v):
    """The convert bench with another LO amplitude."""
    with open(os.path.join(PROJECT, "benches", "convert.sp")) as handle:
        deck = handle.read()
    for sign in ("", "-"):
        old = f"sin(0 {sign}100m 2.448G)"
        if old not in deck:
            raise ModelError(f"benches/convert.sp has no LO source '{old}'")
        deck = deck.replace(old, f"sin(0 {sign}{lo_v / 2} 2.448G)")
    return deck


def drive(corners, jobs):
    """Run the model sweep and the transistors' convert at five LO amplitudes at each corner."""
    os.makedirs(OUTPUT, exist_ok=True)
    config = ['include = "signoff/okemira.toml"', "",
              "[[bench]]", 'name = "model_sweep"', 'command = "python3 -m model.sweep --bench"',
              "cell = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]"]
    names = ["model_sweep"]
    for lo_v in TRANSISTOR_LO_V:
        name = f"convert_lo{round(lo_v * 1e3)}"
        with open(os.path.join(OUTPUT, f"{name}.sp"), "w") as handle:
            handle.write(convert_deck(lo_v))
        config += ["", "[[bench]]", f'name = "{name}"', f'deck = "build/model_sweep/{name}.sp"',
                   'post = "python3 -m benches.post.convert"']
        names.append(name)
    path = os.path.join(OUTPUT, "sweep.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(config) + "\n")

    status = 0
    for corner in corners:
        out = os.path.join("build", "model_sweep", f"run_{corner}")
        print(f"sweep: {' '.join(names)} at {corner}", flush=True)
        result = subprocess.run(["signoff", "sim", "build/model_sweep/sweep.toml", *names, "--corner", corner,
                                 "-j", str(jobs), "--out", out], cwd=PROJECT)
        status = status or result.returncode

        # read the transistors' gain from each convert run
        # The supply only scales the power figure, which the table leaves out.
        rows = []
        for lo_v in TRANSISTOR_LO_V:
            name = f"convert_lo{round(lo_v * 1e3)}"
            waveform = os.path.join(PROJECT, out, "spec", name, corner, "convert.txt")
            try:
                figures = convert_post.figures(waveform, 1.2)
                rows.append([lo_v * 1e3, figures["gain_db"], figures["xfmr_ratio"]])
            except measure.MeasureError as error:
                print(f"sweep: {name} at {corner}: {error}", file=sys.stderr)
                status = 1
        write_csv(os.path.join(OUTPUT, f"transistors_vs_lo_{corner}.csv"), ["lo_mv", "gain_db", "xfmr_ratio"], rows)
    return status


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="store_true")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    try:
        if arguments.bench:
            bench()
        else:
            sys.exit(drive(arguments.corners.split(","), arguments.jobs))
    except ModelError as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
