"""Best-fit residual and two-point chord error of the oscillator frequency over temperature.

    python3 benches/linearity.py         the linearity bench, which also measures each reset
    python3 benches/linearity.py trim    the trim bench, frequencies only
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (  # noqa: E402
    MeasureError,
    check_settled_start,
    check_steady,
    chord_error_c,
    figure,
    line_residual_c,
    main_guard,
    read_points,
    spline,
)

FIELDS = ("temp", "freq_khz", "drift_ppm", "vr_start_mv", "vr_mean_mv")
RESET_FIELDS = ("toff_ns", "ramp_left_mv")


def point_at(temps, values, temp):
    found = np.nonzero(temps == temp)[0]
    if len(found) == 0:
        raise MeasureError(f"the sweep has no point at {temp:g} C")
    return values[found[0]]


def toff_fixed_share(temps, freqs, toffs, at=27.0):
    """Offset b of t_off = k t_charge + b over the points, as a percentage of the period at one temperature."""
    periods = 1 / freqs
    charges = periods - toffs
    if np.ptp(charges) <= 1e-6 * np.mean(charges):
        raise MeasureError("the charging time does not change over the sweep, so t_off can't be split")
    _, offset = np.polyfit(charges, toffs, 1)
    if not np.min(temps) <= at <= np.max(temps):
        raise MeasureError(f"{at:g} C is outside the sweep")
    return float(100 * offset * spline(temps, freqs)(at))


def main():
    trim = sys.argv[1:] == ["trim"]
    if sys.argv[1:] and not trim:
        raise MeasureError(f"unknown arguments {sys.argv[1:]}")
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    table = read_points(path.read_text(errors="replace"), FIELDS if trim else FIELDS + RESET_FIELDS)
    check_settled_start(table)
    check_steady(table)
    temps = np.array([point["temp"] for point in table])
    freqs = np.array([point["freq_khz"] for point in table])
    if np.any(freqs <= 0):
        raise MeasureError("a frequency is not positive")

    figure("residual_c", line_residual_c(temps, freqs))
    figure("chord_c", chord_error_c(temps, freqs))
    figure("freq_m40_khz", point_at(temps, freqs, -40))
    figure("freq_85_khz", point_at(temps, freqs, 85))
    if trim:
        figure("freq_27_khz", point_at(temps, freqs, 27))
        return

    # RESET
    toffs = np.array([point["toff_ns"] for point in table])
    if np.any(toffs <= 0):
        raise MeasureError("an off-time is not positive")
    figure("toff_fixed_share_27", toff_fixed_share(temps, freqs * 1e3, toffs * 1e-9))
    figure("ramp_left_mv_85", abs(point_at(temps, np.array([point["ramp_left_mv"] for point in table]), 85)))


if __name__ == "__main__":
    main_guard(main)
