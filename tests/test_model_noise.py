"""Tests of the model's noise estimate, without the simulator."""

import math

import numpy as np
import pytest

from model import gain, noise, spice
from model.spice import ModelError
from tests.cases.noise_raw import write_noise_raw

SOURCE_IF = 2 * 4 * 1.380649e-23 * 290 * 100 * 16


def raw_entries(tmp_path, name, contributions):
    write_noise_raw(tmp_path / name, contributions)
    return noise.read_raw(str(tmp_path / name))


# worked case of the three noise runs
RF = {
    "onoise_rrfp": 1e-9, "onoise_rrfp_thermal": 1e-9, "onoise_rrfn": 1e-9,
    "onoise_n.xgm.xmp.nsg13_lv_nmos": 1e-9, "onoise_n.xgm.xmp.nsg13_lv_nmos_flicker": 0.1e-9,
    "onoise_n.xgm.xmn.nsg13_lv_nmos": 1e-9,
    "onoise_r.xxfmr.rp1": 0.5e-9, "onoise_r.xxfmr.rp2": 0.5e-9, "onoise_r.xxfmr.rs1": 0.5e-9,
    "onoise_r.xxfmr.rs2": 0.5e-9,
    "onoise_n.xbias.xntailp.nsg13_lv_nmos": 0.1e-9, "onoise_n.xbias.xntailn.nsg13_lv_nmos": 0.1e-9,
    "onoise_n.xquad.xma1.nsg13_lv_nmos": 0.5e-9, "onoise_n.xquad.xmb2.nsg13_lv_nmos": 0.5e-9,
    "onoise_n.xquad.xmb1.nsg13_lv_nmos": 0.5e-9, "onoise_n.xquad.xma2.nsg13_lv_nmos": 0.5e-9,
    "onoise_n.xifamp.xrlp.nr1": 5e-9,
}
ON = {
    "onoise_n.xifamp.xrlp.nr1": 2e-9, "onoise_n.xifamp.xrln.nr1": 2e-9,
    "onoise_n.xifamp.xmp.nsg13_lv_nmos": 1e-9, "onoise_n.xifamp.xmn.nsg13_lv_nmos": 1e-9,
    "onoise_n.xcmfb.xma.nsg13_lv_nmos": 1e-9,
    "onoise_n.xquad.xma1.nsg13_lv_nmos": 1e-9, "onoise_n.xquad.xmb2.nsg13_lv_nmos": 1e-9,
    "onoise_n.xquad.xmb1.nsg13_lv_nmos": 1e-9, "onoise_n.xquad.xma2.nsg13_lv_nmos": 1e-9,
    "onoise_n.xbias.xntailp.nsg13_lv_nmos": 50e-9, "onoise_rload": 4e-9,
}
BALANCED = {}
for device in ("xm0", "xm1", "xm2", "xm3"):
    BALANCED[f"onoise_n.xquad.{device}.nsg13_lv_nmos"] = 2e-9
    BALANCED[f"onoise_n.xquad.{device}.nsg13_lv_nmos_flicker"] = 1e-9
    BALANCED[f"onoise_n.xquad.{device}.nsg13_lv_nmos_idid"] = 3 ** 0.5 * 1e-9

# overdrive at half the gate amplitude puts the noise window at exactly 1/3
PARAMS = {"transfer": 0.4, "conversion_gain": 4.0, "overdrive_v": 0.1, "gate_amplitude_v": 0.2,
          "gate_over_pin": 0.9, "if_gain": 2.0, "gm_s": 12e-3, "tail_current_a": 0.6e-3}
ECHOED = {"deck_transfer": 0.8, "pin_over_emf": 1.0}


def worked_terms(tmp_path):
    runs = [raw_entries(tmp_path, name, contributions)
            for name, contributions in (("rf.raw", RF), ("on.raw", ON), ("balanced.raw", BALANCED))]
    return noise.terms_from_runs(*runs, PARAMS, ECHOED, 290 - 273.15)


