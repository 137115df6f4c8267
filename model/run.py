"""Okemira model bench."""

import math
import resource
import sys

from model import blocks, gain, linearity, noise
from model.spice import Corner, ModelError

LO_PEAKS_V = (0.15, 0.2, 0.3)
MAIN_LO_V = 0.2


def chain(table, transformer, mims, gate_over_pin, gate_peak_v):
    """Every factor of the gain at one quad gate amplitude."""
    offsets = table["offset_v"]
    secondary = gain.averaged_conductance(offsets, table["ysec"], gate_peak_v)
    primary = gain.averaged_conductance(offsets, table["ypri"], gate_peak_v)
    tap = gain.averaged_conductance(offsets, table["ytap"], gate_peak_v)
    drain = gain.averaged_conductance(offsets, table["ydrain"], gate_peak_v)
    if_gain = gain.averaged_conductance(offsets, table["if_gain"], gate_peak_v)
    if not (secondary.real > 0 and abs(drain) > 0):
        raise ModelError(f"the switch load {secondary:.4g} S or the drain load {drain:.4g} S has no conductance")

    # The gain takes the quad's switching factor from one pair's own current
    # split at each frozen phase. The switches run near moderate inversion and
    # steer over about 0.2 V of gate offset, where the overlap factor of the
    # paper, which counts a pair as steered past a fifth of its overdrive, reads
    # 0.999 at every LO amplitude and misses the gain lost at a small LO.
    steering = gain.steering_factor(offsets, table["steer"], gate_peak_v)
    ratio = gain.transfer(transformer, mims, primary, secondary, tap, secondary.real)
    factors = {
        "gate_over_pin": gate_over_pin,
        "gm_ms": table["gm_s"] * 1e3,
        "transfer": ratio,
        "gate_amplitude_v": gate_peak_v,
        "overdrive_v": table["overdrive_v"],
        "overlap_factor": gain.overlap_factor(gate_peak_v / 2, table["overdrive_v"]),
        "steering_factor": steering,
        "r_load_ohm": 1 / abs(drain),
        "if_gain": if_gain,
        "switch_load_ohm": 2 / secondary.real,
        "primary_cap_ff": primary.imag / (2 * math.pi * gain.RF_HZ) * 1e15,
        "secondary_cap_ff": secondary.imag / (2 * math.pi * gain.RF_HZ) * 1e15,
    }
    factors["conversion_gain"] = gain.conversion_gain(
        gate_over_pin, table["gm_s"], ratio, steering, factors["r_load_ohm"], if_gain)
    return factors


def parameters(main, table):
    """What the noise and linearity parts take from the gain chain and the network run."""
    params = {name: value for name, value in main.items() if name != "gm_ms"}
    params.update({"gm_s": table["gm_s"], "tail_current_a": table["tail_current_a"],
                   "switch_gm_s": table["switch_gm_s"]})
    return params


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        corner = Corner()
        with open(corner.netlist) as handle:
            transformer = gain.read_transformer(handle.read())

        # simulate the blocks
        mims = blocks.mims(corner, transformer)
        gate_over_pin = blocks.gate_over_pin(corner)
        table = blocks.network(corner)
        gate_peaks = {peak: blocks.gate_amplitude(corner, peak) for peak in LO_PEAKS_V}

        # compute the model gain at each LO amplitude
        chains = {peak: chain(table, transformer, mims, gate_over_pin, gate_peaks[peak]) for peak in LO_PEAKS_V}
        main = chains[MAIN_LO_V]

        # compare with the whole mixer
        transistors = blocks.convert(corner)
        model_db = gain.db(main["conversion_gain"])
        figures = {
            "model_gain_db": model_db,
            "transistor_gain_db": transistors["gain_db"],
            "gain_error_db": abs(model_db - transistors["gain_db"]),
            "transistor_xfmr_ratio": transistors["xfmr_ratio"],
        }
        for peak in LO_PEAKS_V:
            figures[f"model_gain_lo{round(peak * 1e3)}_db"] = gain.db(chains[peak]["conversion_gain"])
        figures.update({name: value for name, value in main.items() if name != "conversion_gain"})

        # split both gains at the quad current (both sides of the secondary)
        figures["model_upstream_ms"] = main["gate_over_pin"] * main["gm_ms"] * main["transfer"]
        figures["transistor_upstream_ms"] = transistors["upstream_ms"]
        figures["model_downstream_ohm"] = (2 / math.pi * main["steering_factor"] * main["r_load_ohm"]
                                           * main["if_gain"])
        figures["transistor_downstream_ohm"] = transistors["downstream_ohm"]
        figures["tail_current_ma"] = table["tail_current_a"] * 1e3
        report(figures)

        # hand the parameters to the noise and linearity parts
        params = parameters(main, table)
        report(noise.estimate(corner, params))
        report(linearity.iip3(corner, params))

        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        report({"model_cpu_s": usage.ru_utime + usage.ru_stime})
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
