"""Tests of the model's gain path."""

import math
import os

import numpy as np
import pytest
from scipy import integrate, special

from model import blocks, gain
from model.spice import ModelError, parse_figures, read_columns

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OMEGA = 2 * math.pi * gain.RF_HZ

COUPLED = """
* two coupled windings
.subckt okemira_xfmr p1 p2 pct s1 s2 sctp sctn
lp p1 p2 4n $ primary
ls s1 s2 3n
kps lp ls {k}
{extra}
.ends okemira_xfmr
"""


def coupled(k=0.7, extra=""):
    return gain.read_transformer(COUPLED.format(k=k, extra=extra))


# square-law pair with its tail: beta in A/V^2, tail in A
BETA = 0.1
TAIL = 0.6e-3
OVERDRIVE = math.sqrt(TAIL / BETA)


def pair_conductance(offset):
    """Conductance into the common source of a square-law pair at a differential gate offset."""
    offset = np.abs(offset)
    both_on = 2 * np.sqrt(BETA * TAIL) * np.sqrt(np.clip(1 - offset ** 2 / (4 * OVERDRIVE ** 2), 0, None))
    return np.where(offset < math.sqrt(2) * OVERDRIVE, both_on, math.sqrt(2 * BETA * TAIL))


def pair_average(peak):
    """Closed form of the pair conductance averaged over a sinusoidal gate drive of this peak."""
    modulus = (peak / (2 * OVERDRIVE)) ** 2
    if peak <= math.sqrt(2) * OVERDRIVE:
        return 2 * math.sqrt(BETA * TAIL) * 2 / math.pi * special.ellipe(modulus)
    steered = math.acos(math.sqrt(2) * OVERDRIVE / peak)
    return 2 / math.pi * (steered * math.sqrt(2 * BETA * TAIL)
                          + 2 * math.sqrt(BETA * TAIL) * elliptic_e(math.pi / 2 - steered, modulus))


def elliptic_e(angle, modulus):
    """Incomplete elliptic integral of the second kind, also for a parameter above 1."""
    if modulus <= 1:
        return special.ellipeinc(angle, modulus)

    # take the reciprocal-modulus form, because scipy covers a parameter up to 1 only
    k = math.sqrt(modulus)
    beta = math.asin(k * math.sin(angle))
    return k * special.ellipeinc(beta, 1 / modulus) - (k - 1 / k) * special.ellipkinc(beta, 1 / modulus)


@pytest.mark.parametrize("peak_over_overdrive", [0.8, 1.3, 3.0, 8.0])
def test_averaged_conductance_matches_square_law_pair(peak_over_overdrive):
    peak = peak_over_overdrive * OVERDRIVE
    offsets = np.linspace(0, 1.05 * peak, 4001)
    averaged = gain.averaged_conductance(offsets, pair_conductance(offsets), peak)
    print(f"peak {peak_over_overdrive} Vov: {averaged * 1e3:.5f} mS against {pair_average(peak) * 1e3:.5f} mS")
    assert averaged == pytest.approx(pair_average(peak), rel=2e-4)


def test_averaged_conductance_lies_between_balanced_and_steered():
    balanced = 2 * math.sqrt(BETA * TAIL)
    steered = math.sqrt(2 * BETA * TAIL)
    offsets = np.linspace(0, 0.5, 2001)
    values = [gain.averaged_conductance(offsets, pair_conductance(offsets), peak) for peak in (0.02, 0.1, 0.4)]
    assert balanced > values[0] > values[1] > values[2] > steered
    assert values[2] == pytest.approx(pair_average(0.4), rel=2e-4)


def test_averaged_conductance_takes_complex_tables_and_unsorted_offsets():
    offsets = np.array([0.3, 0.0, 0.1, 0.2])
    values = 1e-3 * (1 + offsets) + 1j * 2e-4
    averaged = gain.averaged_conductance(offsets, values, 0.3)
    assert averaged.real == pytest.approx(1e-3 * (1 + 0.3 * 2 / math.pi), rel=1e-4)
    assert averaged.imag == pytest.approx(2e-4)


