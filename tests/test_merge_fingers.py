"""Tests of the finger merge on small extracted netlists."""

import os
import subprocess
import sys

import pytest

from layout import merge_fingers

ROOT = os.path.join(os.path.dirname(__file__), "..")

PAIR = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p
+ ps=10.68u w=5u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.13u pre_layout=0
X4 a b cap_cmim l=13.5u w=13.5u
Cw0 a vss 4.5e-15
.ends cell
"""


def device_lines(lines):
    return [line for line in lines if line.startswith("Xm")]


def parameters(line):
    return {word.split("=")[0]: word.split("=")[1] for word in line.split()[6:]}


def test_three_fingers_become_one_device():
    print("merging three fingers of 5 um with alternating drain and source")
    lines, devices, dropped = merge_fingers.merge(PAIR)
    merged = device_lines(lines)
    assert devices == 1 and dropped == 1 and len(merged) == 1
    words = merged[0].split()
    assert words[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    values = parameters(merged[0])
    assert float(values["w"]) == pytest.approx(15e-6, rel=1e-6, abs=0)
    assert values["ng"] == "3"

    # net a gathers 1.7p, 0.95p and 0.95p of diffusion, net b 0.95p, 0.95p and 1.7p
    assert float(values["ad"]) == pytest.approx(3.6e-12, rel=1e-6, abs=0)
    assert float(values["as"]) == pytest.approx(3.6e-12, rel=1e-6, abs=0)
    assert float(values["pd"]) == pytest.approx(21.44e-6, rel=1e-6, abs=0)
    assert float(values["ps"]) == pytest.approx(21.44e-6, rel=1e-6, abs=0)


def test_other_lines_are_kept():
    lines, _, _ = merge_fingers.merge(PAIR)
    assert "X4 a b cap_cmim l=13.5u w=13.5u" in lines
    assert "Cw0 a vss 4.5e-15" in lines
    assert lines[1] == ".subckt cell a b g vss"


def test_devices_on_other_gates_stay_apart():
    text = PAIR.replace("X1 b g a vss", "X1 b h a vss")
    _, devices, _ = merge_fingers.merge(text)
    assert devices == 2


def test_unequal_lengths_stay_apart():
    text = PAIR.replace("w=5u l=0.13u pre_layout=0\nX1", "w=5u l=0.4u pre_layout=0\nX1")
    _, devices, _ = merge_fingers.merge(text)
    assert devices == 2


def test_scale_suffixes():
    assert merge_fingers.value("0.27376m") == pytest.approx(2.7376e-4)
    assert merge_fingers.value("1.7p") == pytest.approx(1.7e-12)
    assert merge_fingers.value("2meg") == pytest.approx(2e6)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.value("1.7q")


def test_garbled_device_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(PAIR.replace("w=5u l=0.13u pre_layout=0\nX1", "w=5u l=0.13u junk\nX1"))


def test_device_without_width_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(PAIR.replace(" w=5u l=0.13u pre_layout=0\nX1", " l=0.13u pre_layout=0\nX1"))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a b\nX4 a b cap_cmim l=13.5u w=13.5u\n.ends cell\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                             str(empty), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


SCHEMATIC = """* cell
.subckt cell a b g vss
xmain b g a vss sg13_lv_nmos w=15u l=0.13u ng=3 $ drain on b
xcap a b cap_cmim w=13.5u l=13.5u $ across the device
.ends cell
"""


def test_devices_take_their_schematic_names():
    print("naming the merged device and the MIM after the schematic")
    lines, _, _ = merge_fingers.merge(PAIR)
    named, used = merge_fingers.name_devices(lines, SCHEMATIC)
    assert used == {"xmain", "xcap"}
    device = next(line for line in named if line.startswith("xmain"))

    # the schematic puts the drain on b, so drain and source swap with their areas
    words = device.split()
    assert words[1:5] == ["b", "g", "a", "vss"]
    values = parameters(device)
    assert float(values["w"]) == pytest.approx(15e-6, rel=1e-6, abs=0)
    assert "xcap a b cap_cmim l=13.5u w=13.5u" in named
    assert "Cw0 a vss 4.5e-15" in named


def test_unequal_areas_follow_their_nets():
    text = PAIR.replace("X0 a g b vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u",
                        "X0 a g b vss sg13_lv_nmos ad=2.7p pd=10.68u as=0.95p ps=5.38u")
    lines, _, _ = merge_fingers.merge(text)
    for schematic, drain_area in ((SCHEMATIC, 3.6e-12), (SCHEMATIC.replace("xmain b g a", "xmain a g b"), 4.6e-12)):
        named, _ = merge_fingers.name_devices(lines, schematic)
        values = parameters(next(line for line in named if line.startswith("xmain")))
        assert float(values["ad"]) == pytest.approx(drain_area, rel=1e-6, abs=0)


def test_parallel_pieces_are_numbered():
    text = PAIR.replace("X4 a b cap_cmim l=13.5u w=13.5u", "X4 a b cap_cmim l=13.5u w=13.5u\nX5 b a cap_cmim l=13.5u w=13.5u")
    lines, _, _ = merge_fingers.merge(text)
    named, used = merge_fingers.name_devices(lines, SCHEMATIC)
    assert {"xcap_1", "xcap_2"} <= used
    assert not any(line.startswith("xcap ") for line in named)


def test_device_on_other_nets_fails():
    lines, _, _ = merge_fingers.merge(PAIR.replace(" g ", " h "))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.name_devices(lines, SCHEMATIC)


def test_schematic_device_left_unmatched_fails():
    lines, _, _ = merge_fingers.merge(PAIR)
    extra = SCHEMATIC.replace(".ends", "xspare a g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ spare\n.ends")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.name_devices(lines, extra)


def test_schematic_of_another_cell_fails():
    lines, _, _ = merge_fingers.merge(PAIR)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.name_devices(lines, SCHEMATIC.replace("cell", "other"))


FLOATING = [
    "X0 a g b vss sg13_lv_nmos w=5u l=0.13u",
    "Cw0 a island 2e-16",
    "Cw1 island vss 3e-15",
    "Cw2 b island 1e-16",
    "Cw3 a b 1e-15",
    "Rfloat0 island 0 1e15",
]


def test_floating_net_folds_into_its_strongest_neighbour():
    print("folding an island coupled 3 fF to vss and 0.2 and 0.1 fF to a and b")
    folded, count = merge_fingers.fold_floating(FLOATING)
    assert count == 1
    assert not any("island" in line or line.startswith("Rfloat") for line in folded)
    assert "Cw0 a vss 2e-16" in folded
    assert "Cw2 b vss 1e-16" in folded
    assert "Cw3 a b 1e-15" in folded
    assert len(folded) == 4


def test_floating_net_picks_the_larger_coupling_in_either_order():
    for strong, weak in (("a", "b"), ("b", "a")):
        lines = ["X0 a g b vss sg13_lv_nmos w=5u l=0.13u", f"Cw0 {strong} island 5e-15",
                 f"Cw1 island {weak} 1e-15", "Rfloat0 island 0 1e15"]
        folded, _ = merge_fingers.fold_floating(lines)
        assert f"Cw1 {strong} {weak} 1e-15" in folded


def test_net_on_a_device_is_not_folded():
    lines = FLOATING + ["X1 island vss cap_cmim l=5u w=5u"]
    folded, count = merge_fingers.fold_floating(lines)
    assert count == 0
    assert folded == lines


def test_garbled_coupling_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.fold_floating(FLOATING[:1] + ["Cw0 a island 2q", "Rfloat0 island 0 1e15"])
