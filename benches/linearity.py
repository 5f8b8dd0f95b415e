"""Best-fit residual and two-point chord error of the oscillator frequency over temperature."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, chord_error_c, figure, line_residual_c, main_guard  # noqa: E402

POINT = re.compile(r"(?m)^point_(\d+)_(temp|freq_khz) = ([-+0-9.eE]+)\s*$")


def points(log):
    table = {}
    for index, name, value in POINT.findall(log):
        if (index, name) in table:
            raise MeasureError(f"point {index} has two values of {name}")
        table[index, name] = float(value)
    indices = sorted({int(index) for index, _ in table})
    if not indices or indices != list(range(len(indices))):
        raise MeasureError("the points are missing or not numbered from 0")
    try:
        return [(table[str(i), "temp"], table[str(i), "freq_khz"]) for i in indices]
    except KeyError as missing:
        raise MeasureError(f"point {missing.args[0][0]} lacks {missing.args[0][1]}") from None


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    table = points(path.read_text(errors="replace"))
    temps = [temp for temp, _ in table]
    freqs = [freq for _, freq in table]
    if min(temps) > -40 or max(temps) < 85:
        raise MeasureError("the sweep does not reach both ends of -40 to 85 C")
    figure("residual_c", line_residual_c(temps, freqs))
    figure("chord_c", chord_error_c(temps, freqs))
    figure("freq_m40_khz", freqs[temps.index(min(temps))])
    figure("freq_85_khz", freqs[temps.index(max(temps))])


if __name__ == "__main__":
    main_guard(main)
