"""Tests that the skewed rejection bench stays a copy of the rejection bench apart from its two settings."""

import math
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
REJECT = os.path.join(ROOT, "benches", "iq_reject.sp")
SKEW = os.path.join(ROOT, "benches", "iq_skew.sp")

# lines only the skewed bench has, outside its control block
SETTINGS = [".param winding=1", ".param qlag=90", ".csparam winding={winding}",
            ".save v(xdut.gip) v(xdut.gin) v(xdut.gqp) v(xdut.gqn)"]
LO_Q = ("bloqp", "bloqn")


def split(text):
    """The deck's lines outside and inside its control block, title, comments and blank lines dropped."""
    netlist, control = [], []
    inside = False
    for line in text.splitlines()[1:]:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.lower() == ".control":
            inside = True
        elif line.lower() == ".endc":
            inside = False
        else:
            (control if inside else netlist).append(line)
    return netlist, control


def lo_q(netlist):
    """The Q LO source lines by name."""
    return {line.split()[0].lower(): line for line in netlist if line.split()[0].lower() in LO_Q}


def source_value(line, time, qlag):
    """A behavioural source's voltage with a unit LO envelope."""
    expression = line.split("v =", 1)[1]
    expression = expression.replace("v(loamp)", "1").replace("{qlag}", repr(qlag))
    return eval(expression, {"pi": math.pi, "sin": math.sin, "cos": math.cos, "time": time})


def differences(skew_text, reject_text):
    """Every way the skewed bench differs from the rejection bench beyond its settings."""
    found = []
    skew_netlist, skew_control = split(skew_text)
    reject_netlist, reject_control = split(reject_text)

    # netlist, line by line
    for line in SETTINGS:
        if line not in skew_netlist:
            found.append(f"the skewed bench lacks '{line}'")
    kept = [line for line in skew_netlist if line not in SETTINGS and line.split()[0].lower() not in LO_Q]
    expected = [line for line in reject_netlist if line.split()[0].lower() not in LO_Q]
    if kept != expected:
        extra = [line for line in kept if line not in expected]
        missing = [line for line in expected if line not in kept]
        found.append(f"netlists differ: only in the skewed bench {extra}, only in the rejection bench {missing}")

    # Q LO at 90 degrees, sample by sample over one LO period
    skew_lo, reject_lo = lo_q(skew_netlist), lo_q(reject_netlist)
    if sorted(skew_lo) != sorted(LO_Q) or sorted(reject_lo) != sorted(LO_Q):
        return found + ["a Q LO source is missing"]
    for name in LO_Q:
        for step in range(16):
            time = step / 16 / 2.448e9
            skewed = source_value(skew_lo[name], time, 90)
            plain = source_value(reject_lo[name], time, 90)
            if abs(skewed - plain) > 1e-9:
                found.append(f"{name} reads {skewed:.6f} at qlag = 90, the rejection bench {plain:.6f}")
                break

    # control block, every line of the rejection bench in order
    position = 0
    for line in reject_control:
        try:
            position = skew_control.index(line, position) + 1
        except ValueError:
            found.append(f"the control block lacks '{line}' in its place")
    return found


def read(path):
    with open(path) as handle:
        return handle.read()


def test_copy_matches_rejection_bench():
    print("comparing benches/iq_skew.sp with benches/iq_reject.sp")
    assert differences(read(SKEW), read(REJECT)) == []


def test_lag_moves_q_only():
    print("checking that qlag = 91 delays Q's LO by 1 degree against qlag = 90")
    skew = lo_q(split(read(SKEW))[0])
    period = 1 / 2.448e9
    for step in range(16):
        time = step / 16 * period
        later = source_value(skew["bloqp"], time + period / 360, 91)
        assert later == pytest.approx(source_value(skew["bloqp"], time, 90), abs=1e-9)
    assert source_value(skew["bloqp"], period / 4, 90) == pytest.approx(0, abs=1e-9)
    assert source_value(skew["bloqn"], period / 2, 90) == pytest.approx(-1, abs=1e-9)


@pytest.mark.parametrize("old, new", [
    # RF amplitude halved
    ("20n 7.0711m 0.3u 7.0711m", "20n 3.5355m 0.3u 3.5355m"),
    # Q LO lagging the other way
    ("time - pi * {qlag} / 180)\nbloqn", "time + pi * {qlag} / 180)\nbloqn"),
    # Q LO n side with its sign swapped
    ("bloqn loqsn 0 v = -v(loamp)", "bloqn loqsn 0 v = v(loamp)"),
    # a default setting changed
    (".param qlag=90", ".param qlag=91"),
    # the transient step doubled
    (".tran 10p 0.3u 0 10p", ".tran 20p 0.3u 0 20p"),
    # the waveform file renamed
    ("wrdata iq_reject.txt rf ifi ifq", "wrdata iq_skew.txt rf ifi ifq"),
    # an IF load changed
    ("rloadq ifqp ifqn 10k", "rloadq ifqp ifqn 5k"),
])
def test_changed_copy_is_seen(old, new):
    print(f"changing '{old}' in the skewed bench")
    text = read(SKEW)
    assert old in text
    assert differences(text.replace(old, new, 1), read(REJECT)) != []


def test_changed_rejection_bench_is_seen():
    print("changing the window of the rejection bench and not the skewed bench")
    text = read(REJECT)
    assert ".tran 10p 0.3u 0 10p" in text
    assert differences(read(SKEW), text.replace(".tran 10p 0.3u 0 10p", ".tran 10p 0.4u 0 10p")) != []


def test_missing_lo_source_is_seen():
    text = re.sub(r"^bloqn .*$", "", read(SKEW), flags=re.MULTILINE)
    assert differences(text, read(REJECT)) != []


def test_empty_deck_is_seen():
    assert differences("", read(REJECT)) != []
    assert differences(read(SKEW), "") != []
