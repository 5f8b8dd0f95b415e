"""Code of a whole-circuit conversion against the oscillator edges counted in its window."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, count_in_window, figure, main_guard, read_wrdata, rising_edges  # noqa: E402

NUMBER = r"([-+0-9.eE]+)"


def logged(log, case, name):
    found = re.findall(rf"(?m)^{case}_{name} = {NUMBER}\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"run.log has {len(found)} lines for {case}_{name}, not one")
    return float(found[0])


def window_edges(time, window, level):
    opens = rising_edges(time, window, level)
    closes = rising_edges(time, -window, -level)
    if len(opens) != 1 or len(closes) != 1 or not closes[0] > opens[0]:
        raise MeasureError(f"the window opened {len(opens)} and closed {len(closes)} times")
    return opens[0], closes[0]


def conversion(folder, case, supply):
    """(code, edges counted in the window, window length in s) of one case, with valid checked."""
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    code = logged(log, case, "code")
    valid = logged(log, case, "valid")
    timeout = logged(log, case, "timeout")
    data = read_wrdata(folder / f"{case}.txt")
    for name in ("time", "v(osc)", "v(window)"):
        if name not in data:
            raise MeasureError(f"{case}.txt has no column {name}")
    start, stop = window_edges(data["time"], data["v(window)"], supply / 2)
    count = count_in_window(rising_edges(data["time"], data["v(osc)"], supply / 2), start, stop)
    if valid != 1 or timeout != 0:
        print(f"{case}: valid {valid:g}, timeout {timeout:g}, so the code is not a reading", file=sys.stderr)
        code = 0.0
    return code, count, stop - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    cases = sys.argv[1:]
    if not cases:
        raise MeasureError("name the cases to read")

    results = {case: conversion(folder, case, supply) for case in cases}
    for case, (code, count, length) in results.items():
        figure(f"{case}_count", count)
        figure(f"{case}_freq_khz", count / length / 1e3)
    figure("code_error_lsb", max(abs(code - count) for code, count, _ in results.values()))

    if "settled" in results and "ramp" in results:
        _, settled_count, settled_length = results["settled"]
        code, _, length = results["ramp"]
        figure("ramp_settled_error_lsb", abs(code - settled_count / settled_length * length))


if __name__ == "__main__":
    main_guard(main)
