"""Synthetic bench waveforms with known figures, written as ngspice wrdata files."""

import math

import numpy as np

RF_HZ = 2.45e9
LO_HZ = 2.448e9
IF_HZ = 2e6


def write_wrdata(path, time, columns):
    """Write columns the way wrdata does, with the time before every vector."""
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, data, fmt="%.9e")


def amplitude_of_dbm(power_dbm):
    """Differential peak amplitude of a power referred to 100 ohm."""
    return math.sqrt(2 * 100 * 10 ** (power_dbm / 10) * 1e-3)


def soft_compression_db(power_dbm, knee_dbm):
    """Gain loss of a soft knee: 10 log10(1 + 10^((P - knee) / 10))."""
    return 10 * np.log10(1 + 10 ** ((np.asarray(power_dbm) - knee_dbm) / 10))


def conversion(path, gain_db, rf_dbm=-30.0, supply_ma=6.5, ratio=0.75, stop=0.8e-6, step=10e-12,
               third=0.0, image=0.0):
    """Convert bench waveforms: RF tone, IF tone, supply current, transconductor current, switch-node voltage and secondary current.

    The secondary current holds the quad's share in phase with the switch-node
    voltage and a larger quadrature share, as the tuning MIM draws it. third
    adds an IF third harmonic and an offset, and image a tone at 2 LO - RF on
    the switch nodes, both as fractions of their tones.
    """
    time = np.arange(0, stop + step / 2, step)
    rf_amplitude = amplitude_of_dbm(rf_dbm)
    if_amplitude = rf_amplitude * 10 ** (gain_db / 20)
    rf = rf_amplitude * np.sin(2 * math.pi * RF_HZ * time)
    if_phase = 2 * math.pi * IF_HZ * time + 0.7
    intermediate = if_amplitude * (np.sin(if_phase) - third * np.sin(3 * if_phase) + third)
    supply = supply_ma * 1e-3 + 0.2e-3 * np.sin(2 * math.pi * LO_HZ * 2 * time)
    gm_current = 2e-3 * np.sin(2 * math.pi * RF_HZ * time)
    image_phase = 2 * math.pi * (2 * LO_HZ - RF_HZ) * time
    secondary_v = 0.3 * (np.sin(2 * math.pi * RF_HZ * time + 0.4) + image * np.sin(image_phase))
    secondary_i = (ratio * 2e-3 * np.sin(2 * math.pi * RF_HZ * time + 0.4)
                   + 3e-3 * np.cos(2 * math.pi * RF_HZ * time + 0.4) + image * 3e-3 * np.cos(image_phase))
    write_wrdata(path, time, [rf, intermediate, supply, gm_current, secondary_v, secondary_i])


def two_tone(path, gain_db, stop=0.8e-6, step=10e-12):
    """RF and IF tones only, as the lodrop bench writes them."""
    time = np.arange(0, stop + step / 2, step)
    rf_amplitude = amplitude_of_dbm(-30.0)
    rf = rf_amplitude * np.sin(2 * math.pi * RF_HZ * time)
    intermediate = rf_amplitude * 10 ** (gain_db / 20) * np.cos(2 * math.pi * IF_HZ * time)
    write_wrdata(path, time, [rf, intermediate])


def ripple_pair(folder, ripple_v, leak_v, stop=0.3e-6, step=10e-12):
    """Supply ripple at 1 MHz of both signs and the output of each run.

    Both outputs carry the same offset, settling and LO feedthrough, which do
    not depend on the ripple, so only the leak survives their difference.
    """
    time = np.arange(0, stop + step / 2, step)
    common = 2.6e-3 + 40e-6 * np.exp(-time / 150e-9) + 1e-3 * np.sin(2 * math.pi * LO_HZ * time)
    for name, sign in (("psrr_plus.txt", 1.0), ("psrr_minus.txt", -1.0)):
        supply = 1.2 + sign * ripple_v * np.sin(2 * math.pi * 1e6 * time)
        intermediate = common + sign * leak_v * np.sin(2 * math.pi * 1e6 * time + 2.0)
        write_wrdata(folder / name, time, [supply, intermediate])


def compression(path, levels, starts, gain_db, knee_dbm, rf_scale=1.0, expand=False, stop=5e-6, step=20e-12):
    """Stepped RF with a soft-knee gain loss, as the p1db bench writes it."""
    time = np.arange(0, stop + step / 2, step)
    rf_amplitude = np.zeros_like(time)
    if_amplitude = np.zeros_like(time)
    edges = list(starts[1:]) + [stop + 1]
    begin = 0.0
    for level, edge in zip(levels, edges):
        mask = (time >= begin) & (time < edge)
        loss = soft_compression_db(level, knee_dbm)
        gain = gain_db + loss if expand else gain_db - loss
        rf_amplitude[mask] = amplitude_of_dbm(level)
        if_amplitude[mask] = amplitude_of_dbm(level) * 10 ** (gain / 20)
        begin = edge
    rf = rf_scale * rf_amplitude * np.sin(2 * math.pi * RF_HZ * time)
    intermediate = if_amplitude * np.sin(2 * math.pi * IF_HZ * time)
    write_wrdata(path, time, [rf, intermediate])
