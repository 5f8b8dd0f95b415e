"""Best-fit residual and two-point chord error of the oscillator frequency over temperature."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, chord_error_c, figure, line_residual_c, main_guard, read_points  # noqa: E402


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    table = read_points(path.read_text(errors="replace"), ("temp", "freq_khz"))
    temps = [point["temp"] for point in table]
    freqs = [point["freq_khz"] for point in table]
    if min(temps) > -40 or max(temps) < 85:
        raise MeasureError("the sweep does not reach both ends of -40 to 85 C")
    figure("residual_c", line_residual_c(temps, freqs))
    figure("chord_c", chord_error_c(temps, freqs))
    figure("freq_m40_khz", freqs[temps.index(min(temps))])
    figure("freq_85_khz", freqs[temps.index(max(temps))])


if __name__ == "__main__":
    main_guard(main)
