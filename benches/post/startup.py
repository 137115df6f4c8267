"""Startup bench figures: bias reference and loop currents after a supply ramp and after release from zero current."""

import os

import numpy as np

from okemira import measure

SETTLED_FRACTION = 0.9


def operating_level(path, designed, name):
    """The operating-point value, which the deck writes as a constant column."""
    level = designed[0]
    if not level > 0 or np.any(np.abs(designed - level) > 1e-9 * level):
        raise measure.MeasureError(f"{path}: the operating-point {name} current is not one positive value")
    return level


def read_run(path):
    """Time, reference current, start-up leg current and the designed reference current of one run."""
    time, (reference, leg, designed) = measure.read_waveform(path, 3)
    return time, reference, leg, operating_level(path, designed, "reference")


def read_loops(path):
    """Final gm loop and threshold currents of one run over their operating-point values."""
    _, (gm_loop, gm_designed, threshold, threshold_designed) = measure.read_waveform(path, 4)
    gm_level = operating_level(path, gm_designed, "gm loop")
    threshold_level = operating_level(path, threshold_designed, "threshold")
    return gm_loop[-1] / gm_level, threshold[-1] / threshold_level, gm_level, threshold_level


def settle_time(time, reference, level):
    """First time the reference reaches 90 % of its operating point, or the run length if it never does."""
    target = SETTLED_FRACTION * level
    above = np.nonzero(reference >= target)[0]
    if len(above) == 0:
        print(f"startup: the held run stays below {SETTLED_FRACTION:.0%} of the operating point; "
              f"its time is given as the run length")
        return time[-1]
    index = above[0]
    if index == 0:
        return time[0]

    # interpolate between the samples either side of the crossing
    before, after = reference[index - 1], reference[index]
    return time[index - 1] + (time[index] - time[index - 1]) * (target - before) / (after - before)


def worse_ratio(ramp_ratio, held_ratio):
    """The ratio further from 1."""
    return ramp_ratio if abs(ramp_ratio - 1) >= abs(held_ratio - 1) else held_ratio


def figures(folder):
    ramp_time, ramp_reference, ramp_leg, ramp_level = read_run(os.path.join(folder, "startup_ramp.txt"))
    held_time, held_reference, held_leg, held_level = read_run(os.path.join(folder, "startup_held.txt"))
    if abs(ramp_level - held_level) > 1e-6 * held_level:
        raise measure.MeasureError("the two runs name different operating points")

    if not (ramp_reference[-1] > 0 and held_reference[-1] > 0):
        raise measure.MeasureError("the reference current ends at zero or below")
    ramp_ratio = ramp_reference[-1] / ramp_level
    held_ratio = held_reference[-1] / held_level

    # gm loop and threshold currents at the end of each run
    ramp_gm, ramp_threshold, gm_level, threshold_level = read_loops(os.path.join(folder, "startup_ramp_loops.txt"))
    held_gm, held_threshold, held_gm_level, held_threshold_level = read_loops(
        os.path.join(folder, "startup_held_loops.txt"))
    if (abs(gm_level - held_gm_level) > 1e-6 * held_gm_level
            or abs(threshold_level - held_threshold_level) > 1e-6 * held_threshold_level):
        raise measure.MeasureError("the two runs name different loop operating points")

    # leg current at the end of each run, the larger of the two
    leg_fraction = max(abs(ramp_leg[-1]) / ramp_reference[-1], abs(held_leg[-1]) / held_reference[-1])

    return {
        "current_ratio": worse_ratio(ramp_ratio, held_ratio),
        "ramp_ratio": ramp_ratio,
        "held_ratio": held_ratio,
        "held_start": held_reference[0] / held_level,
        "held_time_us": (settle_time(held_time, held_reference, held_level) - held_time[0]) * 1e6,
        "leg_fraction": leg_fraction,
        "reference_ua": held_level * 1e6,
        "gm_loop_ratio": worse_ratio(ramp_gm, held_gm),
        "threshold_ratio": worse_ratio(ramp_threshold, held_threshold),
        "gm_loop_ua": gm_level * 1e6,
        "threshold_ua": threshold_level * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"startup: reading the ramp and held runs and their loop currents in {folder}")
    try:
        result = figures(folder)
    except measure.MeasureError as error:
        measure.main_fail(error)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
