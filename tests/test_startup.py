"""Tests of the startup bench figures on synthetic runs."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from tests.cases import startup_waveforms

ROOT = os.path.join(os.path.dirname(__file__), "..")


GM_LOOP_A = 60e-6
THRESHOLD_A = 30e-6


def loop_run(path, gm_ratio=1.0, threshold_ratio=1.0, gm_level=GM_LOOP_A, threshold_level=THRESHOLD_A,
             stop=startup_waveforms.STOP_S, step=20e-9):
    """Loop currents rising from zero in 2 us to their ratios times the operating-point levels."""
    time = np.arange(0, stop + step / 2, step)
    rise = np.clip(time / 2e-6, 0, 1)
    startup_waveforms.write_wrdata(path, time, [gm_ratio * gm_level * rise, np.full_like(time, gm_level),
                                                threshold_ratio * threshold_level * rise,
                                                np.full_like(time, threshold_level)])


@pytest.fixture(autouse=True)
def settled_loops(tmp_path):
    """Every case starts with both loops settled at their operating points."""
    loop_run(tmp_path / "startup_held_loops.txt")
    loop_run(tmp_path / "startup_ramp_loops.txt")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.post.startup"], env=environment, capture_output=True, text=True, cwd=ROOT)


def figures(folder):
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_known_answer(tmp_path):
    startup_waveforms.held_run(tmp_path / "startup_held.txt", ratio=1.004, delay_s=0.5e-6, tau_s=0.2e-6,
                               start=2e-3, leg_fraction=3e-3)
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt", ratio=0.997, leg_fraction=1e-3)
    result = figures(tmp_path)
    assert result["ramp_ratio"] == pytest.approx(0.997, abs=1e-6)
    assert result["held_ratio"] == pytest.approx(1.004, abs=1e-6)
    assert result["current_ratio"] == pytest.approx(1.004, abs=1e-6)
    assert result["held_start"] == pytest.approx(2e-3, rel=1e-3)

    # 90 % of 1.004 from 0.002 is reached at delay + tau ln((1.004 - 0.002) / (1.004 - 0.9))
    expected = 0.5 + 0.2 * math.log((1.004 - 0.002) / (1.004 - 0.9))
    assert result["held_time_us"] == pytest.approx(expected, rel=5e-3)
    assert result["leg_fraction"] == pytest.approx(3e-3, rel=1e-6)
    assert result["reference_ua"] == pytest.approx(20.0, rel=1e-6)


def test_held_time_catches_factor_of_two(tmp_path):
    startup_waveforms.held_run(tmp_path / "startup_held.txt", tau_s=0.4e-6)
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    expected = 0.5 + 0.4 * math.log((1 - 1e-3) / 0.1)
    assert figures(tmp_path)["held_time_us"] == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("ramp, held, worse", [(0.97, 1.01, 0.97), (1.01, 0.97, 0.97),
                                               (1.03, 0.99, 1.03), (0.99, 1.03, 1.03)])
def test_current_ratio_picks_the_worse_run(tmp_path, ramp, held, worse):
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt", ratio=ramp)
    startup_waveforms.held_run(tmp_path / "startup_held.txt", ratio=held)
    assert figures(tmp_path)["current_ratio"] == pytest.approx(worse, abs=1e-6)


@pytest.mark.parametrize("ramp_leg, held_leg", [(0.02, 1e-4), (1e-4, 0.02)])
def test_leg_fraction_picks_the_larger_run(tmp_path, ramp_leg, held_leg):
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt", leg_fraction=ramp_leg)
    startup_waveforms.held_run(tmp_path / "startup_held.txt", leg_fraction=held_leg)
    assert figures(tmp_path)["leg_fraction"] == pytest.approx(0.02, rel=1e-6)


def test_held_run_that_never_starts_reads_the_run_length(tmp_path):
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    startup_waveforms.held_run(tmp_path / "startup_held.txt", ratio=5e-3, start=1e-4)
    result = figures(tmp_path)
    assert result["held_time_us"] == pytest.approx(30.0, abs=0.03)
    assert result["held_ratio"] == pytest.approx(5e-3, rel=1e-3)


def test_missing_run_fails(tmp_path):
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_run_fails(tmp_path):
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    (tmp_path / "startup_held.txt").write_text("0.0 1e-6 0.0 oops\n")
    assert run_post(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path):
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    time = np.arange(0, 30e-6, 20e-9)
    startup_waveforms.write_wrdata(tmp_path / "startup_held.txt", time, [time, time])
    assert run_post(tmp_path).returncode != 0


def test_negative_reference_fails(tmp_path):
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt", ratio=-1.0)
    startup_waveforms.held_run(tmp_path / "startup_held.txt")
    assert run_post(tmp_path).returncode != 0


def test_operating_points_that_differ_fail(tmp_path):
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt", level=20e-6)
    startup_waveforms.held_run(tmp_path / "startup_held.txt", level=10e-6)
    assert run_post(tmp_path).returncode != 0


def test_loop_ratios_known_answer(tmp_path):
    print("reading loop currents that end 3 % and 1.5 % off")
    startup_waveforms.held_run(tmp_path / "startup_held.txt")
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    loop_run(tmp_path / "startup_held_loops.txt", gm_ratio=0.97, threshold_ratio=1.015)
    result = figures(tmp_path)
    assert result["gm_loop_ratio"] == pytest.approx(0.97, abs=1e-6)
    assert result["threshold_ratio"] == pytest.approx(1.015, abs=1e-6)
    assert result["gm_loop_ua"] == pytest.approx(60.0, rel=1e-6)
    assert result["threshold_ua"] == pytest.approx(30.0, rel=1e-6)


def test_stuck_gm_loop_reads_near_zero(tmp_path):
    print("reading a gm loop that stays in its zero-current state")
    startup_waveforms.held_run(tmp_path / "startup_held.txt")
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    loop_run(tmp_path / "startup_held_loops.txt", gm_ratio=1e-5)
    assert figures(tmp_path)["gm_loop_ratio"] == pytest.approx(1e-5, rel=1e-3)


@pytest.mark.parametrize("ramp, held, worse", [(0.96, 1.01, 0.96), (1.01, 0.96, 0.96),
                                               (1.04, 0.99, 1.04), (0.99, 1.04, 1.04)])
def test_loop_ratios_pick_the_worse_run(tmp_path, ramp, held, worse):
    print(f"ramp {ramp}, held {held}")
    startup_waveforms.held_run(tmp_path / "startup_held.txt")
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    loop_run(tmp_path / "startup_ramp_loops.txt", gm_ratio=ramp, threshold_ratio=ramp)
    loop_run(tmp_path / "startup_held_loops.txt", gm_ratio=held, threshold_ratio=held)
    result = figures(tmp_path)
    assert result["gm_loop_ratio"] == pytest.approx(worse, abs=1e-6)
    assert result["threshold_ratio"] == pytest.approx(worse, abs=1e-6)


@pytest.mark.parametrize("run", ["startup_held_loops.txt", "startup_ramp_loops.txt"])
def test_missing_loop_run_fails(tmp_path, run):
    print(f"leaving out {run}")
    startup_waveforms.held_run(tmp_path / "startup_held.txt")
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    (tmp_path / run).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_loop_run_fails(tmp_path):
    startup_waveforms.held_run(tmp_path / "startup_held.txt")
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    (tmp_path / "startup_ramp_loops.txt").write_text("0.0 6e-5 0.0 nan 0.0 3e-5 0.0\n")
    assert run_post(tmp_path).returncode != 0


def test_loop_run_with_reference_columns_fails(tmp_path):
    startup_waveforms.held_run(tmp_path / "startup_held.txt")
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    startup_waveforms.held_run(tmp_path / "startup_held_loops.txt")
    assert run_post(tmp_path).returncode != 0


def test_loop_operating_points_that_differ_fail(tmp_path):
    startup_waveforms.held_run(tmp_path / "startup_held.txt")
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    loop_run(tmp_path / "startup_held_loops.txt", gm_level=30e-6)
    assert run_post(tmp_path).returncode != 0


def test_zero_loop_operating_point_fails(tmp_path):
    startup_waveforms.held_run(tmp_path / "startup_held.txt")
    startup_waveforms.ramp_run(tmp_path / "startup_ramp.txt")
    loop_run(tmp_path / "startup_held_loops.txt", threshold_level=0.0)
    loop_run(tmp_path / "startup_ramp_loops.txt", threshold_level=0.0)
    assert run_post(tmp_path).returncode != 0
