"""Synthetic quadrature bench waveforms with known figures, written as ngspice wrdata files."""

import math

import numpy as np

from tests.cases.waveforms import amplitude_of_dbm, write_wrdata

RF_HZ = 2.45e9
LO_HZ = 2.448e9
IMAGE_HZ = 2.446e9
IF_HZ = 2e6

# step boundaries of the iq_convert deck, its LO steps at 0.91 and 1.26 us
STEP_EDGES_S = [0.0, 0.35e-6, 0.63e-6, 0.91e-6, 1.26e-6, 1.61e-6]
STEP_LEVELS_DBM = [-30, -13, -10, -30, -30]
# third and fifth harmonics of a compressed output, relative to its tone, at each step
STEP_HARMONICS = [(0.0, 0.0), (0.01, 0.003), (0.03, 0.01), (0.0, 0.0), (0.0, 0.0)]


def rejection_pair(path, ratio, phase_error_deg, rf_dbm=-30.0, gain_db=12.0, third=0.0, stop=0.3e-6, step=10e-12,
                   rf_hz=IMAGE_HZ, lead_deg=-90.0):
    """RF, I and Q as the iq_reject deck writes them: Q lags I by 90 degrees for the image tone, plus the phase error.

    Each output carries a third harmonic of the given share of its tone.
    """
    time = np.arange(0, stop + step / 2, step)
    rf_amplitude = amplitude_of_dbm(rf_dbm)
    in_amplitude = rf_amplitude * 10 ** (gain_db / 20)
    phase = 2 * math.pi * IF_HZ * time + 0.4
    rf = rf_amplitude * np.sin(2 * math.pi * rf_hz * time)
    in_phase = in_amplitude * (np.cos(phase) + third * np.cos(3 * phase)) + 3e-3
    phase = phase + math.radians(lead_deg + phase_error_deg)
    quadrature = ratio * in_amplitude * (np.cos(phase) + third * np.cos(3 * phase)) - 2e-3
    write_wrdata(path, time, [rf, in_phase, quadrature])


def multiplied(rf_hz, ratio=1.0, lo_error_deg=0.0, if_lead_deg=0.0, stop=0.31e-6):
    """RF times the I and Q LO, averaged over one LO period to remove the sum frequency.

    Q's LO lags I's by 90 degrees plus the LO error, the Q product is scaled
    by the ratio and then advanced by the IF phase given at 2 MHz.
    """
    per_period = 40
    step = 1 / LO_HZ / per_period
    time = np.arange(0, stop + step / 2, step)
    rf = 14e-3 * np.cos(2 * math.pi * rf_hz * time + 0.3)
    in_phase = rf * np.cos(2 * math.pi * LO_HZ * time)
    quadrature = ratio * rf * np.cos(2 * math.pi * LO_HZ * time - math.radians(90 + lo_error_deg))

    # low-pass, then advance Q
    kernel = np.ones(per_period) / per_period
    in_phase = 8 * np.convolve(in_phase, kernel, mode="same")
    quadrature = 8 * np.convolve(quadrature, kernel, mode="same")
    lead = math.radians(if_lead_deg) / (2 * math.pi * IF_HZ)
    quadrature = np.interp(time + lead, time, quadrature)
    return time, [rf, in_phase, quadrature]


def ideal_multipliers(path, rf_hz, ratio=1.01):
    """The iq_reject waveforms of ideal multipliers, with Q's gain 1 % high so that the rejection stays finite."""
    write_wrdata(path, *multiplied(rf_hz, ratio=ratio))


def image_runs(folder, ratio=1.0, lo_error_deg=0.0, if_lead_deg=0.0):
    """The iq_image waveforms of ideal multipliers, one run at the wanted tone and one at the image."""
    for name, rf_hz in (("wanted", RF_HZ), ("image", IMAGE_HZ)):
        write_wrdata(folder / f"iq_image_{name}.txt", *multiplied(rf_hz, ratio, lo_error_deg, if_lead_deg))


def stepped(path, in_gains_db, quadrature_gains_db, supply_ma=17.5, step=10e-12):
    """RF, I, Q and supply current as the iq_convert deck writes them, one gain a step for each output."""
    time = np.arange(0, STEP_EDGES_S[-1] + step / 2, step)
    index = np.clip(np.searchsorted(STEP_EDGES_S, time, side="right") - 1, 0, len(STEP_LEVELS_DBM) - 1)
    rf_amplitude = np.array([amplitude_of_dbm(level) for level in STEP_LEVELS_DBM])[index]
    in_amplitude = rf_amplitude * 10 ** (np.asarray(in_gains_db)[index] / 20)
    quadrature_amplitude = rf_amplitude * 10 ** (np.asarray(quadrature_gains_db)[index] / 20)
    third, fifth = np.array(STEP_HARMONICS)[index].T
    rf = rf_amplitude * np.sin(2 * math.pi * RF_HZ * time)
    phase = 2 * math.pi * IF_HZ * time + 0.2
    in_phase = in_amplitude * (np.cos(phase) + third * np.cos(3 * phase) + fifth * np.cos(5 * phase)) + 1e-3
    phase = phase + math.pi / 2
    quadrature = quadrature_amplitude * (np.cos(phase) + third * np.cos(3 * phase) + fifth * np.cos(5 * phase)) - 1e-3
    supply = supply_ma * 1e-3 + 0.5e-3 * np.sin(2 * math.pi * 2 * LO_HZ * time)
    write_wrdata(path, time, [rf, in_phase, quadrature, supply])


def plain_runs(folder, in_gains_db, quadrature_gains_db, supply_ma=17.5, stop=0.7e-6, step=10e-12):
    """RF, I, Q and supply current as the iq_plain deck writes them, one file a setting."""
    time = np.arange(0, stop + step / 2, step)
    names = ["lo200", "rf13", "rf10", "lo300", "lo150"]
    for k, name in enumerate(names):
        rf_amplitude = amplitude_of_dbm(STEP_LEVELS_DBM[k])
        third, fifth = STEP_HARMONICS[k]
        rf = rf_amplitude * np.sin(2 * math.pi * RF_HZ * time)
        outputs = []
        for gain, shift in ((in_gains_db[k], 0.0), (quadrature_gains_db[k], math.pi / 2)):
            phase = 2 * math.pi * IF_HZ * time + 0.2 + shift
            outputs.append(rf_amplitude * 10 ** (gain / 20) * (np.cos(phase) + third * np.cos(3 * phase) + fifth * np.cos(5 * phase)))
        supply = supply_ma * 1e-3 + 0.5e-3 * np.sin(2 * math.pi * 2 * LO_HZ * time)
        write_wrdata(folder / f"iq_plain_{name}.txt", time, [rf, *outputs, supply])
