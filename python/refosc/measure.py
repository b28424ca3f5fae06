"""Waveform measurements for the reference oscillator benches."""

import math
import os

import numpy as np

BOLTZMANN = 1.380649e-23
LEESON_KEYS = ("leeson_white", "leeson", "total")


class MeasureError(Exception):
    pass


# Input checks

def _waveform(t, x, name="x"):
    try:
        t = np.asarray(t, dtype=float)
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"time and {name} must be numeric arrays: {error}")
    if t.ndim != 1 or x.ndim != 1:
        raise MeasureError(f"time and {name} must be one-dimensional")
    if t.size != x.size:
        raise MeasureError(f"time has {t.size} samples but {name} has {x.size}")
    if t.size < 2:
        raise MeasureError(f"need at least two samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError(f"time or {name} holds a NaN or infinite value")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time is not strictly increasing")
    return t, x


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _window(t, x, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise MeasureError(f"empty window: start {start} is not before stop {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window [{start}, {stop}] lies outside the data [{t[0]}, {t[-1]}]")

    # add interpolated end points
    first = np.searchsorted(t, start, side="right")
    last = np.searchsorted(t, stop, side="left")
    times = np.concatenate(([start], t[first:last], [stop]))
    values = np.concatenate(
        ([np.interp(start, t, x)], x[first:last], [np.interp(stop, t, x)]))
    return times, values


def _trapezoid(t, x):
    return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t)))


# Reader

def read_wrdata(path, names):
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if not all(isinstance(name, str) and name for name in names):
        raise MeasureError(f"vector names must be non-empty strings: {names}")
    if len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"vector names must be unique and not 'time': {names}")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")

    # parse rows
    columns = 2 * len(names)
    rows = []
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, expected {columns} "
                f"for {len(names)} vectors")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read as numbers: {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: file holds no data")
    if len(rows) < 2:
        raise MeasureError(f"{path}: only one time point")
    data = np.array(rows)

    # check time columns
    time = data[:, 0]
    for index, name in enumerate(names):
        mismatch = np.nonzero(data[:, 2 * index] != time)[0]
        if mismatch.size:
            raise MeasureError(
                f"{path}: time column of '{name}' differs from the first at "
                f"data row {mismatch[0] + 1}")
    steps = np.diff(time)
    if not np.all(steps > 0):
        bad = np.nonzero(steps <= 0)[0][0]
        raise MeasureError(
            f"{path}: time not strictly increasing at data row {bad + 2} "
            f"({time[bad]} then {time[bad + 1]})")

    # split value columns
    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


# Crossings and frequency

def crossings(t, v, level=0.0, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v, "v")
    level = _number(level, "level")

    # A sample exactly at the level counts as high, so a touch from above is no crossing.
    offset = v - level
    high = offset >= 0
    if edge == "rise":
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]

    # interpolate between samples
    before = offset[index]
    after = offset[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-before) / (after - before)