def test_noise_terms_of_a_worked_case(tmp_path):
    print("adding the noise terms of a worked case at 290 K")
    terms, window = worked_terms(tmp_path)
    assert window == pytest.approx(1 / 3, rel=1e-9)
    assert terms["gm"] == pytest.approx(1.0, rel=1e-6)
    assert terms["winding"] == pytest.approx(2.0, rel=1e-6)
    assert terms["bias"] == pytest.approx(0.01, rel=1e-6)
    assert terms["switch_rf"] == pytest.approx(3 / 8 * 0.5, rel=1e-6)
    assert terms["switch_overlap"] == pytest.approx(12e-18 / 3 / SOURCE_IF, rel=1e-6)
    assert terms["switch_on"] == pytest.approx(4e-18 * 2 / 9 / SOURCE_IF, rel=1e-6)
    assert terms["ifamp"] == pytest.approx(11e-18 / SOURCE_IF, rel=1e-6)
    assert terms["flicker"] == pytest.approx(4e-18 / 9 / SOURCE_IF, rel=1e-6)


def test_source_is_taken_at_290_kelvin(tmp_path):
    print("scaling the simulated source noise from 85 C to 290 K")
    runs = [raw_entries(tmp_path, name, contributions)
            for name, contributions in (("rf.raw", RF), ("on.raw", ON), ("balanced.raw", BALANCED))]
    hot, _ = noise.terms_from_runs(*runs, PARAMS, ECHOED, 85)
    assert hot["gm"] == pytest.approx(358.15 / 290, rel=1e-6)


def test_noise_factor_sum_and_decibels():
    print("summing the budget's terms into 7.8 dB")
    factor, figure = noise.noise_figure_db({"gm": 1.7, "winding": 0.35, "switch": 0.65, "ifamp": 2.0,
                                            "flicker": 0.35})
    assert factor == pytest.approx(6.05)
    assert figure == pytest.approx(7.818, abs=1e-3)
    assert noise.noise_figure_db({"only": 9.0})[1] == pytest.approx(10.0)


@pytest.mark.parametrize("bad", [-0.1, float("nan"), float("inf")])
def test_noise_factor_refuses_a_bad_term(bad):
    with pytest.raises(ModelError):
        noise.noise_figure_db({"gm": 1.0, "bad": bad})


def test_source_power_both_sidebands():
    print("source noise of 100 ohm at 290 K through a gain of 4, both sidebands")
    assert noise.source_power_if(4.0, 1.0) == pytest.approx(5.1250e-17, rel=1e-4)
    assert noise.source_power_if(2.0, 0.5) == pytest.approx(5.1250e-17 / 16, rel=1e-4)
    with pytest.raises(ModelError):
        noise.source_power_if(0.0, 1.0)


def test_overlap_fraction_of_the_paper():
    print("overlap fraction at 75 mV overdrive and 0.52 V gate amplitude")
    expected = 2 / math.pi * math.asin(0.075 / (10 * 0.26))
    assert gain.overlap_time(0.26, 0.075) == pytest.approx(expected, rel=1e-9)
    assert gain.overlap_time(0.26, 0.075) == pytest.approx(0.01836, rel=1e-3)
    with pytest.raises(ModelError):
        gain.overlap_time(0.0, 0.075)


@pytest.mark.parametrize("overdrive, amplitude", [(0.075, 0.52), (0.1, 0.3), (0.05, 0.6)])
def test_noise_window_matches_a_square_law_pair(overdrive, amplitude):
    print(f"square-law pair at {overdrive} V overdrive and {amplitude} V amplitude")
    phase = np.linspace(0, 2 * np.pi, 400001)[:-1]
    x = amplitude * np.sin(phase) / overdrive
    inside = np.abs(x) < np.sqrt(2)
    conductance = np.zeros_like(x)
    conductance[inside] = (2 - x[inside] ** 2) / np.sqrt(4 - x[inside] ** 2)
    window = noise.noise_window(gain.overlap_time(amplitude / 2, overdrive))
    assert window == pytest.approx(conductance.mean(), rel=0.01)


def test_on_state_weights():
    print("on-state shares with no overlap, a third, and all overlap")
    assert noise.on_state_weights(0.0) == pytest.approx((0.5, 0.5))
    assert noise.on_state_weights(1 / 3) == pytest.approx((2 / 9, 3 / 8))
    assert noise.on_state_weights(1.0) == pytest.approx((0.0, 0.0), abs=1e-12)
    with pytest.raises(ModelError):
        noise.on_state_weights(1.5)


