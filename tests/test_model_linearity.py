"""Tests of the model's compression and intercept, without the simulator."""

import math

import numpy as np
import pytest

from model import linearity
from model.spice import ModelError

PARAMS = {"conversion_gain": 4.0, "if_gain": 2.0, "gm_s": 12e-3, "gate_over_pin": 0.9, "transfer": 0.4,
          "tail_current_a": 0.6e-3}
ONE_DB_SQUARED = (1 - 10 ** (-1 / 20)) * 4 / 3


def cubic_stage(a1, a3):
    return lambda peak: a1 + 0.75 * a3 * peak ** 2


def one_db_on_a_grid(stages, high):
    peaks = np.linspace(high / 2000, high, 200001)
    gains = np.array([abs(linearity.cascade_gain(stages, peak)) for peak in peaks])
    relative = gains / gains[0]
    k = np.argmax(relative < 10 ** (-1 / 20))
    return np.interp(10 ** (-1 / 20), relative[k::-1], peaks[k::-1])


def synthetic_runs(if_a1=-2.0, if_a3=4.0):
    pins = np.array([linearity.amplitude(power) for power in linearity.STEP_DBM])
    gm = 0.01 * pins
    steps = np.column_stack([pins, gm, 0.8 * gm])
    x = np.linspace(0.7, -0.7, 281)
    return steps, (x, if_a1 * x + if_a3 * x ** 3)


def test_iip3_of_a_pure_cubic():
    print("fitting y = 2 x - 0.5 x^3 and comparing with sqrt(4/3 |a1/a3|)")
    x = np.linspace(-0.4, 0.4, 201)
    a1, a3 = linearity.odd_terms(x, 0.01 + 2 * x + 0.3 * x ** 2 - 0.5 * x ** 3)
    assert a1 == pytest.approx(2.0, rel=1e-6)
    assert a3 == pytest.approx(-0.5, rel=1e-6)
    assert linearity.intercept_amplitude(a1, a3) == pytest.approx(math.sqrt(16 / 3), rel=1e-6)


def test_intercept_matches_a_two_tone_spectrum():
    print("two tones through a cubic, intercept from the spectrum")
    a1, a3, peak = 3.0, -2.0, 0.01
    time = np.arange(4096) / 4096
    tones = peak * (np.cos(2 * np.pi * 100 * time) + np.cos(2 * np.pi * 110 * time))
    spectrum = np.abs(np.fft.rfft(a1 * tones + a3 * tones ** 3)) * 2 / time.size
    extrapolated = peak * math.sqrt(spectrum[100] / spectrum[90])
    assert linearity.intercept_amplitude(a1, a3) == pytest.approx(extrapolated, rel=1e-3)


def test_describing_gain_of_a_sampled_cubic():
    print("a sine through y = 2 x - 0.5 x^3 has gain 2 - 3/8 A^2")
    x = np.linspace(-1.0, 1.0, 4001)
    for peak in (0.1, 0.5, 0.9):
        assert linearity.describing_gain(x, 2 * x - 0.5 * x ** 3, peak) == pytest.approx(2 - 0.375 * peak ** 2,
                                                                                       rel=1e-5)
    with pytest.raises(ModelError):
        linearity.describing_gain(x, 2 * x, 1.2)
    with pytest.raises(ModelError):
        linearity.describing_gain(x, 2 * x, 0.0)


def test_one_db_point_of_a_pure_cubic():
    print("1 dB compression of a1 = 2, a3 = -0.5 at sqrt(0.145 |a1/a3|)")
    stages = [cubic_stage(2.0, -0.5)]
    point = linearity.compression_point(stages, 1e-4, 2.0)
    assert point == pytest.approx(math.sqrt(ONE_DB_SQUARED * 4), rel=1e-6)
    assert point == pytest.approx(math.sqrt(0.145 * 4), rel=1e-3)
    assert point / linearity.intercept_amplitude(2.0, -0.5) == pytest.approx(10 ** (-9.64 / 20), rel=2e-3)
    with pytest.raises(linearity.CompressionNotReached):
        linearity.compression_point(stages, 1e-4, 0.5)