def frequency(t, v, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise MeasureError(f"empty window: start {start} is not before stop {stop}")

    # keep rising crossings in the window
    times = crossings(t, v, 0.0, "rise")
    times = times[(times >= start) & (times <= stop)]
    if times.size < 3:
        raise MeasureError(
            f"need at least 3 rising crossings in [{start}, {stop}], found {times.size}")

    # fit the period to every crossing, so one crossing's timing error counts once
    period = np.polyfit(np.arange(times.size), times, 1)[0]
    return float(1.0 / period)


def whole_cycle_average(t, x, v, start, stop):
    """Mean of x over the whole cycles of v that lie in [start, stop]."""
    times = crossings(t, v, 0.0, "rise")
    times = times[(times >= start) & (times <= stop)]
    if times.size < 2:
        raise MeasureError(f"no whole cycle in [{start}, {stop}]")
    return time_average(t, x, times[0], times[-1])


# Averages and envelopes

def time_average(t, x, start, stop):
    t, x = _waveform(t, x)
    times, values = _window(t, x, start, stop)
    return _trapezoid(times, values) / (times[-1] - times[0])


def envelope(t, v):
    t, v = _waveform(t, v, "v")
    edges = crossings(t, v, 0.0, "rise")
    if edges.size < 2:
        return np.empty(0), np.empty(0)

    # take peak to peak per cycle
    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")
    amplitudes = np.array([
        0.5 * (v[i:j].max() - v[i:j].min()) for i, j in zip(first, last)])
    centres = 0.5 * (edges[:-1] + edges[1:])
    return centres, amplitudes


def startup_time(t, v, final_window, threshold=0.9, min_amplitude=1.5, flatness=0.02):
    t, v = _waveform(t, v, "v")
    run = float(t[-1] - t[0])
    final_window = _positive(final_window, "final_window")
    if final_window >= run:
        raise MeasureError(f"final_window {final_window} is not shorter than the run {run}")
    threshold = _positive(threshold, "threshold")
    if threshold > 1:
        raise MeasureError(f"threshold must not exceed 1, got {threshold}")
    min_amplitude = _number(min_amplitude, "min_amplitude")
    if min_amplitude < 0:
        raise MeasureError(f"min_amplitude must not be negative, got {min_amplitude}")
    flatness = _positive(flatness, "flatness")

    # average the final window
    centres, amplitudes = envelope(t, v)
    final = amplitudes[centres >= t[-1] - final_window]
    final_mean = float(final.mean()) if final.size else 0.0

    # check level and flatness
    counted = (final.size >= 2
               and final_mean >= min_amplitude
               and bool(np.all(np.abs(final - final_mean) <= flatness * final_mean)))
    if not counted:
        return run, final_mean, False

    # An envelope already above the threshold on its first cycle shows no start-up,
    # so such a run does not count either.
    level = threshold * final_mean
    reached = int(np.nonzero(amplitudes >= level)[0][0])
    if reached == 0:
        return run, final_mean, False

    # interpolate the threshold time
    below, above = amplitudes[reached - 1], amplitudes[reached]
    fraction = (level - below) / (above - below)
    t90 = centres[reached - 1] + fraction * (centres[reached] - centres[reached - 1])
    return float(t90), final_mean, True


def settling_error(t, x, target, start, stop):
    t, x = _waveform(t, x)
    target = _number(target, "target")
    _, values = _window(t, x, start, stop)
    return float(np.max(np.abs(values - target)))


def cycle_mean(t, x, t_cross):
    t, x = _waveform(t, x)
    try:
        edges = np.asarray(t_cross, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"t_cross must be numeric: {error}")
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("t_cross needs at least two times")
    if not np.all(np.diff(edges) > 0):
        raise MeasureError("t_cross is not strictly increasing")

    # average each cycle
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        times, values = _window(t, x, start, stop)
        means.append(_trapezoid(times, values) / (stop - start))
    return np.array(means)


# Corner summaries

def worst(values, key="max"):
    if key not in ("max", "min"):
        raise MeasureError(f"key must be 'max' or 'min', got {key!r}")
    try:
        values = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"values must be numbers: {error}")
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if np.any(np.isnan(values)):
        raise MeasureError(f"values hold a NaN: {values.tolist()}")
    return float(values.max() if key == "max" else values.min())


# Phase noise

def leeson(f0, fm, amplitude, rp, ql, noise_factor, flicker_corner, temperature_k, modulation):
    f0 = _positive(f0, "f0")
    fm = _positive(fm, "fm")
    amplitude = _positive(amplitude, "amplitude")
    rp = _positive(rp, "rp")
    ql = _positive(ql, "ql")
    noise_factor = _positive(noise_factor, "noise_factor")
    flicker_corner = _number(flicker_corner, "flicker_corner")
    if flicker_corner < 0:
        raise MeasureError(f"flicker_corner must not be negative, got {flicker_corner}")
    temperature_k = _positive(temperature_k, "temperature_k")

    # tank noise
    signal_power = amplitude ** 2 / (2 * rp)
    white = (2 * noise_factor * BOLTZMANN * temperature_k / signal_power
             * (f0 / (2 * ql * fm)) ** 2)
    flicker = white * (1 + flicker_corner / fm)
    terms = {"leeson_white": 10 * math.log10(white), "leeson": 10 * math.log10(flicker)}

    # add modulation terms
    total = flicker
    for entry in modulation:
        try:
            name, gain, density = entry
        except (TypeError, ValueError):
            raise MeasureError(f"modulation entry must be (name, K, S), got {entry!r}")
        if not isinstance(name, str) or not name or name in terms or name in LEESON_KEYS:
            raise MeasureError(f"modulation name {name!r} is empty, repeated or reserved")
        gain = _number(gain, f"{name} gain")
        if gain == 0:
            raise MeasureError(f"{name} gain must not be zero")
        density = _positive(density, f"{name} noise density")
        power = gain ** 2 * density / (2 * fm ** 2)
        terms[name] = 10 * math.log10(power)
        total += power

    terms["total"] = 10 * math.log10(total)
    return terms


# Sweeps

def fit_slope(x, y, at):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"x and y must be numeric arrays: {error}")
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError("x and y must be one-dimensional and equal in length")
    if x.size < 2:
        raise MeasureError(f"need at least two points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("x or y holds a NaN or infinite value")
    at = _number(at, "at")

    # sort descending sweeps
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if not np.all(np.diff(x) > 0):
        raise MeasureError("x holds repeated values")
    if at < x[0] or at > x[-1]:
        raise MeasureError(f"at {at} lies outside x [{x[0]}, {x[-1]}]")

    # pick neighbours on either side
    upper = min(int(np.searchsorted(x, at, side="right")), x.size - 1)
    lower = max(int(np.searchsorted(x, at, side="left")) - 1, 0)
    return float((y[upper] - y[lower]) / (x[upper] - x[lower]))
