"""Tests of the quadrature bench post scripts on synthetic waveforms."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from benches.post import iq_reject
from okemira import measure
from tests.cases import iq_waveforms

ROOT = os.path.join(os.path.dirname(__file__), "..")

# gains of the five steps: 200 mV, the two RF steps, 300 and 150 mV
IN_GAINS = [12.0, 11.4, 10.6, 12.6, 11.5]
QUADRATURE_GAINS = [12.05, 11.5, 10.85, 12.55, 11.55]


def run_post(name, folder, vdd="1.2"):
    print(f"running {name} on {folder}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", f"benches.post.{name}"], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert match, f"{name} missing from {output!r}"
    return float(match.group(1))


# rejection formula, by hand
def test_one_percent_gain_error_reads_46_db():
    assert iq_reject.rejection_db(0.99, 0.0) == pytest.approx(46.0, abs=0.05)
    assert iq_reject.rejection_db(0.99, 0.0) == pytest.approx(10 * math.log10(1.99 ** 2 / 0.01 ** 2), abs=1e-9)
    assert iq_reject.rejection_db(1.01, 0.0) == pytest.approx(10 * math.log10(2.01 ** 2 / 0.01 ** 2), abs=1e-9)


def test_one_degree_alone_reads_41_2_db():
    assert iq_reject.rejection_db(1.0, 1.0) == pytest.approx(41.2, abs=0.05)
    assert iq_reject.rejection_db(1.0, -1.0) == pytest.approx(41.2, abs=0.05)


def test_image_selected_reads_negative():
    assert iq_reject.rejection_db(0.99, 180.0) == pytest.approx(-46.0, abs=0.05)
    assert iq_reject.rejection_db(1.0, 179.0) == pytest.approx(-41.2, abs=0.05)


def test_exact_balance_is_no_figure():
    with pytest.raises(iq_reject.measure.MeasureError):
        iq_reject.rejection_db(1.0, 0.0)
    with pytest.raises(iq_reject.measure.MeasureError):
        iq_reject.rejection_db(1.0, 180.0)


def test_phase_error_keeps_its_sign():
    in_phase = 0.03 * complex(math.cos(0.4), math.sin(0.4))
    assert iq_reject.phase_error_deg(in_phase, in_phase * 1j, 90.0) == pytest.approx(0.0, abs=1e-9)
    assert abs(iq_reject.phase_error_deg(in_phase, in_phase * -1j, 90.0)) == pytest.approx(180.0, abs=1e-9)
    leading = in_phase * complex(math.cos(math.radians(92)), math.sin(math.radians(92)))
    assert iq_reject.phase_error_deg(in_phase, leading, 90.0) == pytest.approx(2.0, abs=1e-9)
    assert iq_reject.phase_error_deg(in_phase, in_phase * -1j, -90.0) == pytest.approx(0.0, abs=1e-9)


# rejection bench on waveforms
@pytest.mark.parametrize("ratio, error, expected", [(0.99, 0.0, 45.98), (1.0, 1.0, 41.18), (1.0, -1.0, 41.18)])
def test_reject_reads_known_errors(tmp_path, ratio, error, expected):
    iq_waveforms.rejection_pair(tmp_path / "iq_reject.txt", ratio, error)
    result = run_post("iq_reject", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "irr_db") == pytest.approx(expected, abs=0.05)
    assert figure(result.stdout, "phase_error_deg") == pytest.approx(error, abs=0.01)
    assert figure(result.stdout, "gain_ratio_db") == pytest.approx(20 * math.log10(ratio), abs=0.002)
    assert figure(result.stdout, "rf_dbm") == pytest.approx(-30.0, abs=0.01)
    assert figure(result.stdout, "if_i_mv") == pytest.approx(14.142 * 10 ** (12 / 20), rel=1e-3)


def test_reject_reads_through_a_third_harmonic(tmp_path):
    iq_waveforms.rejection_pair(tmp_path / "iq_reject.txt", 0.99, 0.0, third=0.003)
    result = run_post("iq_reject", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "irr_db") == pytest.approx(45.98, abs=0.05)


def test_reject_image_selected_through_a_third_harmonic_reads_negative(tmp_path):
    iq_waveforms.rejection_pair(tmp_path / "iq_reject.txt", 0.99, 180.0, third=0.003)
    result = run_post("iq_reject", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "irr_db") == pytest.approx(-45.98, abs=0.05)


def test_reject_image_sideband_from_multipliers_is_positive(tmp_path):
    iq_waveforms.ideal_multipliers(tmp_path / "iq_reject.txt", iq_waveforms.IMAGE_HZ)
    result = run_post("iq_reject", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "irr_db") == pytest.approx(46.06, abs=0.1)
    assert figure(result.stdout, "phase_error_deg") == pytest.approx(0.0, abs=0.05)


def test_reject_wanted_sideband_from_multipliers_is_negative(tmp_path):
    # A bench driven at the image that finds Q leading I has its sidebands swapped.
    iq_waveforms.ideal_multipliers(tmp_path / "iq_reject.txt", iq_waveforms.RF_HZ)
    result = run_post("iq_reject", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "irr_db") == pytest.approx(-46.06, abs=0.1)
    assert abs(figure(result.stdout, "phase_error_deg")) == pytest.approx(180.0, abs=0.05)


def test_image_tone_from_multipliers_reads_positive_against_a_lag(tmp_path):
    iq_waveforms.ideal_multipliers(tmp_path / "image.txt", iq_waveforms.IMAGE_HZ)
    image = iq_reject.tone_figures(tmp_path / "image.txt", iq_reject.IMAGE_HZ, -90.0)
    assert image["irr_db"] == pytest.approx(46.06, abs=0.1)
    iq_waveforms.ideal_multipliers(tmp_path / "wanted.txt", iq_waveforms.RF_HZ)
    wanted = iq_reject.tone_figures(tmp_path / "wanted.txt", iq_reject.WANTED_HZ, -90.0)
    assert wanted["irr_db"] == pytest.approx(-46.06, abs=0.1)


def test_reject_balanced_outputs_fail(tmp_path):
    iq_waveforms.rejection_pair(tmp_path / "iq_reject.txt", 1.0, 0.0)
    result = run_post("iq_reject", tmp_path)
    assert result.returncode != 0
    assert "irr_db" not in result.stdout


# stepped bench
# The RF reads up to 0.02 dB low where the window's samples fall between those
# of the waveform, because a linear interpolation of 41 samples a period
# flattens the peaks, and the compression point moves by twice that.
def test_convert_reads_every_step(tmp_path):
    iq_waveforms.stepped(tmp_path / "iq_convert.txt", IN_GAINS, QUADRATURE_GAINS, supply_ma=17.5)
    result = run_post("iq_convert", tmp_path)
    assert result.returncode == 0, result.stderr
    output = result.stdout
    assert figure(output, "gain_i_db") == pytest.approx(12.0, abs=0.03)
    assert figure(output, "gain_q_db") == pytest.approx(12.05, abs=0.03)
    assert figure(output, "gain_300_i_db") == pytest.approx(12.6, abs=0.03)
    assert figure(output, "gain_150_q_db") == pytest.approx(11.55, abs=0.03)
    assert figure(output, "drop_i_db") == pytest.approx(1.1, abs=0.03)
    assert figure(output, "drop_q_db") == pytest.approx(1.0, abs=0.03)
    assert figure(output, "power_mw") == pytest.approx(21.0, abs=0.01)

    # I falls by 0.6 and 1.4 dB at -13 and -10 dBm, Q by 0.55 and 1.2 dB
    assert figure(output, "ip1db_i_dbm") == pytest.approx(-11.5, abs=0.05)
    assert figure(output, "ip1db_q_dbm") == pytest.approx(-13 + 3 * 0.45 / 0.65, abs=0.05)
    for name in ("lo200", "rf13", "rf10", "lo300", "lo150"):
        assert f"step {name}," in output


def test_convert_worst_of_in_one_order(tmp_path):
    iq_waveforms.stepped(tmp_path / "iq_convert.txt", IN_GAINS, QUADRATURE_GAINS)
    output = run_post("iq_convert", tmp_path).stdout
    assert figure(output, "gain_db") == pytest.approx(12.0, abs=0.03)
    assert figure(output, "drop_db") == pytest.approx(1.1, abs=0.03)
    assert figure(output, "ip1db_dbm") == pytest.approx(-11.5, abs=0.05)


def test_convert_worst_of_in_the_other_order(tmp_path):
    iq_waveforms.stepped(tmp_path / "iq_convert.txt", QUADRATURE_GAINS, IN_GAINS)
    output = run_post("iq_convert", tmp_path).stdout
    assert figure(output, "gain_i_db") == pytest.approx(12.05, abs=0.03)
    assert figure(output, "gain_db") == pytest.approx(12.0, abs=0.03)
    assert figure(output, "drop_db") == pytest.approx(1.1, abs=0.03)
    assert figure(output, "ip1db_q_dbm") == pytest.approx(-11.5, abs=0.05)
    assert figure(output, "ip1db_dbm") == pytest.approx(-11.5, abs=0.05)


def test_convert_without_compression_prints_a_lower_bound(tmp_path):
    gains = [12.0, 11.8, 11.5, 12.6, 11.5]
    iq_waveforms.stepped(tmp_path / "iq_convert.txt", gains, gains)
    output = run_post("iq_convert", tmp_path).stdout
    assert figure(output, "ip1db_dbm") == pytest.approx(-10.0, abs=0.05)
    assert "output I: no 1 dB compression" in output
    assert "output Q: no 1 dB compression" in output


def test_convert_catches_halved_output(tmp_path):
    halved = [gain - 20 * math.log10(2) for gain in QUADRATURE_GAINS]
    iq_waveforms.stepped(tmp_path / "iq_convert.txt", IN_GAINS, halved)
    output = run_post("iq_convert", tmp_path).stdout
    assert figure(output, "gain_db") == pytest.approx(12.05 - 6.02, abs=0.03)


def test_convert_power_follows_vdd(tmp_path):
    iq_waveforms.stepped(tmp_path / "iq_convert.txt", IN_GAINS, QUADRATURE_GAINS, supply_ma=10.0)
    output = run_post("iq_convert", tmp_path, vdd="1.08").stdout
    assert figure(output, "power_mw") == pytest.approx(10.8, abs=0.03)


# separate runs
def test_plain_reads_the_same_figures(tmp_path):
    iq_waveforms.plain_runs(tmp_path, IN_GAINS, QUADRATURE_GAINS)
    result = run_post("iq_plain", tmp_path)
    assert result.returncode == 0, result.stderr
    output = result.stdout
    assert figure(output, "gain_db") == pytest.approx(12.0, abs=0.03)
    assert figure(output, "gain_q_db") == pytest.approx(12.05, abs=0.03)
    assert figure(output, "drop_db") == pytest.approx(1.1, abs=0.03)
    assert figure(output, "ip1db_dbm") == pytest.approx(-11.5, abs=0.05)
    assert figure(output, "power_mw") == pytest.approx(21.0, abs=0.01)


def test_plain_without_one_run_fails(tmp_path):
    iq_waveforms.plain_runs(tmp_path, IN_GAINS, QUADRATURE_GAINS)
    (tmp_path / "iq_plain_rf10.txt").unlink()
    result = run_post("iq_plain", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


# missing or garbled input
@pytest.mark.parametrize("name", ["iq_convert", "iq_reject"])
def test_missing_waveform_fails(tmp_path, name):
    result = run_post(name, tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("name, columns", [("iq_convert", 8), ("iq_reject", 6)])
def test_garbled_waveform_fails(tmp_path, name, columns):
    rows = [" ".join(["1e-9"] * columns), " ".join(["2e-9"] * (columns - 1) + ["nan"]), "3e-9 oops"]
    (tmp_path / f"{name}.txt").write_text("\n".join(rows) + "\n")
    result = run_post(name, tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr or "bad time axis" in result.stderr


def test_short_run_fails(tmp_path):
    iq_waveforms.stepped(tmp_path / "iq_convert.txt", IN_GAINS, QUADRATURE_GAINS)
    lines = (tmp_path / "iq_convert.txt").read_text().splitlines()
    (tmp_path / "iq_convert.txt").write_text("\n".join(lines[:100000]) + "\n")
    result = run_post("iq_convert", tmp_path)
    assert result.returncode != 0
    assert "not the window" in result.stderr


# direct image response
def test_image_agrees_with_one_run_for_a_gain_error(tmp_path):
    iq_waveforms.image_runs(tmp_path, ratio=0.99)
    result = run_post("iq_image", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "irr_direct_db") == pytest.approx(45.98, abs=0.1)
    assert figure(result.stdout, "wanted_difference_db") == pytest.approx(0.0, abs=0.05)
    assert figure(result.stdout, "image_difference_db") == pytest.approx(0.0, abs=0.05)


def test_image_splits_lo_and_if_phase_errors(tmp_path):
    # 1 degree in the LO path and 0.05 degree in the IF path read 1.05 degrees
    # in one run and 0.95 degree at the image, 20 log10(0.95 / 1.05) apart
    iq_waveforms.image_runs(tmp_path, lo_error_deg=1.0, if_lead_deg=0.05)
    result = run_post("iq_image", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "irr_wanted_db") == pytest.approx(40.76, abs=0.05)
    assert figure(result.stdout, "irr_direct_db") == pytest.approx(41.63, abs=0.05)
    assert figure(result.stdout, "wanted_difference_db") == pytest.approx(20 * math.log10(0.95 / 1.05), abs=0.05)

    # the image run alone sees the image's own 0.95 degrees
    assert figure(result.stdout, "irr_image_db") == pytest.approx(41.63, abs=0.05)
    assert figure(result.stdout, "image_difference_db") == pytest.approx(0.0, abs=0.05)


def test_image_without_its_second_run_fails(tmp_path):
    iq_waveforms.image_runs(tmp_path, ratio=0.99)
    (tmp_path / "iq_image_image.txt").unlink()
    result = run_post("iq_image", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


# fitted tone over a short window
def test_fitted_tone_reads_through_an_lo_residue():
    time = np.arange(0, 0.3e-6, 10e-12)
    value = 0.03 * np.cos(2 * math.pi * 2e6 * time + 0.7) + 0.01 + 0.2e-3 * np.sin(2 * math.pi * 2.448e9 * time)
    assert measure.fitted_tone(time, value, 2e6, start=0.1e-6, length=0.1e-6) == pytest.approx(0.03, rel=1e-3)
