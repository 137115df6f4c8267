"""Tests of the quadnoise post script on synthetic noise files."""

import pytest

from benches.post import quadnoise
from okemira import measure
from tests.cases.noise_raw import write_noise_raw

SCHEMATIC = {
    "onoise_n.xquad.xma1.nsg13_lv_nmos": 1e-9,
    "onoise_n.xquad.xma1.nsg13_lv_nmos_flicker": 0.9e-9,
    "onoise_n.xquad.xma2.nsg13_lv_nmos": 2e-9,
    "onoise_n.xquad.xmb1.nsg13_lv_nmos": 2e-9,
    "onoise_n.xquad.xmb2.nsg13_lv_nmos": 4e-9,
    "onoise_n.xbias.xntailp.nsg13_lv_nmos": 16e-9,
    "onoise_n.xifamp.xrlp.nr1": 3e-9,
    "onoise_n.xifamp.xrln.nr1": 4e-9,
}


def test_adds_the_four_switches_in_power(tmp_path):
    print("reading four switches of 1, 2, 2 and 4 nV/rtHz")
    write_noise_raw(tmp_path / "quadnoise.raw", SCHEMATIC)
    total, count = quadnoise.switch_noise(tmp_path / "quadnoise.raw")
    assert count == 4
    assert total == pytest.approx(5e-9, rel=1e-6)


def test_catches_a_doubled_switch(tmp_path):
    doubled = dict(SCHEMATIC)
    doubled["onoise_n.xquad.xmb2.nsg13_lv_nmos"] = 8e-9
    write_noise_raw(tmp_path / "quadnoise.raw", doubled)
    total, _ = quadnoise.switch_noise(tmp_path / "quadnoise.raw")
    assert total == pytest.approx((1 + 4 + 4 + 64) ** 0.5 * 1e-9, rel=1e-6)


def test_reads_extracted_names(tmp_path):
    print("reading eight extracted fingers of 1 nV/rtHz")
    fingers = {f"onoise_n.xquad.x{index}.nsg13_lv_nmos": 1e-9 for index in range(8)}
    write_noise_raw(tmp_path / "quadnoise.raw", fingers)
    total, count = quadnoise.switch_noise(tmp_path / "quadnoise.raw")
    assert count == 8
    assert total == pytest.approx(8 ** 0.5 * 1e-9, rel=1e-6)


def test_too_few_switches_fail(tmp_path):
    write_noise_raw(tmp_path / "quadnoise.raw", {"onoise_n.xquad.xma1.nsg13_lv_nmos": 1e-9})
    with pytest.raises(measure.MeasureError):
        quadnoise.switch_noise(tmp_path / "quadnoise.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        quadnoise.switch_noise(tmp_path / "absent.raw")


def test_garbled_file_fails(tmp_path):
    write_noise_raw(tmp_path / "quadnoise.raw", SCHEMATIC)
    text = (tmp_path / "quadnoise.raw").read_text().replace("4.000000000e-09", "four")
    (tmp_path / "quadnoise.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        quadnoise.switch_noise(tmp_path / "quadnoise.raw")


def test_truncated_file_fails(tmp_path):
    write_noise_raw(tmp_path / "quadnoise.raw", SCHEMATIC)
    lines = (tmp_path / "quadnoise.raw").read_text().splitlines()
    (tmp_path / "quadnoise.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(measure.MeasureError):
        quadnoise.switch_noise(tmp_path / "quadnoise.raw")


def test_load_noise_adds_both_loads(tmp_path):
    print("reading loads of 3 and 4 nV/rtHz")
    write_noise_raw(tmp_path / "quadnoise.raw", SCHEMATIC)
    assert quadnoise.load_noise(tmp_path / "quadnoise.raw") == pytest.approx(5e-9, rel=1e-6)


def test_load_noise_adds_drawn_pieces(tmp_path):
    print("reading each load as two pieces of 2 nV/rtHz")
    pieces = {name: value for name, value in SCHEMATIC.items() if ".xrl" not in name}
    for side in ("xrlp", "xrln"):
        for number in (1, 2):
            pieces[f"onoise_n.xifamp.{side}_{number}.nr1"] = 2e-9
    write_noise_raw(tmp_path / "quadnoise.raw", pieces)
    assert quadnoise.load_noise(tmp_path / "quadnoise.raw") == pytest.approx(4e-9, rel=1e-6)


def test_one_silent_load_fails(tmp_path):
    silent = dict(SCHEMATIC)
    silent["onoise_n.xifamp.xrln.nr1"] = 0.0
    write_noise_raw(tmp_path / "quadnoise.raw", silent)
    with pytest.raises(measure.MeasureError):
        quadnoise.load_noise(tmp_path / "quadnoise.raw")


def test_missing_load_fails(tmp_path):
    missing = {name: value for name, value in SCHEMATIC.items() if "xrln" not in name}
    write_noise_raw(tmp_path / "quadnoise.raw", missing)
    with pytest.raises(measure.MeasureError):
        quadnoise.load_noise(tmp_path / "quadnoise.raw")