def test_totals_leave_out_parts():
    entries = [("frequency", 1e6), ("onoise_n.xquad.xma1.nsg13_lv_nmos", 2.0),
               ("onoise_n.xquad.xma1.nsg13_lv_nmos_flicker", 0.0),
               ("onoise_n.xquad.xma1.nsg13_lv_nmos_flicker", 1.0), ("onoise_rload", 3.0),
               ("onoise_rload_thermal", 3.0), ("onoise_spectrum", 5.0)]
    found = noise.totals(entries)
    assert found == {"onoise_n.xquad.xma1.nsg13_lv_nmos": 2.0, "onoise_rload": 3.0}
    assert noise.flicker_power(entries, found, "xquad") == pytest.approx(1.0)


def test_missing_group_fails(tmp_path):
    thin = dict(BALANCED)
    for device in ("xm2", "xm3"):
        for part in ("", "_flicker", "_idid"):
            del thin[f"onoise_n.xquad.{device}.nsg13_lv_nmos{part}"]
    runs = [raw_entries(tmp_path, name, contributions)
            for name, contributions in (("rf.raw", RF), ("on.raw", ON), ("balanced.raw", thin))]
    with pytest.raises(ModelError):
        noise.terms_from_runs(*runs, PARAMS, ECHOED, 27)


def test_silent_loads_fail(tmp_path):
    silent = dict(ON)
    silent["onoise_n.xifamp.xrln.nr1"] = 0.0
    runs = [raw_entries(tmp_path, name, contributions)
            for name, contributions in (("rf.raw", RF), ("on.raw", silent), ("balanced.raw", BALANCED))]
    with pytest.raises(ModelError):
        noise.terms_from_runs(*runs, PARAMS, ECHOED, 27)


def test_raw_reader_fails_on_bad_files(tmp_path):
    with pytest.raises(ModelError):
        noise.read_raw(str(tmp_path / "absent.raw"))
    write_noise_raw(tmp_path / "good.raw", {"onoise_rload": 1e-9})
    text = (tmp_path / "good.raw").read_text()
    cases = {
        "table.raw": text.replace("Variables:\n", "Vars:\n"),
        "value.raw": text.replace("1.000000000e-09", "1.0e-0x"),
        "short.raw": "\n".join(text.splitlines()[:-2]) + "\n",
        "negative.raw": text.replace("\t1.000000000e-09", "\t-1.000000000e-09"),
        "empty.raw": "",
    }
    for name, body in cases.items():
        (tmp_path / name).write_text(body)
        with pytest.raises(ModelError):
            noise.read_raw(str(tmp_path / name))


class Folder:
    def __init__(self, folder):
        self.folder = str(folder)


def test_failed_operating_point_fails(tmp_path):
    print("a log whose transient operating point never finished")
    (tmp_path / "noise.log").write_text("Transient op started\nNote: transient op finished successfully\n")
    spice.check_op(Folder(tmp_path), "noise")
    (tmp_path / "noise.log").write_text("Transient op started\ntimestep too small\n")
    with pytest.raises(ModelError):
        spice.check_op(Folder(tmp_path), "noise")
    with pytest.raises(ModelError):
        spice.check_op(Folder(tmp_path), "absent")


def test_tap_rejection():
    print("on-state switch noise of 1e-18 split against 1e-15 merged is 30 dB")
    assert noise.tap_rejection_db(1e-18, 1e-15) == pytest.approx(30.0)
    assert noise.tap_rejection_db(1e-15, 1e-18) == pytest.approx(-30.0)
    with pytest.raises(ModelError):
        noise.tap_rejection_db(0.0, 1e-15)


def test_loads_drawn_in_pieces_are_read(tmp_path):
    pieces = {name: value for name, value in ON.items() if ".xrl" not in name}
    for side in ("xrlp", "xrln"):
        for number in (1, 2):
            pieces[f"onoise_n.xifamp.{side}_{number}.nr1"] = 2e-9 / 2 ** 0.5
    (tmp_path / "whole").mkdir()
    (tmp_path / "drawn").mkdir()
    whole = [raw_entries(tmp_path / "whole", name, contributions)
             for name, contributions in (("rf.raw", RF), ("on.raw", ON), ("balanced.raw", BALANCED))]
    drawn = [raw_entries(tmp_path / "drawn", name, contributions)
             for name, contributions in (("rf.raw", RF), ("on.raw", pieces), ("balanced.raw", BALANCED))]
    drawn_terms, _ = noise.terms_from_runs(*drawn, PARAMS, ECHOED, 27)
    whole_terms, _ = noise.terms_from_runs(*whole, PARAMS, ECHOED, 27)
    assert drawn_terms == pytest.approx(whole_terms, rel=1e-9)