def test_averaged_conductance_refuses_a_short_table():
    with pytest.raises(ModelError):
        gain.averaged_conductance([0.0, 0.1, 0.2], [1.0, 2.0, 3.0], 0.3)
    with pytest.raises(ModelError):
        gain.averaged_conductance([0.05, 0.1, 0.4], [1.0, 2.0, 3.0], 0.3)
    with pytest.raises(ModelError):
        gain.averaged_conductance([0.0, 0.1, 0.1, 0.4], [1.0, 2.0, 2.0, 3.0], 0.3)


def test_overlap_factor_tends_to_one_at_large_lo():
    assert gain.overlap_factor(1.0, 0.08) == pytest.approx(math.sqrt(1 - 0.008 ** 2), rel=1e-12)
    assert gain.overlap_factor(100.0, 0.08) == pytest.approx(1.0, abs=1e-8)
    assert 2 / math.pi * gain.overlap_factor(100.0, 0.08) == pytest.approx(2 / math.pi, rel=1e-8)


def test_overlap_factor_matches_the_closed_form():
    for peak, overdrive in ((0.26, 0.08), (0.02, 0.1), (0.0125, 0.1)):
        ratio = overdrive / (10 * peak)
        overlap = 2 / math.pi * math.asin(ratio)
        assert gain.overlap_factor(peak, overdrive) == pytest.approx(math.cos(math.pi / 2 * overlap), rel=1e-12)
        assert gain.overlap_factor(peak, overdrive) == pytest.approx(math.sqrt(1 - ratio ** 2), rel=1e-12)
    assert gain.overlap_factor(0.02, 0.1) == pytest.approx(math.sqrt(0.75), rel=1e-12)


def test_overlap_factor_small_lo_is_the_linear_pair():
    assert gain.overlap_factor(0.005, 0.1) == pytest.approx(math.pi / 2 * 0.05, rel=1e-12)
    assert gain.overlap_factor(0.001, 0.1) == pytest.approx(math.pi / 2 * 0.01, rel=1e-12)

    # join the two branches without a step, and never fall as the LO grows
    below = gain.overlap_factor(0.01 * (1 - 1e-9), 0.1)
    above = gain.overlap_factor(0.01 * (1 + 1e-9), 0.1)
    assert below == pytest.approx(above, abs=1e-6)
    sweep = [gain.overlap_factor(peak, 0.1) for peak in np.linspace(1e-4, 0.1, 2000)]
    assert np.all(np.diff(sweep) >= -1e-12)


def test_overlap_factor_refuses_bad_inputs():
    for peak, overdrive in ((0.0, 0.08), (0.26, 0.0), (-0.1, 0.08), (0.26, float("nan"))):
        with pytest.raises(ModelError):
            gain.overlap_factor(peak, overdrive)


@pytest.mark.parametrize("conductance", [1 / 130, 1 / 40])
def test_transfer_of_coupled_windings_into_a_resistive_load(conductance):
    # the primary carries the whole drive, so the secondary loop sees j w M against 2/G + j w L2
    mutual = 0.7 * math.sqrt(4e-9 * 3e-9)
    expected = OMEGA * mutual / math.hypot(2 / conductance, OMEGA * 3e-9)
    result = gain.transfer(coupled(), {}, 1e-12, conductance, 1.0, conductance)
    print(f"G = {conductance * 1e3:.2f} mS: transfer {result:.6f} against {expected:.6f}")
    assert result == pytest.approx(expected, rel=1e-6)


def test_transfer_with_a_tuned_secondary():
    capacitance = 0.4e-12
    conductance = 1 / 150
    mutual = 0.7 * math.sqrt(4e-9 * 3e-9)
    node = conductance + 2j * OMEGA * capacitance
    current = OMEGA * mutual / abs(2 / node + 1j * OMEGA * 3e-9)
    expected = conductance * current / abs(node)
    network = coupled(extra=f"csec s1 s2 {capacitance}")
    assert gain.transfer(network, {}, 1e-12, conductance, 1.0, conductance) == pytest.approx(expected, rel=1e-6)


