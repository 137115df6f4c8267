"""Tests that the loop-gain benches copy the top level and the bias block exactly, apart from the break."""

import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOP = os.path.join(ROOT, "ip", "okemira_top.spice")
BIAS = os.path.join(ROOT, "ip", "okemira_bias.spice")

# bench, its bias copy, the break ports (driven side, driving side), the node added at the break,
# the node it splits off, the instances on the added node
BREAKS = {
    "tailloop.sp": ("okemira_bias_tailbreak", ["tailgate", "tailgatedrive"], "tailgatedrive", "tailgate",
                    {"xpmeanin", "xnampout"}),
    "thloop.sp": ("okemira_bias_thbreak", ["thfollowgate", "thdrive"], "thfollowgate", "thdrive", {"xnthfollow"}),
}


def parse(text):
    """Top-level instances and every subcircuit as its ports and instances, comments dropped."""
    top = {}
    cells = {}
    current = None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = (words[2:], {})
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            nodes = ["vss" if word == "0" else word for word in words[1:]]
            (cells[current][1] if current else top)[keyword] = nodes
    return top, cells


def break_differences(bench_text, bench, top_text, bias_text, top_cell, bias_cell, loop_break):
    """Every way a loop bench differs from a top level and its bias block, beyond its break."""
    cell, ports, added, original, on_added = loop_break
    found = []
    _, product = parse(top_text + bias_text)
    top_ports, top = product[top_cell]
    bias_ports, bias = product[bias_cell]
    bench_top, bench_cells = parse(bench_text)
    if cell not in bench_cells:
        return [f"{bench} has no subcircuit {cell}"]
    copy_ports, copy = bench_cells[cell]

    # bias copy, instance by instance
    if copy_ports != bias_ports + ports:
        found.append(f"{cell} ports are {copy_ports}")
    carriers = {name for name, nodes in copy.items() if added in nodes}
    if carriers != on_added:
        found.append(f"{added} is on {sorted(carriers)}, expected {sorted(on_added)}")
    restored = {name: [original if word == added else word for word in nodes] for name, nodes in copy.items()}
    for name in sorted(set(bias) | set(restored)):
        if bias.get(name) != restored.get(name):
            found.append(f"{cell}: {name} is {restored.get(name)}, the bias block has {bias.get(name)}")

    # top-level copy, with the bias instance pointed at the break copy
    expected = dict(top)
    expected["xbias"] = top["xbias"][:-1] + ports + [cell]
    for name in sorted(set(expected) | set(bench_top)):
        if expected.get(name) != bench_top.get(name):
            found.append(f"{bench}: {name} is {bench_top.get(name)}, expected {expected.get(name)}")
    if top_ports[1] != "vss":
        found.append(f"{top_cell} no longer names its ground vss")
    return found


def differences(bench_text, bench):
    """Every way the bench differs from the top level and the bias block, beyond its break."""
    return break_differences(bench_text, bench, open(TOP).read(), open(BIAS).read(), "okemira_top", "okemira_bias",
                             BREAKS[bench])


@pytest.mark.parametrize("bench", sorted(BREAKS))
def test_copy_matches_product(bench):
    print(f"comparing benches/{bench} with the top level and the bias block")
    text = open(os.path.join(ROOT, "benches", bench)).read()
    assert differences(text, bench) == []


@pytest.mark.parametrize("old, new", [
    ("xntailp itailp tailgate vss vss sg13_lv_nmos w=320u", "xntailp itailp tailgate vss vss sg13_lv_nmos w=300u"),
    ("xctailgate tailgate vss", "xctailgate tailgatedrive vss"),
    ("xwtailp itailp 0 cparasitic c=8f", "xwtailp itailp 0 cparasitic c=80f"),
    ("xrgm gmdegen", "xrextra gmdegen vss vss rppd w=1u l=5u\nxrgm gmdegen"),
])
def test_changed_copy_is_seen(old, new):
    print(f"changing '{old.strip()}' in the tail loop bench")
    text = open(os.path.join(ROOT, "benches", "tailloop.sp")).read()
    assert old in text
    assert differences(text.replace(old, new, 1), "tailloop.sp") != []


def test_missing_copy_is_seen():
    text = open(os.path.join(ROOT, "benches", "thloop.sp")).read()
    assert differences(text.replace("okemira_bias_thbreak", "okemira_bias_other"), "thloop.sp") != []
