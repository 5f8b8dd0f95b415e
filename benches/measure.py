"""Waveform and temperature-line measurements shared by the post scripts."""

import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: rows[:, column] for column, name in enumerate(names)}


def read_points(log, fields):
    """Rows of the numbered points that a bench echoes as point_N_FIELD = VALUE, as dicts."""
    pattern = re.compile(rf"(?m)^point_(\d+)_({'|'.join(fields)}) = ([-+0-9.eE]+)\s*$")
    table = {}
    for index, name, value in pattern.findall(log):
        if (int(index), name) in table:
            raise MeasureError(f"point {index} has two values of {name}")
        try:
            table[int(index), name] = float(value)
        except ValueError:
            raise MeasureError(f"point {index} has {name} = {value}, not a number") from None
    indices = sorted({index for index, _ in table})
    if not indices or indices != list(range(len(indices))):
        raise MeasureError("the points are missing or not numbered from 0")
    try:
        return [{name: table[index, name] for name in fields} for index in indices]
    except KeyError as missing:
        raise MeasureError(f"point {missing.args[0][0]} lacks {missing.args[0][1]}") from None


def rising_edges(time, value, level):
    """Times at which value rises through level, interpolated between points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a waveform needs two or more points and equal lengths")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def count_in_window(edges, start, stop):
    if not stop > start:
        raise MeasureError(f"window closes at {stop} before it opens at {start}")
    edges = np.asarray(edges, float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def _line_input(temps, values):
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if len(temps) != len(values) or len(temps) < 3:
        raise MeasureError("a temperature line needs three or more points and equal lengths")
    if len(set(temps.tolist())) != len(temps):
        raise MeasureError("a temperature is repeated")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise MeasureError("a value is not finite")
    return temps, values


def line_residual_c(temps, values):
    """Largest residual from the best-fit straight line, in kelvin of the line's slope."""
    temps, values = _line_input(temps, values)
    slope, offset = np.polyfit(temps, values, 1)
    if abs(slope) * np.ptp(temps) <= 1e-9 * np.max(np.abs(values)):
        raise MeasureError("the line is flat, so no temperature can be read from it")
    return float(np.max(np.abs(values - (slope * temps + offset))) / abs(slope))


def chord_error_c(temps, values, low=-40.0, high=85.0):
    """Largest error, in kelvin, of a reading trimmed at two temperatures by a straight chord."""
    temps, values = _line_input(temps, values)
    try:
        first = values[np.nonzero(temps == low)[0][0]]
        last = values[np.nonzero(temps == high)[0][0]]
    except IndexError:
        raise MeasureError(f"the trim points {low} and {high} C are not in the sweep") from None
    if first == last:
        raise MeasureError("the chord is flat")
    read = low + (values - first) * (high - low) / (last - first)
    return float(np.max(np.abs(read - temps)))


def tc1_ppm(temps, values, at=27.0):
    """Slope of the best-fit quadratic at one temperature, relative to its value there, in ppm/K."""
    temps, values = _line_input(temps, values)
    curve = np.polyfit(temps - at, values, 2)
    if curve[2] == 0:
        raise MeasureError("the value is zero at the reference temperature")
    return float(curve[1] / curve[2] * 1e6)


def main_guard(function):
    """Run a post script's main, and turn a failed measurement into a non-zero exit."""
    try:
        function()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")