def test_transfer_counts_the_mims_and_winding_loss():
    mim = 1j * OMEGA * 0.4e-12
    network = coupled(extra="xcsec s1 s2 cap_cmim w=10u l=10u")
    tuned = coupled(extra="csec s1 s2 0.4p")
    assert gain.transfer(network, {"xcsec": mim}, 1e-12, 1 / 150, 1.0, 1 / 150) == pytest.approx(
        gain.transfer(tuned, {}, 1e-12, 1 / 150, 1.0, 1 / 150), rel=1e-9)
    with pytest.raises(ModelError):
        gain.transfer(network, {}, 1e-12, 1 / 150, 1.0, 1 / 150)
    lossy = coupled(extra="rloss s2 sctp 1e-9")
    assert gain.transfer(coupled(k=0.0), {}, 1e-12, 1 / 150, 1.0, 1 / 150) == 0.0
    assert gain.transfer(lossy, {}, 1e-12, 1 / 150, 1.0, 1 / 150) < gain.transfer(coupled(), {}, 1e-12, 1 / 150, 1.0, 1 / 150)


def test_read_transformer_of_the_project():
    with open(os.path.join(PROJECT, "ip", "okemira_xfmr.spice")) as handle:
        network = gain.read_transformer(handle.read())
    assert network["ports"] == ["p1", "p2", "pct", "s1", "s2", "sctp", "sctn"]
    assert len(network["inductors"]) == 4 and len(network["couplings"]) == 6
    assert network["inductors"]["lp1"][2] == pytest.approx(1.053e-9)
    assert sorted(k for _, _, k in network["couplings"]) == pytest.approx([0.665] * 4 + [0.9] * 2)
    assert network["mims"][0][3] == pytest.approx(82e-6)


@pytest.mark.parametrize("text", [
    "",
    COUPLED.format(k="0.7", extra="").replace(".ends okemira_xfmr", ""),
    COUPLED.format(k="seven", extra=""),
    COUPLED.format(k="0.7", extra="").replace("4n", "4..n"),
    COUPLED.format(k="0.7", extra="vbad p1 0 1"),
    COUPLED.format(k="0.7", extra="kbad lp lmissing 0.5"),
    COUPLED.format(k="1.2", extra=""),
    COUPLED.format(k="0.7", extra="xcbad s1 s2 cap_cmim w=10u"),
])
def test_read_transformer_refuses_garbled_netlists(text):
    with pytest.raises(ModelError):
        gain.read_transformer(text)


def test_spice_numbers():
    assert gain.spice_number("1.053n") == pytest.approx(1.053e-9)
    assert gain.spice_number("30f") == pytest.approx(30e-15)
    assert gain.spice_number("10meg") == pytest.approx(1e7)
    assert gain.spice_number("3.08") == pytest.approx(3.08)
    assert gain.spice_number("2e-3") == pytest.approx(2e-3)
    for text in ("", "n", "1..2", "abc", "1.2.3n"):
        with pytest.raises(ModelError):
            gain.spice_number(text)


def pair_steering(offset):
    """Current split (I1 - I2) / (I1 + I2) of a square-law pair at a differential gate offset."""
    offset = np.clip(offset, -math.sqrt(2) * OVERDRIVE, math.sqrt(2) * OVERDRIVE)
    return offset / (2 * OVERDRIVE ** 2) * np.sqrt(4 * OVERDRIVE ** 2 - offset ** 2)


def test_steering_factor_of_ideal_and_linear_pairs():
    offsets = np.array([0.0, 1e-6, 0.5, 1.0])
    assert gain.steering_factor(offsets, [0.0, 1.0, 1.0, 1.0], 0.3) == pytest.approx(1.0, abs=1e-5)

    # a pair that never steers fully gives (pi/4) A / a for a split of offset / a
    offsets = np.linspace(0, 0.4, 9)
    assert gain.steering_factor(offsets, offsets / 0.5, 0.3) == pytest.approx(0.3 / 0.5 * math.pi / 4, rel=1e-5)


