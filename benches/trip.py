"""Trip disturbance: frequency with vth tied to vref against vth held at vref's settled value."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, check_settled_start, check_steady, figure, main_guard, read_points, read_values  # noqa: E402

FIELDS = ("freq_khz", "drift_ppm", "vr_start_mv", "vr_mean_mv")
HELD_SHIFT_LIMIT_PCT = 0.005  # a tenth of the row's limit


def disturbance_pct(table):
    """Frequency of the tied copy (point 0) over that of the held copy (point 1), less one, in %."""
    if len(table) != 2:
        raise MeasureError(f"the trip bench runs two copies, and its log holds {len(table)}")
    check_settled_start(table)
    check_steady(table)
    tied, held = (point["freq_khz"] for point in table)
    if not (tied > 0 and held > 0):
        raise MeasureError("a frequency is not positive")
    return 100 * (tied / held - 1)


def held_shift_pct(log):
    """How far the held copy's mean vref moved between the run that set vthsource and the measured run, in %."""
    found = read_values(log, ("vref_settled_mv", "vref_held_mean_mv"))
    if not found["vref_settled_mv"] > 0:
        raise MeasureError("the settled vref is not positive")
    shift = 100 * (found["vref_held_mean_mv"] / found["vref_settled_mv"] - 1)
    if abs(shift) > HELD_SHIFT_LIMIT_PCT:
        raise MeasureError(f"the held copy's vref moved by {shift:g}% after vthsource was set")
    return shift


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    log = path.read_text(errors="replace")
    table = read_points(log, FIELDS)
    figure("trip_pct", disturbance_pct(table))
    figure("held_shift_pct", held_shift_pct(log))
    figure("freq_tied_khz", table[0]["freq_khz"])
    figure("freq_held_khz", table[1]["freq_khz"])


if __name__ == "__main__":
    main_guard(main)
