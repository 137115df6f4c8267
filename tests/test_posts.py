"""Tests of the bench post scripts on synthetic waveforms."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from benches.post import p1db
from benches.post import psrr as psrr_post
from tests.cases import waveforms

ROOT = os.path.join(os.path.dirname(__file__), "..")


def run_post(script, folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", f"benches.post.{script}"], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert match, f"{name} missing from {output!r}"
    return float(match.group(1))


def step_starts():
    # the first step begins at zero, the others where their windows' hold begins
    return [0.0] + [start - p1db.HOLD_S for start in p1db.windows()[1:]]


def test_convert_reads_gain_power_and_ratio(tmp_path):
    waveforms.conversion(tmp_path / "convert.txt", gain_db=11.9, supply_ma=6.5, ratio=0.75)
    result = run_post("convert", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "gain_db") == pytest.approx(11.9, abs=0.01)
    assert figure(result.stdout, "power_mw") == pytest.approx(7.8, abs=0.01)
    assert figure(result.stdout, "xfmr_ratio") == pytest.approx(0.75, abs=0.005)
    assert figure(result.stdout, "rf_dbm") == pytest.approx(-30.0, abs=0.01)


def test_convert_reads_beside_a_harmonic_and_the_image(tmp_path):
    waveforms.conversion(tmp_path / "convert.txt", gain_db=11.9, ratio=0.75, third=0.1, image=0.1)
    result = run_post("convert", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "gain_db") == pytest.approx(11.9, abs=0.01)
    assert figure(result.stdout, "xfmr_ratio") == pytest.approx(0.75, abs=0.002)


def test_convert_catches_halved_gain(tmp_path):
    waveforms.conversion(tmp_path / "convert.txt", gain_db=11.9 - 20 * math.log10(2))
    result = run_post("convert", tmp_path)
    assert figure(result.stdout, "gain_db") == pytest.approx(5.88, abs=0.01)


def test_convert_power_follows_vdd(tmp_path):
    waveforms.conversion(tmp_path / "convert.txt", gain_db=10, supply_ma=5.0)
    result = run_post("convert", tmp_path, vdd="1.08")
    assert figure(result.stdout, "power_mw") == pytest.approx(5.4, abs=0.01)


def test_convert_fails_without_vdd(tmp_path):
    waveforms.conversion(tmp_path / "convert.txt", gain_db=10)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "benches.post.convert"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0


def test_lodrop_in_both_orders(tmp_path):
    waveforms.two_tone(tmp_path / "lodrop_300.txt", gain_db=12.0)
    waveforms.two_tone(tmp_path / "lodrop_150.txt", gain_db=11.2)
    result = run_post("lodrop", tmp_path)
    assert figure(result.stdout, "drop_db") == pytest.approx(0.8, abs=0.01)

    waveforms.two_tone(tmp_path / "lodrop_300.txt", gain_db=11.2)
    waveforms.two_tone(tmp_path / "lodrop_150.txt", gain_db=12.0)
    result = run_post("lodrop", tmp_path)
    assert figure(result.stdout, "drop_db") == pytest.approx(-0.8, abs=0.01)


def test_psrr_reads_forty_db(tmp_path):
    waveforms.ripple_pair(tmp_path, ripple_v=10e-3, leak_v=100e-6)
    result = run_post("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "psrr_db") == pytest.approx(40.0, abs=0.05)


def test_psrr_catches_doubled_leak(tmp_path):
    waveforms.ripple_pair(tmp_path, ripple_v=10e-3, leak_v=200e-6)
    result = run_post("psrr", tmp_path)
    assert figure(result.stdout, "psrr_db") == pytest.approx(33.98, abs=0.05)


def knee_for(point_dbm):
    # the knee that puts 1 dB of loss, relative to the first step, at point_dbm
    first = p1db.LEVELS_DBM[0]
    low, high = point_dbm - 20.0, point_dbm + 20.0
    for _ in range(100):
        knee = (low + high) / 2
        loss = waveforms.soft_compression_db(point_dbm, knee) - waveforms.soft_compression_db(first, knee)
        low, high = (knee, high) if loss > 1.0 else (low, knee)
    return knee


def test_p1db_reads_known_point(tmp_path):
    knee = knee_for(-15.0)
    waveforms.compression(tmp_path / "p1db.txt", p1db.LEVELS_DBM, step_starts(), gain_db=11.9, knee_dbm=knee)
    result = run_post("p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "ip1db_dbm") == pytest.approx(-15.0, abs=0.2)


def test_p1db_catches_doubled_rf(tmp_path):
    knee = knee_for(-15.0)
    waveforms.compression(tmp_path / "p1db.txt", p1db.LEVELS_DBM, step_starts(), gain_db=11.9, knee_dbm=knee,
                          rf_scale=2.0)
    result = run_post("p1db", tmp_path)
    assert result.returncode != 0


def test_p1db_expansion_gives_no_point(tmp_path):
    knee = knee_for(-15.0)
    waveforms.compression(tmp_path / "p1db.txt", p1db.LEVELS_DBM, step_starts(), gain_db=11.9, knee_dbm=knee,
                          expand=True)
    result = run_post("p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "lower bound" in result.stdout
    assert figure(result.stdout, "ip1db_dbm") == pytest.approx(-10.0, abs=0.1)


def test_compression_point_interpolates():
    powers = np.array([-30.0, -20.0, -10.0])
    gains = np.array([12.0, 11.5, 10.5])
    assert p1db.compression_point(powers, gains) == pytest.approx(-15.0)
    assert p1db.compression_point(powers, gains[::-1]) is None


@pytest.mark.parametrize("script", ["convert", "lodrop", "psrr", "p1db"])
def test_missing_waveform_fails(tmp_path, script):
    result = run_post(script, tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("script,name", [("convert", "convert.txt"), ("lodrop", "lodrop_300.txt"),
                                         ("psrr", "psrr_plus.txt"), ("p1db", "p1db.txt")])
def test_garbled_waveform_fails(tmp_path, script, name):
    (tmp_path / name).write_text("0.0 1.0 0.0\n1e-9 x 2\n")
    result = run_post(script, tmp_path)
    assert result.returncode != 0


def test_convert_rejects_a_reversed_winding(tmp_path):
    waveforms.conversion(tmp_path / "convert.txt", gain_db=11.9, ratio=-0.75)
    result = run_post("convert", tmp_path)
    assert result.returncode != 0
    assert "reversed" in result.stderr


def test_convert_ratio_catches_factor_of_two(tmp_path):
    waveforms.conversion(tmp_path / "convert.txt", gain_db=11.9, ratio=0.375)
    result = run_post("convert", tmp_path)
    assert figure(result.stdout, "xfmr_ratio") == pytest.approx(0.375, abs=0.005)


def test_psrr_fails_without_the_second_run(tmp_path):
    waveforms.ripple_pair(tmp_path, ripple_v=10e-3, leak_v=100e-6)
    (tmp_path / "psrr_minus.txt").unlink()
    result = run_post("psrr", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_psrr_garbled_second_run_fails(tmp_path):
    waveforms.ripple_pair(tmp_path, ripple_v=10e-3, leak_v=100e-6)
    (tmp_path / "psrr_minus.txt").write_text("0.0 1.2 0.0 0.0\n1e-9 x 1e-9 0.0\n")
    result = run_post("psrr", tmp_path)
    assert result.returncode != 0


def test_psrr_settling_alone_is_no_tone():
    print("checking that the settling common to both runs cancels")
    import tempfile
    import pathlib
    with tempfile.TemporaryDirectory() as folder:
        waveforms.ripple_pair(pathlib.Path(folder), ripple_v=10e-3, leak_v=1e-6)
        value = psrr_post.psrr_db(os.path.join(folder, "psrr_plus.txt"), os.path.join(folder, "psrr_minus.txt"))
    assert value == pytest.approx(80.0, abs=0.5)

