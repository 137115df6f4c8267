"""Synthetic startup bench runs with known figures, written as ngspice wrdata files."""

import numpy as np

from tests.cases.waveforms import write_wrdata

REFERENCE_A = 20e-6
STOP_S = 30e-6


def held_run(path, ratio=1.0, delay_s=0.5e-6, tau_s=0.2e-6, start=1e-3, leg_fraction=1e-9,
             level=REFERENCE_A, stop=STOP_S, step=20e-9):
    """Reference released from near zero at the delay, rising with one time constant to ratio times the level."""
    time = np.arange(0, stop + step / 2, step)
    rise = np.clip(1 - np.exp(-(time - delay_s) / tau_s), 0, None)
    reference = level * (start + (ratio - start) * rise)
    leg = leg_fraction * reference
    designed = np.full_like(time, level)
    write_wrdata(path, time, [reference, leg, designed])


def ramp_run(path, ratio=1.0, leg_fraction=1e-9, level=REFERENCE_A, stop=STOP_S, step=20e-9):
    """Reference following a 10 us supply ramp to ratio times the level."""
    time = np.arange(0, stop + step / 2, step)
    reference = level * ratio * np.clip((time - 4e-6) / 6e-6, 0, 1)
    leg = leg_fraction * reference
    designed = np.full_like(time, level)
    write_wrdata(path, time, [reference, leg, designed])
