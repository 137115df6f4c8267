"""Tests of the waveform measurements."""

import math

import numpy as np
import pytest

from okemira import measure


def grid(stop=0.8e-6, step=10e-12):
    return np.arange(0, stop + step / 2, step)


def test_tone_reads_known_amplitude():
    time = grid()
    value = 0.25 * np.sin(2 * math.pi * 2e6 * time + 0.3) + 0.05 * np.cos(2 * math.pi * 2.45e9 * time)
    assert measure.tone(time, value, 2e6) == pytest.approx(0.25, rel=1e-3)
    assert measure.tone(time, value, 2.45e9) == pytest.approx(0.05, rel=1e-3)


def test_tone_catches_factor_of_two():
    time = grid()
    value = 0.1 * np.sin(2 * math.pi * 2e6 * time)
    assert measure.tone(time, 2 * value, 2e6) == pytest.approx(0.2, rel=1e-3)
    assert measure.tone(time, 2 * value, 2e6) != pytest.approx(0.1, rel=0.1)


def test_ratio_db_reads_forty_db():
    assert measure.ratio_db(10e-3, 100e-6) == pytest.approx(40.0, abs=1e-9)
    assert measure.ratio_db(100e-6, 10e-3) == pytest.approx(-40.0, abs=1e-9)


def test_ratio_db_from_waveforms_reads_forty_db():
    time = grid(stop=1.3e-6, step=1e-9)
    ripple = 10e-3 * np.sin(2 * math.pi * 1e6 * time)
    output = 100e-6 * np.sin(2 * math.pi * 1e6 * time + 1.0)
    supply = measure.tone(time, ripple, 1e6, start=0.3e-6, length=1e-6)
    leak = measure.tone(time, output, 1e6, start=0.3e-6, length=1e-6)
    assert measure.ratio_db(supply, leak) == pytest.approx(40.0, abs=0.01)


def test_dbm_of_minus_thirty():
    amplitude = math.sqrt(2 * 100 * 1e-6)
    assert measure.dbm(amplitude) == pytest.approx(-30.0, abs=1e-9)


