"""Okemira waveform measurements."""

import math
import os
import re
import sys

import numpy as np

# The window opens after 0.1 us, about four times the slowest coupling constant
# (the 2.6 pF LO output MIM into 10 kohm, 26 ns). Read from 0.05 us instead of
# 0.3 us, the convert gain at tt moved by under 0.001 dB.
SETTLE_S = 0.1e-6
IF_PERIOD_S = 0.5e-6

# The mixer's gain benches read each level over half an IF period (0.25 us),
# the IF by a least-squares fit of the tone, its odd harmonics and an offset,
# the RF tones by a fit over their whole periods inside it with the LO and the
# image beside them. On the waveforms of the CI run of commit 8a9e2b1, readings
# over 0.1 to 0.35 us differed from those over a whole IF period by at most
# 0.017 dB in gain, 0.12 % in transformer transfer and 0.0013 mW in power at
# tt, slow and fast.
HALF_IF_S = 0.25e-6
IF_HARMONICS = (1, 3, 5, 7)


class MeasureError(Exception):
    pass


def read_waveform(path, columns):
    """Read an ngspice wrdata file as time plus the named value columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"waveform file {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"waveform file {path} is garbled: {error}") from error

    # wrdata repeats the time column before every vector
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"waveform file {path} has shape {data.shape}, expected {2 * columns} columns")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise MeasureError(f"waveform file {path} has a bad time axis or values")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def read_ascii_raw(path):
    """Read the first point of every vector in an ngspice ASCII raw file, by name."""
    return dict(read_ascii_pairs(path))


def read_ascii_pairs(path):
    """Read the first point of every vector in an ngspice ASCII raw file, in file order."""
    variables, rows = read_ascii_table(path)
    return [(name, value) for (name, _), value in zip(variables, rows[0])]


def read_ascii_table(path):
    """Every point of an ngspice ASCII raw file of one plot: its variables as
    (name, type) and a row of values a point, the real part where complex."""
    if not os.path.isfile(path):
        raise MeasureError(f"raw file {path} is missing")
    with open(path) as raw:
        lines = raw.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"raw file {path} has no variable table: {error}") from error
    variables = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise MeasureError(f"raw file {path}: unreadable variable line {line!r}")
        variables.append((words[1], words[2]))

    # each point holds its index before its values
    numbers = " ".join(lines[values_at:]).split()
    if points < 1 or len(numbers) != points * (count + 1):
        raise MeasureError(f"raw file {path} holds {len(numbers)} numbers, expected {points} points of {count} variables")
    rows = []
    for point in range(points):
        first = point * (count + 1)
        if numbers[first] != str(point):
            raise MeasureError(f"raw file {path}: point {point} is indexed {numbers[first]!r}")
        try:
            rows.append([float(word.split(",")[0]) for word in numbers[first + 1:first + count + 1]])
        except ValueError as error:
            raise MeasureError(f"raw file {path} is garbled: {error}") from error
    return variables, np.array(rows)


def window(time, start=SETTLE_S, length=IF_PERIOD_S):
    """Mask of the samples in [start, start + length)."""
    stop = start + length
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"waveform spans {time[0]:.3g} to {time[-1]:.3g} s, not the window {start:.3g} to {stop:.3g} s")
    return (time >= start) & (time < stop)


def resample(time, value, start, length, points):
    """Values on a uniform grid of the window, end point excluded."""
    window(time, start, length)
    grid = start + length * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def phasor(time, value, frequency, start=SETTLE_S, length=IF_PERIOD_S):
    """Complex peak amplitude of one tone over a whole number of its periods, by a DFT of the resampled window."""
    samples = int(np.count_nonzero(window(time, start, length)))
    if samples < 16:
        raise MeasureError("too few samples in the window")
    points = max(samples, int(math.ceil(length * frequency * 16)))
    grid, v = resample(time, value, start, length, points)
    return complex(np.mean(v * np.exp(-2j * math.pi * frequency * grid)) * 2)


def tone(time, value, frequency, start=SETTLE_S, length=IF_PERIOD_S):
    """Peak amplitude of one tone over a whole number of its periods."""
    return abs(phasor(time, value, frequency, start, length))


def in_phase(current, voltage):
    """Part of a current phasor in phase with a voltage phasor, positive when power flows in."""
    if not abs(voltage) > 0:
        raise MeasureError("the voltage phasor is zero, so no phase reference exists")
    return (current * voltage.conjugate()).real / abs(voltage)


def period_average(time, value, period):
    """Running mean over one period ending at each sample, zero at every harmonic of 1/period."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    earlier = np.interp(time - period, time, integral)
    return (integral - earlier) / period


def fitted_window(time, frequency, start, length):
    """Sample count of a window of under one period, for a least-squares fit."""
    if length * frequency > 1.0 + 1e-9:
        raise MeasureError("a fitted window longer than one period should use the DFT")
    samples = int(np.count_nonzero(window(time, start, length)))
    if samples < 16:
        raise MeasureError("too few samples in the window")
    return samples


def fitted_tone(time, value, frequency, start, length):
    """Peak amplitude of a tone of known frequency, by a least-squares fit of the tone and an offset over part of its period."""
    return harmonic_amplitudes(time, value, frequency, start, length, (1,))[0]


def _tone_fit(grid, v, frequencies, refusal):
    """Least-squares coefficients of an offset and a cosine and a sine at each frequency, in that order."""
    columns = [np.ones_like(grid)]
    for tone_hz in frequencies:
        phase = 2 * math.pi * tone_hz * grid
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(refusal)
    return coefficients