def test_two_stages_in_both_orders():
    print("cubic stages (2, -0.5) and (3, -1) cascaded each way")
    first, second = (2.0, -0.5), (3.0, -1.0)
    assert linearity.referred_ratios([first, second]) == pytest.approx([-0.25, -4 / 3], rel=1e-9)
    assert linearity.referred_ratios([second, first]) == pytest.approx([-1 / 3, -0.25 * 9], rel=1e-9)
    assert linearity.referred_ratios([(2.0, 0.5), second]) == pytest.approx([0.25, -4 / 3], rel=1e-9)
    for order in ([first, second], [second, first]):
        stages = [cubic_stage(*terms) for terms in order]
        assert linearity.cascade_gain(stages, 1e-6) == pytest.approx(6.0, rel=1e-9)
        point = linearity.compression_point(stages, 1e-5, 0.5)
        assert point == pytest.approx(one_db_on_a_grid(stages, 0.5), rel=1e-4)
    with pytest.raises(ModelError):
        linearity.referred_ratios([first, (0.0, 1.0)])
    with pytest.raises(ModelError):
        linearity.referred_ratios([])


def test_amplitude_terms_of_a_quintic():
    print("odd terms 3, -2, 4 recovered from the fundamental at eight amplitudes")
    x = np.linspace(-0.5, 0.5, 20001)
    inputs = np.linspace(0.05, 0.4, 8)
    outputs = [peak * linearity.describing_gain(x, 3 * x - 2 * x ** 3 + 4 * x ** 5, peak) for peak in inputs]
    terms = linearity.amplitude_terms(inputs, outputs)
    assert terms[0] == pytest.approx(3.0, rel=1e-5)
    assert terms[1] == pytest.approx(-2.0, rel=1e-3)
    assert terms[2] == pytest.approx(4.0, rel=1e-2)
    stage = linearity.polynomial_stage(terms, 0.4)
    assert stage(0.3) == pytest.approx(3 - 1.5 * 0.3 ** 2 + 2.5 * 0.3 ** 4, rel=1e-5)
    with pytest.raises(ModelError):
        stage(0.5)
    with pytest.raises(ModelError):
        linearity.amplitude_terms(inputs[:4], outputs[:4])
    with pytest.raises(ModelError):
        linearity.amplitude_terms(inputs, [math.nan] * 8)


