"""Measurements of the DAC's output: static levels, linearity, glitch impulse, settling and spectra."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first line is no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, the header names {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    lower = [word.lower() for word in header]
    columns = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in lower:
            raise MeasureError(f"{path}: no vector {name}")
        columns[name] = data[:, lower.index(name.lower())]
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the simulated interval")
    return np.interp(at, time, value)


def endpoint_linearity(levels):
    """INL and DNL in LSB of levels ordered by code, against the line through the end codes."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3:
        raise MeasureError("linearity needs at least three codes")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb == 0:
        raise MeasureError("the end codes give the same level")
    line = levels[0] + lsb * np.arange(levels.size)
    return (levels - line) / lsb, np.diff(levels) / lsb - 1, lsb


def worst(values):
    """The value of largest magnitude, with its sign and index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def glitch_impulse(time, value, start, stop, before, after):
    """Area between the output and an ideal step placed where it crosses the midpoint, over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError("too few points in the glitch window")
    t, v = time[inside], value[inside]
    middle = (before + after) / 2
    cross = crossings(t, v, middle, rising=after > before)
    if cross.size == 0:
        raise MeasureError("the output never crosses the midpoint of its step")
    ideal = np.where(t < cross[0], before, after)
    return float(np.trapezoid(v - ideal, t))


def settling_time(time, value, start, final, band):
    """Time from start until value stays within band of final; the value must end inside the band."""
    after = time >= start
    t, v = time[after], value[after]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if t.size < 2:
        raise MeasureError("no points after the step")
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("the output has not settled by the end of the record")
    # interpolate the exit from the band
    edge = final + math.copysign(band, v[last] - final)
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def spectrum_figures(samples, cycles, bins=None):
    """SFDR in dBc and SNDR in dB of a coherent tone of the given cycles, over bins 1 to bins (default: all)."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    bins = count // 2 if bins is None else bins
    if count < 8 or not 0 < cycles < bins <= count // 2:
        raise MeasureError("the tone bin must lie inside the first Nyquist zone")
    # the zone of bins spans 2 bins clock periods of the record
    if math.gcd(int(cycles), 2 * bins) != 1:
        raise MeasureError("the record is not coherent (cycles and samples share a factor)")
    power = np.abs(np.fft.rfft(samples - samples.mean()))[:bins + 1] ** 2
    power[0] = 0
    signal = power[cycles]
    if signal == 0:
        raise MeasureError("no tone in the record")
    others = np.delete(power, cycles)
    spur = others.max()
    sfdr = 10 * math.log10(signal / spur) if spur > 0 else math.inf
    rest = others.sum()
    sndr = 10 * math.log10(signal / rest) if rest > 0 else math.inf
    return sfdr, sndr


def periodic_reference(time, value, at, period, periods):
    """The output at the same clock phase a whole number of periods later, where the code has settled."""
    return np.interp(np.asarray(at) + periods * period, time, value)


def settling_time_periodic(time, value, start, period, periods, band):
    """Time from start until value stays within band of its settled waveform, taken periods later at the same phase.

    A running clock leaves a code-independent ripple on the output; comparing at the same phase removes it.
    """
    if start + 2 * periods * period > time[-1]:
        raise MeasureError("the record is too short for the settled reference")
    inside = (time >= start) & (time <= start + periods * period)
    t = time[inside]
    error = value[inside] - periodic_reference(time, value, t, period, periods)
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("the output has not settled within the window")
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def glitch_impulse_periodic(time, value, start, period, periods_before, periods_after):
    """Area of a transition against the settled waveforms of the old and the new code, over the period from start.

    The old code's waveform is taken periods_before earlier and the new one's periods_after later, both at the same
    clock phase, and the reference switches from one to the other where the output crosses their midpoint.
    """
    inside = (time >= start) & (time <= start + period)
    if inside.sum() < 3:
        raise MeasureError("too few points in the glitch window")
    t, v = time[inside], value[inside]
    old = periodic_reference(time, value, t, period, -periods_before)
    new = periodic_reference(time, value, t, period, periods_after)
    middle = (old + new) / 2
    rising = new.mean() > old.mean()
    past = (v > middle) if rising else (v < middle)
    if not past.any():
        raise MeasureError("the output never crosses the midpoint of its step")
    cross = int(np.argmax(past))
    reference = np.where(np.arange(t.size) < cross, old, new)
    return float(np.trapezoid(v - reference, t))
