"""Tests of the quad switching post script on synthetic waveforms."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from benches.post import quad_switching
from tests.cases import waveforms

ROOT = os.path.join(os.path.dirname(__file__), "..")


def quad_waveforms(path, factor, switch_ua=60.0, shunt_deg=0.0, load_ohm=450.0, stop=0.535e-6, step=10e-12):
    """IF tone from a quad of the given factor, the injected RF current, which leads the source
    voltage by shunt_deg where capacitance takes part of it, and the drains' common-mode drop."""
    time = np.arange(0, stop + step / 2, step)
    injected = switch_ua * 1e-6 / abs(math.cos(math.radians(shunt_deg)))
    rf_current = injected * np.cos(2 * math.pi * waveforms.RF_HZ * time + 0.3)
    rf_voltage = 15e-3 * np.cos(2 * math.pi * waveforms.RF_HZ * time + 0.3 - math.radians(shunt_deg))
    if_amplitude = factor * switch_ua * 1e-6 * load_ohm
    intermediate = if_amplitude * np.sin(2 * math.pi * waveforms.IF_HZ * time + 1.1)
    intermediate += 2e-3 * np.sin(2 * math.pi * waveforms.LO_HZ * time)  # LO leak at the drains
    drop = quad_switching.TAIL_A * load_ohm + 1e-3 * np.sin(2 * math.pi * 2 * waveforms.LO_HZ * time)
    waveforms.write_wrdata(path, time, [intermediate, rf_current, rf_voltage, drop])


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.post.quad_switching"], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_reads_a_known_factor(tmp_path):
    quad_waveforms(tmp_path / "quad_switching.txt", factor=0.6)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "quad_factor = 0.6000" in result.stdout
    assert "rl_ohm = 450.0000" in result.stdout


def test_capacitive_shunt_leaves_the_factor_and_lowers_the_transresistance(tmp_path):
    quad_waveforms(tmp_path / "quad_switching.txt", factor=0.55, shunt_deg=55.0)
    values = quad_switching.figures(tmp_path / "quad_switching.txt")
    assert values["quad_factor"] == pytest.approx(0.55, rel=1e-3)
    assert values["switch_ua"] == pytest.approx(60.0, rel=1e-3)
    assert values["transres_ohm"] == pytest.approx(0.55 * 450 * math.cos(math.radians(55.0)), rel=1e-3)


def test_factor_does_not_follow_the_load(tmp_path):
    quad_waveforms(tmp_path / "quad_switching.txt", factor=0.55, load_ohm=500.0)
    values = quad_switching.figures(tmp_path / "quad_switching.txt")
    assert values["quad_factor"] == pytest.approx(0.55, rel=1e-3)
    assert values["rl_ohm"] == pytest.approx(500.0, rel=1e-4)


def test_no_rf_power_into_the_switches_fails(tmp_path):
    quad_waveforms(tmp_path / "quad_switching.txt", factor=0.55, shunt_deg=95.0)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no RF power" in result.stderr


def test_short_waveform_fails(tmp_path):
    quad_waveforms(tmp_path / "quad_switching.txt", factor=0.6, stop=0.4e-6)
    result = run(tmp_path)
    assert result.returncode != 0


def test_missing_waveform_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