@pytest.mark.parametrize("peak_over_overdrive", [0.5, 1.4, 4.0])
def test_steering_factor_of_a_square_law_pair(peak_over_overdrive):
    peak = peak_over_overdrive * OVERDRIVE
    offsets = np.linspace(0, 1.05 * peak, 4001)
    expected = integrate.quad(lambda phase: pair_steering(peak * math.cos(phase)) * math.cos(phase), 0, math.pi / 2,
                              points=[math.acos(min(1.0, math.sqrt(2) * OVERDRIVE / peak))])[0]
    result = gain.steering_factor(offsets, pair_steering(offsets), peak)
    print(f"peak {peak_over_overdrive} Vov: steering factor {result:.5f} against {expected:.5f}")
    assert result == pytest.approx(expected, rel=2e-4)


def test_steering_factor_refuses_a_split_past_one():
    with pytest.raises(ModelError):
        gain.steering_factor([0.0, 0.1, 0.4], [0.0, 1.2, 1.0], 0.3)
    with pytest.raises(ModelError):
        gain.steering_factor([0.0, 0.1], [0.0, 1.0], 0.3)


def test_conversion_gain_is_the_product_of_its_factors():
    result = gain.conversion_gain(0.95, 12e-3, 0.75, 0.97, 450, 1.7)
    assert result == pytest.approx(0.95 * 12e-3 * 0.75 * 2 / math.pi * 0.97 * 450 * 1.7, rel=1e-6)
    assert gain.db(result) == pytest.approx(20 * math.log10(result))
    with pytest.raises(ModelError):
        gain.db(0.0)


def test_parse_figures_reads_and_refuses():
    text = "model: simulating\ngain = 1.5e-3\nphase = -2\n"
    assert parse_figures(text, ["gain", "phase"]) == {"gain": 1.5e-3, "phase": -2.0}
    for bad, names in ((text, ["missing"]), ("gain = 1.2.3\n", ["gain"]), ("gain = nan\n", ["gain"]),
                       ("gain = inf\n", ["gain"]), ("", ["gain"])):
        with pytest.raises(ModelError):
            parse_figures(bad, names)


def test_read_columns_reads_and_refuses(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, (first, second) = read_columns(str(good), 2)
    assert list(time) == [0, 1e-9] and list(first) == [1, 3] and list(second) == [2, 4]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 4\n")
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n")
    for path, columns in ((tmp_path / "missing.txt", 2), (garbled, 2), (short, 2), (good, 3)):
        with pytest.raises(ModelError):
            read_columns(str(path), columns)


RAW = """Title: continuation
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(xbias.tailgate)\tvoltage
\t2\tv(n.xquad.xma1.nsg13_lv_nmos#GP)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t2.75e-01
\t4.07e-01
\t1.0e-01
\t-2.0e-03
 1\t3.50e-01
\t4.04e-01
\t1.1e-01
\t-2.1e-03
"""


def test_last_point_keeps_the_node_voltages_of_the_last_point(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW)
    assert blocks.last_point(str(path)) == {"v-sweep": 0.35, "xbias.tailgate": 0.404}
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(ModelError):
        blocks.last_point(str(path))
    with pytest.raises(ModelError):
        blocks.last_point(str(tmp_path / "missing.raw"))


def test_sweep_steps_stay_within_ten_millivolts():
    assert blocks.sweep_steps(0.55, 0.7) == 15
    assert blocks.sweep_steps(0.55, 0.9) == 35
    assert blocks.sweep_steps(0.4, 0.401) == 1
    with pytest.raises(ModelError):
        blocks.sweep_steps(0.7, 0.55)


def test_kept_bias_holds_the_idle_tolerances():
    figures = {"gm_p": 10e-3, "gm_0": 10.05e-3, "quad_0": 0.97e-3, "gm_1": 10e-3, "quad_1": 3e-9,
               "gm_2": 10.2e-3, "quad_2": 1e-3}
    assert blocks.kept_bias(figures, 0, 1e-3)
    assert not blocks.kept_bias(figures, 1, 1e-3)
    assert not blocks.kept_bias(figures, 2, 1e-3)