def test_average_of_offset_sine():
    time = grid()
    value = 3e-3 + 1e-3 * np.sin(2 * math.pi * 2e6 * time)
    assert measure.average(time, value) == pytest.approx(3e-3, rel=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(tmp_path / "absent.txt", 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1\n1e-9 not-a-number\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(path, 1)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(path, 1)


def test_short_waveform_fails():
    time = grid(stop=0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.zeros_like(time), 2e6)


def test_zero_amplitude_has_no_db():
    with pytest.raises(measure.MeasureError):
        measure.ratio_db(0.0, 1e-3)


def test_fitted_tone_reads_through_an_offset():
    time = grid(stop=0.3e-6)
    value = 100e-6 * np.sin(2 * math.pi * 1e6 * time + 2.0) + 2.6e-3
    amplitude = measure.fitted_tone(time, value, 1e6, start=0.1e-6, length=0.2e-6)
    assert amplitude == pytest.approx(100e-6, rel=1e-3)


def test_fitted_tone_catches_factor_of_two():
    time = grid(stop=0.3e-6)
    value = 200e-6 * np.cos(2 * math.pi * 1e6 * time) + 1e-3
    amplitude = measure.fitted_tone(time, value, 1e6, start=0.1e-6, length=0.2e-6)
    assert amplitude == pytest.approx(200e-6, rel=1e-3)


def test_fitted_tone_refuses_a_whole_period():
    time = grid(stop=1.3e-6)
    with pytest.raises(measure.MeasureError):
        measure.fitted_tone(time, np.zeros_like(time), 1e6, start=0.1e-6, length=1.1e-6)


def test_fitted_tone_needs_the_window():
    time = grid(stop=0.25e-6)
    with pytest.raises(measure.MeasureError):
        measure.fitted_tone(time, np.zeros_like(time), 1e6, start=0.1e-6, length=0.2e-6)


def test_harmonic_tone_reads_a_compressed_tone():
    # a tone with 20 % third and 5 % fifth harmonic and an offset, over half its period
    time = grid(stop=0.35e-6)
    phase = 2 * math.pi * 2e6 * time + 0.7
    value = 0.1 * np.sin(phase) - 0.02 * np.sin(3 * phase) + 0.005 * np.sin(5 * phase + 0.4) + 0.3
    assert measure.harmonic_tone(time, value, 2e6) == pytest.approx(0.1, rel=1e-4)
    assert measure.harmonic_tone(time, 2 * value, 2e6) == pytest.approx(0.2, rel=1e-4)
    # the tone alone misreads it
    assert measure.harmonic_tone(time, value, 2e6, orders=(1,)) != pytest.approx(0.1, rel=1e-2)


def test_harmonic_tone_refuses_bad_orders_and_windows():
    time = grid(stop=0.35e-6)
    value = np.sin(2 * math.pi * 2e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_tone(time, value, 2e6, orders=(3, 1))
    with pytest.raises(measure.MeasureError):
        measure.harmonic_tone(time, value, 2e6, start=0.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_tone(time, value, 2e6, start=0.0, length=0.6e-6)


def test_fitted_phasor_reads_beside_a_tone_one_bin_away():
    # the RF with an image 4 MHz below at a tenth of its size, over 0.24 us
    time = grid(stop=0.35e-6)
    value = (0.2 * np.cos(2 * math.pi * 2.45e9 * time + 0.5) + 0.02 * np.cos(2 * math.pi * 2.446e9 * time)
             + 0.01 * np.cos(2 * math.pi * 2.448e9 * time + 1.0))
    found = measure.fitted_phasor(time, value, 2.45e9, 0.1e-6, 0.24e-6, beside=(2.448e9, 2.446e9))
    assert abs(found) == pytest.approx(0.2, rel=1e-4)
    assert np.angle(found) == pytest.approx(0.5, abs=1e-3)
    assert abs(measure.fitted_phasor(time, 2 * value, 2.45e9, 0.1e-6, 0.24e-6, beside=(2.448e9, 2.446e9))) \
        == pytest.approx(0.4, rel=1e-4)


def test_fitted_phasor_refuses_its_own_tone_and_a_short_waveform():
    time = grid(stop=0.35e-6)
    value = np.cos(2 * math.pi * 2.45e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.fitted_phasor(time, value, 2.45e9, 0.1e-6, 0.24e-6, beside=(2.45e9,))
    with pytest.raises(measure.MeasureError):
        measure.fitted_phasor(time, value, 2.45e9, 0.2e-6, 0.24e-6)


def test_period_average_keeps_a_slow_tone():
    time = grid(stop=0.6e-6)
    value = np.sin(2 * math.pi * 1e6 * time) + np.cos(2 * math.pi * 2 * 2.448e9 * time)
    smooth = measure.period_average(time, value, 1 / 2.448e9)
    late = time > 0.01e-6
    shifted = np.sin(2 * math.pi * 1e6 * (time - 0.5 / 2.448e9))
    assert np.max(np.abs(smooth[late] - shifted[late])) < 1e-3


TABLE = """Title: table
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tv(out)\tvoltage
Values:
 0\t1.0e+06,0.0e+00
\t2.5e-01,-1.0e-01
 1\t2.0e+06,0.0e+00
\t-4.0e-01,3.0e-01
"""


def test_ascii_table_reads_every_point(tmp_path):
    path = tmp_path / "table.raw"
    path.write_text(TABLE)
    variables, rows = measure.read_ascii_table(path)
    assert variables == [("frequency", "frequency"), ("v(out)", "voltage")]
    assert rows.tolist() == [[1e6, 0.25], [2e6, -0.4]]
    assert measure.read_ascii_pairs(path) == [("frequency", 1e6), ("v(out)", 0.25)]


@pytest.mark.parametrize("old, new", [
    ("No. Points: 2", "No. Points: 3"),
    (" 1\t2.0e+06", " 0\t2.0e+06"),
    ("-4.0e-01", "minus"),
    ("Values:", "Data:"),
    ("\t1\tv(out)\tvoltage", "\tv(out)"),
])
def test_ascii_table_refuses_a_bad_file(tmp_path, old, new):
    path = tmp_path / "table.raw"
    path.write_text(TABLE.replace(old, new))
    with pytest.raises(measure.MeasureError):
        measure.read_ascii_table(path)
    with pytest.raises(measure.MeasureError):
        measure.read_ascii_table(tmp_path / "absent.raw")
