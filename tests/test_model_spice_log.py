"""Tests of the model's reading of ngspice's solver warnings."""

from model.spice import FAILURES, unrecovered

RECOVERED = """Warning: singular matrix:  check node xcmfb.net_1

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""
FAILED = """Warning: singular matrix:  check node xcmfb.net_1
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
"""


def failures(log):
    lowered = unrecovered(log.lower())
    return [failure for failure in FAILURES if failure in lowered]


def test_warning_recovered_by_gmin_stepping_passes():
    print("reading a singular-matrix warning that gmin stepping recovered from")
    assert failures(RECOVERED) == []


def test_warning_with_failed_stepping_fails():
    assert failures(FAILED) == ["singular matrix"]


def test_warning_at_the_end_fails():
    assert failures("Warning: singular matrix:  check node x\n") == ["singular matrix"]


def test_recovered_warning_keeps_later_failures():
    assert failures(RECOVERED + "Warning: timestep too small\n") == ["timestep too small"]
    assert failures("Warning: timestep too small\n" + RECOVERED) == ["timestep too small"]


def test_two_warnings_before_one_recovery_fail():
    log = "Warning: singular matrix: check node a\n" + RECOVERED
    assert failures(log) == ["singular matrix"]