def fitted_phasor(time, value, frequency, start, length, beside=()):
    """Complex peak amplitude of a tone, by a least-squares fit over a window
    resampled evenly, with the listed nearby tones and an offset beside it.

    A DFT over a window that holds whole periods of the tone but not of a
    tone one bin away leaks part of the latter into its reading.
    """
    if frequency in beside:
        raise MeasureError("a tone cannot be fitted beside itself")
    samples = int(np.count_nonzero(window(time, start, length)))
    if samples < 16:
        raise MeasureError("too few samples in the window")
    grid, v = resample(time, value, start, length, max(samples, int(math.ceil(length * frequency * 16))))
    coefficients = _tone_fit(grid, v, (frequency, *beside), "the window is too short to tell the tone from the tones beside it")
    # a cos(w t) + b sin(w t) is the phasor a - j b of exp(j w t)
    return complex(coefficients[1], -coefficients[2])


def harmonic_tone(time, value, frequency, start=SETTLE_S, length=HALF_IF_S, orders=IF_HARMONICS):
    """Peak amplitude of a tone over part of its period, by a least-squares fit
    of the tone, the listed harmonics and an offset.

    Over half a period, a compressed output's third harmonic moves a fit of
    the tone alone by tenths of a dB; its odd harmonics up to the seventh
    hold it within 0.033 dB of a DFT over the whole period.
    """
    if orders[0] != 1:
        raise MeasureError("the fitted orders must start with the tone itself")
    return harmonic_amplitudes(time, value, frequency, start, length, orders)[0]


def harmonic_amplitudes(time, value, frequency, start, length, orders):
    """Peak amplitude of each listed multiple of a frequency, fitted together with an offset over part of a period."""
    if len(set(orders)) != len(orders) or min(orders) < 1:
        raise MeasureError("the fitted orders must be positive and must not repeat")
    samples = fitted_window(time, frequency, start, length)
    grid, v = resample(time, value, start, length, samples)
    coefficients = _tone_fit(grid, v, [frequency * order for order in orders],
                             "the window is too short to tell the tone from its offset and harmonics")
    return [float(math.hypot(coefficients[1 + 2 * k], coefficients[2 + 2 * k])) for k in range(len(orders))]


def fitted_sidebands(time, in_phase, quadrature, frequency, start, length, harmonics=(3, 5)):
    """Phasors at +f and -f of I - jQ over part of a period, by a least-squares
    fit of both, the listed odd harmonics of the stronger and an offset.

    +f carries (I - jQ) / 2 in phasors and -f the conjugate of (I + jQ) / 2.
    Where Q leads I by 90 degrees, the tone lies at +f and its harmonics at
    +5f, +9f and -3f, -7f, because harmonic n of Q leads that of I by n times
    90 degrees. Where Q lags, all lie mirrored.
    Fitting the two outputs apart instead leaves each harmonic as a tone error
    that differs between I and Q with their phase in the window.
    """
    samples = fitted_window(time, frequency, start, length)
    grid, real = resample(time, in_phase, start, length, samples)
    _, imaginary = resample(time, quadrature, start, length, samples)
    signal = real - 1j * imaginary

    # find the stronger sideband, then fit its harmonics too
    upper, lower = _fit_orders(grid, signal, frequency, (1, -1, 0))
    orders = [1, -1, 0] + [order if order % 4 == 1 else -order for order in harmonics]
    if abs(lower) > abs(upper):
        orders = [-order for order in orders]
    return _fit_orders(grid, signal, frequency, orders)


def _fit_orders(grid, signal, frequency, orders):
    """Least-squares phasors of the listed multiples of a frequency, returned at +f and -f."""
    basis = np.column_stack([np.exp(2j * math.pi * frequency * order * grid) for order in orders])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the window is too short to tell the sidebands from the harmonics")
    by_order = dict(zip(orders, coefficients))
    return complex(by_order[1]), complex(by_order[-1])


def outputs_of_sidebands(upper, lower):
    """I and Q phasors from the sidebands of I - jQ."""
    return upper + lower.conjugate(), 1j * (upper - lower.conjugate())


def average(time, value, start=SETTLE_S, length=IF_PERIOD_S):
    """Mean of a waveform over the window."""
    samples = int(np.count_nonzero(window(time, start, length)))
    _, v = resample(time, value, start, length, max(samples, 16))
    return float(np.mean(v))


def ratio_db(numerator, denominator):
    """Amplitude ratio in dB."""
    if not (numerator > 0 and denominator > 0):
        raise MeasureError(f"cannot take dB of {numerator} over {denominator}")
    return 20 * math.log10(numerator / denominator)


def dbm(amplitude, resistance=100.0):
    """Power in dBm of a differential peak amplitude referred to a resistance."""
    if not amplitude > 0:
        raise MeasureError(f"cannot take dBm of amplitude {amplitude}")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def main_fail(error):
    print(f"measure: {error}", file=sys.stderr)
    sys.exit(1)


# quad load resistors in a noise run, schematic names or drawn pieces alike (xrlp, xrlp_1, ...)
QUAD_LOAD = re.compile(r"^onoise_n\.xifamp\.(xrl[pn])(?:_\d+)?\.nr1$")


def quad_load_noise(found):
    """Noise power of the p and n quad loads, each summed over its drawn pieces; both must be noisy."""
    sides = {}
    for name, value in found.items():
        match = QUAD_LOAD.match(name)
        if match:
            sides[match.group(1)] = sides.get(match.group(1), 0.0) + value ** 2
    if sorted(sides) != ["xrln", "xrlp"]:
        raise MeasureError(f"the noise run names the quad loads {sorted(sides)}, expected xrlp and xrln")
    if not all(math.isfinite(power) and power > 0 for power in sides.values()):
        raise MeasureError("the quad loads make no thermal noise, so the rppd resistors are silent in .noise")
    return sides["xrlp"], sides["xrln"]
