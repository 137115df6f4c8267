"""Quadnoise bench figure: the quad switches' noise at the drains, added in power."""

import math
import os
import re

from okemira import measure

# device totals of the quad, schematic or extracted names alike
SWITCH = re.compile(r"^onoise_n\.xquad\.[^.]+\.nsg13_lv_nmos$")
LEAST_SWITCHES = 4


def switch_noise(path):
    contributions = measure.read_ascii_raw(path)
    switches = {name: value for name, value in contributions.items() if SWITCH.match(name)}
    if len(switches) < LEAST_SWITCHES:
        raise measure.MeasureError(f"{path} names {len(switches)} quad devices, fewer than the {LEAST_SWITCHES} switches")
    if any(value < 0 or not math.isfinite(value) for value in switches.values()):
        raise measure.MeasureError(f"{path} holds a negative or unfinished noise density")
    return math.sqrt(sum(value ** 2 for value in switches.values())), len(switches)


def load_noise(path):
    """Noise of both quad loads at the drains, which shows that the kit's rppd is noisy in .noise."""
    plus, minus = measure.quad_load_noise(measure.read_ascii_raw(path))
    return math.sqrt(plus + minus)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"quadnoise: reading the noise contributions in {folder}")
    try:
        total, count = switch_noise(os.path.join(folder, "quadnoise.raw"))
        loads = load_noise(os.path.join(folder, "quadnoise.raw"))
    except measure.MeasureError as error:
        measure.main_fail(error)
    print(f"quad_devices = {count}")
    print(f"switch_noise_nv = {total * 1e9:.4f}")
    print(f"load_noise_nv = {loads * 1e9:.4f}")


if __name__ == "__main__":
    main()
