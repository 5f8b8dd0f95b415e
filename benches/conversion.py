"""Codes of whole-circuit conversions against the oscillator edges counted in their windows.

    python3 benches/conversion.py [--settled-from SECONDS] CASE [CASE ...]

The deck writes conv.txt (wrdata with wr_singlescale and wr_vecnames) with time, v(osc),
v(window), v(valid), v(timeout) and code, the sum of the code bits that are above half the
supply, each weighted by its power of two, at each time point. Each CASE names one window, in
the order in which the windows open. A case's code is read at the time point nearest the middle
of the valid pulse that follows its window; a conversion that timed out is not a reading and
counts as code 0.

With --settled-from, the first case is also compared with its window length times the settled
frequency, taken from the oscillator periods between that time and the close of its window.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, count_in_window, figure, main_guard, read_wrdata, rising_edges  # noqa: E402

COLUMNS = ["time", "v(osc)", "v(window)", "v(valid)", "v(timeout)", "code"]
BITS = 16


def windows(time, window, level):
    """(open, close) times of each window, in order; a window still open at the end is an error."""
    opens = rising_edges(time, window, level)
    closes = rising_edges(time, -window, -level)
    if window[0] >= level:
        raise MeasureError("the window is open when the run starts")
    if len(opens) != len(closes) or np.any(closes <= opens) or np.any(opens[1:] <= closes[:-1]):
        raise MeasureError(f"the window opened {len(opens)} and closed {len(closes)} times out of order")
    return list(zip(opens, closes))


def value_at(time, values, at):
    return float(np.interp(at, time, values))


def reading(data, after, level):
    """(code, timed out) from the first valid pulse that starts after the given time."""
    time, valid = data["time"], data["v(valid)"]
    rises = [edge for edge in rising_edges(time, valid, level) if edge > after]
    if not rises:
        raise MeasureError(f"valid did not rise after {after:.6g} s")
    falls = [edge for edge in rising_edges(time, -valid, -level) if edge > rises[0]]
    middle = (rises[0] + (falls[0] if falls else time[-1])) / 2
    nearest = int(np.argmin(np.abs(time - middle)))
    code = float(data["code"][nearest])
    if code != round(code) or not 0 <= code < 1 << BITS:
        raise MeasureError(f"the code column holds {code:g}, not a {BITS}-bit code")
    return int(code), value_at(time, data["v(timeout)"], middle) > level


def conversions(data, cases, supply):
    """{case: (code, edges counted in its window, window length in s)}."""
    level = supply / 2
    found = windows(data["time"], data["v(window)"], level)
    if len(found) != len(cases):
        raise MeasureError(f"{len(cases)} cases named but {len(found)} windows in the run")
    edges = rising_edges(data["time"], data["v(osc)"], level)
    results = {}
    for case, (start, stop) in zip(cases, found):
        code, timed_out = reading(data, stop, level)
        if timed_out:
            print(f"{case}: timeout is high, so the code is not a reading", file=sys.stderr)
            code = 0
        results[case] = (code, count_in_window(edges, start, stop), stop - start)
    return results


def settled_frequency(edges, start, stop):
    """Frequency from the periods between the rising edges in [start, stop)."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} oscillator edges between {start:.6g} and {stop:.6g} s, too few for a frequency")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def arguments(words):
    settled_from = None
    if words[:1] == ["--settled-from"]:
        try:
            settled_from = float(words[1])
        except (IndexError, ValueError):
            raise MeasureError("--settled-from needs a time in seconds") from None
        words = words[2:]
    if not words or len(set(words)) != len(words):
        raise MeasureError("name each case once")
    return settled_from, words


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    settled_from, cases = arguments(sys.argv[1:])
    data = read_wrdata(folder / "conv.txt")
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"conv.txt lacks {', '.join(missing)}")

    results = conversions(data, cases, supply)
    for case, (code, count, length) in results.items():
        figure(f"{case}_code", code)
        figure(f"{case}_count", count)
        figure(f"{case}_freq_khz", count / length / 1e3)
    figure("code_error_lsb", max(abs(code - count) for code, count, _ in results.values()))

    if settled_from is not None:
        level = supply / 2
        start, stop = windows(data["time"], data["v(window)"], level)[0]
        frequency = settled_frequency(rising_edges(data["time"], data["v(osc)"], level), settled_from, stop)
        code = results[cases[0]][0]
        figure("settled_freq_khz", frequency / 1e3)
        figure(f"{cases[0]}_settled_error_lsb", abs(code - frequency * (stop - start)))


if __name__ == "__main__":
    main_guard(main)