def test_stages_of_a_cubic_if_amplifier():
    print("linear front end, cubic IF amplifier of a1 = -2, a3 = 4, two volts per volt to its input")
    steps, if_sweep = synthetic_runs()
    stages, figures = linearity.stages_from_runs(steps, if_sweep, PARAMS)
    assert linearity.cascade_gain(stages, 1e-4) == pytest.approx(4.0, rel=1e-4)
    at_if = math.sqrt(ONE_DB_SQUARED / 2)
    assert figures["model_ip1db_dbm"] == pytest.approx(linearity.dbm(at_if / 2), abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(linearity.dbm(math.sqrt(2 / 3) / 2), abs=1e-3)
    assert figures["iip3_ifamp_dbm"] == pytest.approx(figures["iip3_dbm"], abs=1e-6)
    assert figures["ip1db_loss_ifamp_db"] == pytest.approx(1.0, abs=0.01)
    assert abs(figures["ip1db_loss_gm_db"]) < 1e-3 and abs(figures["ip1db_loss_quad_db"]) < 1e-3
    clip = 0.6e-3 / (12e-3 * 0.9 * 0.4 / 2)
    assert figures["quad_clip_dbm"] == pytest.approx(linearity.dbm(clip))


def test_stages_refuse_missing_or_bad_inputs():
    print("missing figures, a dead stage and a short IF sweep must fail")
    steps, if_sweep = synthetic_runs()
    for name in PARAMS:
        params = {key: value for key, value in PARAMS.items() if key != name}
        with pytest.raises(ModelError):
            linearity.stages_from_runs(steps, if_sweep, params)
    with pytest.raises(ModelError):
        linearity.stages_from_runs(steps, if_sweep, dict(PARAMS, if_gain=0.0))
    dead = steps.copy()
    dead[:, 2] = -dead[:, 2]
    with pytest.raises(ModelError):
        linearity.stages_from_runs(dead, if_sweep, PARAMS)
    x, y = if_sweep
    with pytest.raises(ModelError):
        linearity.stages_from_runs(steps, (x / 4, y), PARAMS)


def test_fundamentals_of_written_steps(tmp_path):
    print("reading the stepped RF run back, then a short and a garbled one")
    stop = len(linearity.STEP_DBM) * linearity.STEP_S
    axis = np.arange(0, stop + 1e-12, 5e-12)
    index = np.clip(np.ceil(axis / linearity.STEP_S - 1e-6) - 1, 0, len(linearity.STEP_DBM) - 1).astype(int)
    level = np.array([linearity.amplitude(linearity.STEP_DBM[k]) for k in index])
    carrier = np.sin(2 * np.pi * linearity.RF_HZ * axis + 0.3)
    columns = [level * carrier, 0.01 * level * carrier, -0.008 * level * carrier + 1e-3]
    data = np.column_stack([value for column in columns for value in (axis, column)])
    np.savetxt(tmp_path / "rf.txt", data)
    found = linearity.fundamentals(str(tmp_path / "rf.txt"))
    expected = [linearity.amplitude(power) for power in linearity.STEP_DBM]
    assert found[:, 0] == pytest.approx(expected, rel=1e-3)
    assert found[:, 2] / found[:, 0] == pytest.approx(0.008, rel=1e-3)
    np.savetxt(tmp_path / "short.txt", data[: data.shape[0] // 2])
    with pytest.raises(ModelError):
        linearity.fundamentals(str(tmp_path / "short.txt"))
    (tmp_path / "garbled.txt").write_text((tmp_path / "rf.txt").read_text().replace("e-", "x-", 1))
    with pytest.raises(ModelError):
        linearity.fundamentals(str(tmp_path / "garbled.txt"))


def test_dbm_of_the_project():
    print("0.1 V differential peak into 100 ohm is -13.01 dBm")
    assert linearity.dbm(0.1) == pytest.approx(-13.0103, abs=1e-4)
    assert linearity.dbm(linearity.amplitude(-12.3)) == pytest.approx(-12.3, abs=1e-9)
    with pytest.raises(ModelError):
        linearity.dbm(0.0)


def test_fit_refuses_thin_or_one_sided_sweeps():
    x = np.linspace(0.0, 0.2, 100)
    with pytest.raises(ModelError):
        linearity.odd_terms(x, 2 * x)
    with pytest.raises(ModelError):
        linearity.odd_terms(np.linspace(-0.2, 0.2, 10), np.zeros(10))
    with pytest.raises(ModelError):
        linearity.odd_terms(np.array([np.nan] * 50), np.zeros(50))
    with pytest.raises(ModelError):
        linearity.intercept_amplitude(1.0, 0.0)


def test_sweep_reader_fails_on_bad_files(tmp_path):
    with pytest.raises(ModelError):
        linearity.sweep(str(tmp_path / "absent.txt"))
    axis = np.linspace(-1e-4, 1e-4, 60)
    good = np.column_stack([axis, -450 * 2 * axis, axis, 1.7 * 900 * axis])
    np.savetxt(tmp_path / "good.txt", good)
    x, y = linearity.sweep(str(tmp_path / "good.txt"))
    assert x.size == 60
    garbled = (tmp_path / "good.txt").read_text().replace("e-", "x-", 1)
    (tmp_path / "garbled.txt").write_text(garbled)
    with pytest.raises(ModelError):
        linearity.sweep(str(tmp_path / "garbled.txt"))
    broken = good.copy()
    broken[30, 1] = broken[10, 1]
    np.savetxt(tmp_path / "broken.txt", broken)
    with pytest.raises(ModelError):
        linearity.sweep(str(tmp_path / "broken.txt"))
    np.savetxt(tmp_path / "narrow.txt", good[:, :3])
    with pytest.raises(ModelError):
        linearity.sweep(str(tmp_path / "narrow.txt"))
    with pytest.raises(ModelError):
        linearity.sweep(str(tmp_path / "good.txt"), settle=1.0)
