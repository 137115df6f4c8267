"""Tests that the quadrature bias benches copy the quadrature top level and its bias block exactly, apart from the break."""

import os
import re

import pytest

from tests.test_loop_copies import break_differences, parse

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


def differences(bench_text, top_text, bias_text):
    """Every way the bench differs from the quadrature top level and its bias block, beyond its break."""
    return break_differences(bench_text, "iq_tailloop.sp", top_text, bias_text, "okemira_iq_top", "okemira_iq_bias",
                             (CELL, PORTS, ADDED, ORIGINAL, ON_ADDED))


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
