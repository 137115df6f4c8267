"""Synthetic ngspice ASCII raw files of one noise point."""


def write_noise_raw(path, contributions, frequency=1e6):
    """Write a noise plot with the given contributions in V/rtHz, as ngspice's ASCII write does."""
    names = ["frequency", "inoise_spectrum"] + list(contributions) + ["onoise_spectrum"]
    values = [frequency, 1e-9] + list(contributions.values()) + [sum(v ** 2 for v in contributions.values()) ** 0.5]
    lines = ["Title: synthetic noise", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[0]:.9e}")
    lines += [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
