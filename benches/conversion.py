"""Codes of whole-circuit conversions against the oscillator edges counted in their windows.

    python3 benches/conversion.py CASE [CASE ...]

The deck writes conv.txt (wrdata with wr_singlescale and wr_vecnames) with time, v(osc),
v(window), v(valid), v(timeout) and code, the sum of the code bits that are above half the
supply, each weighted by its power of two, at each time point. Each CASE names one window, in
the order in which the windows open. A case's code is read at the time point nearest the middle
of the valid pulse that follows its window; a conversion that timed out is not a reading and
counts as code 0.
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    cases = sys.argv[1:]
    if not cases or len(set(cases)) != len(cases):
        raise MeasureError("name each case once")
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

    if "settled" in results and "ramp" in results:
        _, settled_count, settled_length = results["settled"]
        code, _, length = results["ramp"]
        figure("ramp_settled_error_lsb", abs(code - settled_count / settled_length * length))


if __name__ == "__main__":
    main_guard(main)
