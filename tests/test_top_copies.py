"""Tests that the benches which copy the top level by hand still match it."""

import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOP = os.path.join(ROOT, "ip", "okemira_top.spice")

# bench, node renames back to the top level, top instances it leaves out on purpose
COPIES = {
    # the loop break splits cmc in two
    "stability.sp": ({"cmcin": "cmc", "cmcout": "cmc"}, set()),
    # gates are driven by frozen sources, so the LO buffer and gate loads go
    "xfmr_sweep.sp": ({}, {"xlobuf", "xlgp", "xlgn", "xwifp", "xwifn", "xwtailp", "xwtailn"}),
    # the same, and the RF drains keep no wire load because the noise is read at 1 MHz
    "quadnoise.sp": ({}, {"xlobuf", "xwdp", "xwdn", "xwgp", "xwgn", "xlgp", "xlgn", "xwifp", "xwifn"}),
}


def instances(path, renames):
    """Instance name to its nodes and values, with the ground named vss and comments dropped."""
    found = {}
    with open(path) as deck:
        for line in deck:
            line = line.split("$")[0].strip()
            if not line.lower().startswith("x"):
                continue
            words = line.split()
            nodes = [renames.get(word, word) for word in words[1:]]
            nodes = ["vss" if word == "0" else word for word in nodes]
            found[words[0].lower()] = nodes
    return found


@pytest.mark.parametrize("bench", sorted(COPIES))
def test_copy_matches_top(bench):
    print(f"comparing benches/{bench} with the top level")
    renames, omitted = COPIES[bench]
    top = instances(TOP, {})
    copy = instances(os.path.join(ROOT, "benches", bench), renames)
    for name, nodes in top.items():
        if name in omitted:
            assert name not in copy, f"{bench} keeps {name}, which it says it leaves out"
            continue
        assert name in copy, f"{bench} lacks {name} of the top level"
        assert copy[name] == nodes, f"{bench}: {name} is {copy[name]}, the top level has {nodes}"

    # a load that the top level dropped must leave the copy too
    for name in copy:
        if name.startswith(("xw", "xl")):
            assert name in top, f"{bench} keeps the load {name}, which the top level no longer has"


def test_reader_sees_a_changed_value(tmp_path):
    print("checking that a changed wire load is seen")
    changed = tmp_path / "changed.sp"
    text = open(os.path.join(ROOT, "benches", "stability.sp")).read()
    text = re.sub(r"^(xwsp sp 0 cparasitic c=)\S+", r"\g<1>99f", text, flags=re.MULTILINE)
    changed.write_text(text)
    top = instances(TOP, {})
    copy = instances(changed, COPIES["stability.sp"][0])
    assert copy["xwsp"] != top["xwsp"]


def test_missing_top_fails(tmp_path):
    with pytest.raises(OSError):
        instances(tmp_path / "absent.spice", {})
