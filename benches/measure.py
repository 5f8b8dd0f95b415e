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


VALUE = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$")


def read_values(text, names):
    """The scalars that a deck prints, each once and finite."""
    found = {}
    for name, value in VALUE.findall(text):
        if name in names:
            if name in found:
                raise MeasureError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasureError(f"{name} = {value} is not a number") from None
    for name in names:
        if name not in found or not np.isfinite(found[name]):
            raise MeasureError(f"{name} is missing or not finite")
    return found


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


def spline(temps, values):
    """Not-a-knot cubic spline through the points, as a function of temperature.

    Three points give the parabola through them. Points outside the knots are extrapolated from
    the end pieces.
    """
    temps, values = _line_input(temps, values)
    order = np.argsort(temps)
    knots, values = temps[order], values[order]
    width = np.diff(knots)
    slope = np.diff(values) / width
    count = len(knots)

    # SECOND DERIVATIVES AT THE KNOTS
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    for row in range(1, count - 1):
        matrix[row, row - 1 : row + 2] = width[row - 1], 2 * (width[row - 1] + width[row]), width[row]
        right[row] = 6 * (slope[row] - slope[row - 1])
    if count == 3:
        matrix[0, :2] = 1, -1
        matrix[-1, -2:] = -1, 1
    else:
        matrix[0, :3] = width[1], -(width[0] + width[1]), width[0]
        matrix[-1, -3:] = width[-1], -(width[-2] + width[-1]), width[-2]
    second = np.linalg.solve(matrix, right)

    def evaluate(at):
        at = np.asarray(at, float)
        piece = np.clip(np.searchsorted(knots, at, side="right") - 1, 0, count - 2)
        left, step = knots[piece], width[piece]
        low, high = second[piece], second[piece + 1]
        offset = at - left
        return (
            values[piece]
            + offset * (slope[piece] - step * (2 * low + high) / 6)
            + offset**2 * low / 2
            + offset**3 * (high - low) / (6 * step)
        )

    evaluate.knots = knots
    return evaluate


def _covers(temps, low, high):
    if np.min(temps) > low or np.max(temps) < high:
        raise MeasureError(f"the points do not reach both ends of {low:g} to {high:g} C")


def best_line(temps, values, low=-40.0, high=85.0):
    """Slope and offset of the least-squares line to the spline of the points, every degree of low to high weighted alike."""
    temps, values = _line_input(temps, values)
    _covers(temps, low, high)
    curve = spline(temps, values)

    # Three Gauss-Legendre nodes a piece integrate the spline times a line exactly
    edges = np.unique(np.concatenate(([low, high], curve.knots[(curve.knots > low) & (curve.knots < high)])))
    nodes, weights = np.polynomial.legendre.leggauss(3)
    middle, half = (edges[1:] + edges[:-1]) / 2, np.diff(edges) / 2
    at = (middle[:, None] + half[:, None] * nodes).ravel()
    weight = (half[:, None] * weights).ravel()
    mean_temp = np.sum(weight * at) / np.sum(weight)
    spread = at - mean_temp
    height = curve(at)
    slope = np.sum(weight * spread * height) / np.sum(weight * spread**2)
    offset = np.sum(weight * height) / np.sum(weight) - slope * mean_temp
    return float(slope), float(offset), curve


def line_residual_c(temps, values, low=-40.0, high=85.0, step=0.1):
    """Largest residual of the spline of the points from its best-fit line over low to high, in kelvin of the line's slope."""
    slope, offset, curve = best_line(temps, values, low, high)
    values = np.asarray(values, float)
    if abs(slope) * (high - low) <= 1e-9 * np.max(np.abs(values)):
        raise MeasureError("the line is flat, so no temperature can be read from it")
    grid = np.linspace(low, high, int(round((high - low) / step)) + 1)
    return float(np.max(np.abs(curve(grid) - (slope * grid + offset))) / abs(slope))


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


def check_settled_start(table, tolerance=1e-3, least_mv=10.0):
    """Fail unless each point's core V_R is up at the start and equal to its mean over the measured periods."""
    for index, point in enumerate(table):
        start, mean = point["vr_start_mv"], point["vr_mean_mv"]
        if not mean >= least_mv:
            raise MeasureError(f"point {index}: the core is not running, V_R is {mean:g} mV")
        if not abs(start - mean) <= tolerance * mean:
            raise MeasureError(f"point {index}: the core did not start settled, V_R is {start:g} mV at the start and {mean:g} mV later")


def check_steady(table, limit_ppm=30.0):
    """Fail when the period of a point's first measured half differs from its second's by more than limit_ppm."""
    for index, point in enumerate(table):
        if not abs(point["drift_ppm"]) <= limit_ppm:
            raise MeasureError(f"point {index}: the period still moves by {point['drift_ppm']:g} ppm, so the oscillator has not settled")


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
