"""Tests that the quadrature bias benches copy the quadrature top level and its bias block exactly, apart from the break."""

import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOP = os.path.join(ROOT, "ip", "okemira_iq_top.spice")
BIAS = os.path.join(ROOT, "ip", "okemira_iq_bias.spice")
BENCH = os.path.join(ROOT, "benches", "iq_tailloop.sp")
STARTUP = os.path.join(ROOT, "benches", "iq_startup.sp")

# the break: its bias copy, the ports it adds (driven side, driving side), the node added at the break,
# the node it splits off, and the instances on the added node
CELL = "okemira_iq_bias_tailbreak"
PORTS = ["tailgate", "tailgatedrive"]
ADDED = "tailgatedrive"
ORIGINAL = "tailgate"
ON_ADDED = {"xpmeanin", "xnampout"}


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


def differences(bench_text, top_text, bias_text):
    """Every way the bench differs from the quadrature top level and its bias block, beyond its break."""
    found = []
    _, product = parse(top_text + bias_text)
    top_ports, top = product["okemira_iq_top"]
    bias_ports, bias = product["okemira_iq_bias"]
    bench_top, bench_cells = parse(bench_text)
    if CELL not in bench_cells:
        return [f"the bench has no subcircuit {CELL}"]
    copy_ports, copy = bench_cells[CELL]

    # bias copy, instance by instance
    if copy_ports != bias_ports + PORTS:
        found.append(f"{CELL} ports are {copy_ports}")
    carriers = {name for name, nodes in copy.items() if ADDED in nodes}
    if carriers != ON_ADDED:
        found.append(f"{ADDED} is on {sorted(carriers)}, expected {sorted(ON_ADDED)}")
    restored = {name: [ORIGINAL if word == ADDED else word for word in nodes] for name, nodes in copy.items()}
    for name in sorted(set(bias) | set(restored)):
        if bias.get(name) != restored.get(name):
            found.append(f"{CELL}: {name} is {restored.get(name)}, the bias block has {bias.get(name)}")

    # top-level copy, with the bias instance pointed at the break copy
    expected = dict(top)
    expected["xbias"] = top["xbias"][:-1] + PORTS + [CELL]
    for name in sorted(set(expected) | set(bench_top)):
        if expected.get(name) != bench_top.get(name):
            found.append(f"iq_tailloop.sp: {name} is {bench_top.get(name)}, expected {expected.get(name)}")
    if top_ports[1] != "vss":
        found.append("the quadrature top level no longer names its ground vss")
    return found


def read(path):
    with open(path) as handle:
        return handle.read()


def test_copy_matches_product():
    print("comparing benches/iq_tailloop.sp with the quadrature top level and its bias block")
    assert differences(read(BENCH), read(TOP), read(BIAS)) == []


@pytest.mark.parametrize("old, new", [
    # a sink of chain Q resized
    ("xntailqp itailqp tailgate vss vss sg13_lv_nmos w=320u", "xntailqp itailqp tailgate vss vss sg13_lv_nmos w=300u"),
    # the tailgate MIM moved to the driving side of the break
    ("xctailgate tailgate vss", "xctailgate tailgatedrive vss"),
    # a switch-node wire load of chain Q changed
    ("xwspq spq 0 cparasitic c=10f", "xwspq spq 0 cparasitic c=20f"),
    # an LO pin load changed
    ("xwloqn loqn 0 cparasitic c=99.5f", "xwloqn loqn 0 cparasitic c=94f"),
    # chain Q's LO pins swapped at its buffer
    ("xlobufq vdd 0 loqp loqn", "xlobufq vdd 0 loqn loqp"),
    # a mean-tail resistor dropped
    ("xrmeanqn itailqn tailmean vss rppd w=0.5u l=76u", "* xrmeanqn dropped"),
    # an instance added
    ("xrgm gmdegen", "xrextra gmdegen vss vss rppd w=1u l=5u\nxrgm gmdegen"),
])
def test_changed_copy_is_seen(old, new):
    print(f"changing '{old.strip()}' in the quadrature tail loop bench")
    text = read(BENCH)
    assert old in text
    assert differences(text.replace(old, new, 1), read(TOP), read(BIAS)) != []


@pytest.mark.parametrize("path, old, new", [
    (TOP, "xwgqp gqp vss cparasitic c=20f", "xwgqp gqp vss cparasitic c=30f"),
    (BIAS, "xctailgate tailgate vss cap_cmim w=50.6u l=50.6u", "xctailgate tailgate vss cap_cmim w=60u l=60u"),
])
def test_changed_product_is_seen(path, old, new):
    print(f"changing '{old}' in {os.path.basename(path)} and not in the bench")
    texts = {TOP: read(TOP), BIAS: read(BIAS)}
    assert old in texts[path]
    texts[path] = texts[path].replace(old, new, 1)
    assert differences(read(BENCH), texts[TOP], texts[BIAS]) != []


def test_missing_copy_is_seen():
    text = read(BENCH).replace(CELL, "okemira_iq_bias_other")
    assert differences(text, read(TOP), read(BIAS)) != []


def test_startup_loads_the_quadrature_top():
    print("checking that benches/iq_startup.sp loads the quadrature top level and probes its bias")
    text = read(STARTUP)
    assert re.search(r"^\.include ip/okemira_iq_top\.spice$", text, re.MULTILINE)
    bench_top, _ = parse(text)
    top_ports, _ = parse(read(TOP))[1]["okemira_iq_top"]
    assert bench_top["xdut"][-1] == "okemira_iq_top"
    assert len(bench_top["xdut"]) - 1 == len(top_ports)

    # every bias device and node that the bench reads must be in the bias block
    _, bias = parse(read(BIAS))[1]["okemira_iq_bias"]
    devices = set(re.findall(r"@n\.xdut\.xbias\.(\w+)\.", text))
    assert devices and devices <= set(bias), f"{sorted(devices - set(bias))} are not in the bias block"
    bias_nodes = {node for nodes in bias.values() for node in nodes}
    nodes = set(re.findall(r"v\(xdut\.xbias\.(\w+)\)", text))
    assert nodes and nodes <= bias_nodes, f"{sorted(nodes - bias_nodes)} are not nodes of the bias block"
