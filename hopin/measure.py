"""Read-outs of the HOPIN benches: tone fits, distortion, notch search and cycle counts."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def read_table(path, columns):
    """Rows of numbers written by ngspice's wrdata, checked for shape and content."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
            if len(values) != columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return np.array(rows)


def _window(t, y, freq, periods, end):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 8:
        raise MeasureError("waveform needs matching time and value vectors of 8 or more points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    if freq <= 0 or periods <= 0:
        raise MeasureError("frequency and periods must be positive")
    stop = t[-1] if end is None else end
    start = stop - periods / freq
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the waveform is shorter than the fit window")
    points = max(64, int(64 * periods))
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, t, y)


def tone_fit(t, y, freq, periods, end=None, harmonics=(1,)):
    """Amplitude and phase (radians, cosine reference) of each harmonic of freq.

    The waveform is resampled onto a uniform grid over a whole number of periods
    ending at `end`, so that uneven simulator steps do not weight the fit.
    """
    grid, samples = _window(t, y, freq, periods, end)
    columns = [np.ones_like(grid)]
    for harmonic in harmonics:
        angle = 2 * math.pi * harmonic * freq * grid
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    result = {}
    for index, harmonic in enumerate(harmonics):
        a, b = coefficients[1 + 2 * index], coefficients[2 + 2 * index]
        result[harmonic] = (math.hypot(a, b), math.atan2(-b, a))
    return result


def hd3_dbc(t, y, freq, periods, end=None):
    """Third harmonic against the fundamental, in dBc."""
    fit = tone_fit(t, y, freq, periods, end, harmonics=(1, 2, 3))
    fundamental, third = fit[1][0], fit[3][0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(third, 1e-30) / fundamental)


def amplitude_ratio_db(t, reference, signal, freq, periods, end=None):
    """20 log10 of signal over reference amplitude at freq."""
    ref = tone_fit(t, reference, freq, periods, end)[1][0]
    sig = tone_fit(t, signal, freq, periods, end)[1][0]
    if ref <= 0 or sig <= 0:
        raise MeasureError("a tone has no amplitude")
    return 20 * math.log10(sig / ref)


def notch(freq, gain):
    """Frequency and gain in dB of the deepest point of a sampled |H|.

    Near a notch |H|^2 is a parabola in frequency (the residual adds in power),
    so the vertex is fitted to the squared gain at the three lowest samples.
    The minimum must lie inside the sweep, not on its edge.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasureError("notch needs matching vectors of 3 or more points")
    if np.any(np.diff(freq) <= 0) or np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("frequencies must rise and gains be positive")
    index = int(np.argmin(gain))
    if index == 0 or index == freq.size - 1:
        raise MeasureError("the notch lies on the edge of the sweep")
    x = freq[index - 1:index + 2]
    y = gain[index - 1:index + 2] ** 2
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a <= 0:
        return x[1], 20 * np.log10(gain[index])
    offset = min(max(-b / (2 * a), x[0] - x[1]), x[2] - x[1])
    power = max(min(a * offset * offset + b * offset + c, y[1]), y[1] * 1e-6)
    return x[1] + offset, 10 * np.log10(power)


def rising_edges(t, y, threshold):
    """Times at which y rises through threshold, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 2:
        raise MeasureError("edge search needs matching vectors")
    above = y >= threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for i in crossings:
        fraction = (threshold - y[i]) / (y[i + 1] - y[i])
        edges.append(t[i] + fraction * (t[i + 1] - t[i]))
    return edges


def cycles_between(clock_edges, start, stop):
    """Clock rising edges after start up to and including stop."""
    if stop < start:
        raise MeasureError("the stop event comes before the start event")
    return sum(1 for edge in clock_edges if start < edge <= stop)


def word(levels, threshold):
    """An unsigned integer from bit levels given LSB first."""
    value = 0
    for position, level in enumerate(levels):
        if not math.isfinite(level):
            raise MeasureError("a bit level is not finite")
        value |= (1 if level > threshold else 0) << position
    return value


def path_timing(t, source, output, threshold, amplitude, frequency):
    """Delay and input-referred offset of a limiting path driven by a sine.

    output = sign(source + offset), delayed by delay, in either polarity. The
    output edge that follows a rising crossing of source comes offset / slope
    early and the one after a falling crossing as much late, so their mean is
    the delay and half their difference, times the slope at the crossing, is
    the offset. Every source crossing in the record counts, and each needs an
    output edge within half a period after it.
    """
    t = np.asarray(t, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if t.shape != source.shape or t.shape != output.shape or t.size < 8:
        raise MeasureError("path timing needs matching vectors of 8 or more points")
    if amplitude <= 0 or frequency <= 0:
        raise MeasureError("path timing needs a positive amplitude and frequency")
    half_period = 0.5 / frequency
    up = rising_edges(t, source, 0.0)
    down = rising_edges(t, -source, 0.0)
    edges = sorted(rising_edges(t, output, threshold) + rising_edges(t, -output, -threshold))
    if len(up) < 2 or len(down) < 2:
        raise MeasureError("the source crosses zero fewer than twice each way")

    def lags(crossings):
        found = []
        for crossing in crossings:
            later = [edge - crossing for edge in edges if 0 <= edge - crossing < half_period]
            if not later:
                raise MeasureError(f"no output edge within half a period after {crossing:.4g} s")
            found.append(min(later))
        return float(np.mean(found))

    after_up, after_down = lags(up), lags(down)
    slope = 2 * math.pi * frequency * amplitude
    return 0.5 * (after_up + after_down), 0.5 * (after_down - after_up) * slope


def odd_polynomial(v, i):
    """Linear term and relative cubic term c3 of i = a1 (v - c3 v^3), from an odd fit to the fifth power."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 5 or not np.all(np.isfinite(i)):
        raise MeasureError("the fit needs matching finite vectors of 5 or more points")
    if v.max() <= 0 or v.min() >= 0:
        raise MeasureError("the sweep must span both signs")
    basis = np.stack([np.ones_like(v), v, v ** 3, v ** 5], axis=1)
    (_, a1, a3, _), *_ = np.linalg.lstsq(basis, i, rcond=None)
    if a1 == 0:
        raise MeasureError("no linear term")
    return a1, -a3 / a1


def edge_gain(t, output, threshold, input_slope):
    """Least slope of the output's edges through threshold, over the input's slope at its crossings."""
    t = np.asarray(t, dtype=float)
    output = np.asarray(output, dtype=float)
    if t.shape != output.shape or t.size < 2 or input_slope <= 0:
        raise MeasureError("edge gain needs matching vectors and a positive input slope")
    above = output >= threshold
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size < 2:
        raise MeasureError("the output has fewer than two edges")
    slopes = np.abs(np.diff(output)[crossings] / np.diff(t)[crossings])
    return float(slopes.min()) / input_slope
