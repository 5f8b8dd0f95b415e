"""Frequency at 27 C from the osc bench's one point, once its core started settled and its period is steady."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, check_settled_start, check_steady, figure, main_guard, read_points  # noqa: E402

FIELDS = ("freq_khz", "drift_ppm", "vr_start_mv", "vr_mean_mv")


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    table = read_points(path.read_text(errors="replace"), FIELDS)
    if len(table) != 1:
        raise MeasureError(f"the osc bench runs one point, and its log holds {len(table)}")
    check_settled_start(table)
    check_steady(table)
    if not table[0]["freq_khz"] > 0:
        raise MeasureError("the frequency is not positive")
    figure("freq_khz", table[0]["freq_khz"])


if __name__ == "__main__":
    main_guard(main)
