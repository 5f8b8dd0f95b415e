"""Supply sensitivity of the oscillator frequency over 1.08 to 1.32 V, at each temperature."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, check_settled_start, check_steady, figure, main_guard, read_points  # noqa: E402

LOW, HIGH = 1.08, 1.32


def sensitivities(table):
    """{temperature: %/V} from the frequencies at the two ends of the supply range, relative to their mean."""
    found = {}
    for point in table:
        key = (point["temp"], point["vdd"])
        if key in found:
            raise MeasureError(f"{key[1]} V at {key[0]} C is there twice")
        found[key] = point["freq_khz"]
    result = {}
    for temp in sorted({temp for temp, _ in found}):
        try:
            low, high = found[temp, LOW], found[temp, HIGH]
        except KeyError:
            raise MeasureError(f"{temp} C lacks {LOW} V or {HIGH} V") from None
        if not (low > 0 and high > 0):
            raise MeasureError(f"a frequency at {temp} C is not positive")
        result[temp] = 100 * (high - low) / ((high + low) / 2) / (HIGH - LOW)
    return result


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    table = read_points(path.read_text(errors="replace"), ("temp", "vdd", "freq_khz", "drift_ppm", "vr_start_mv", "vr_mean_mv"))
    check_settled_start(table)
    check_steady(table)
    result = sensitivities(table)
    if min(result) > -40 or max(result) < 85:
        raise MeasureError("the runs do not reach both ends of -40 to 85 C")
    for temp, value in result.items():
        figure(f"pct_per_v_{temp:g}".replace("-", "m"), value)
    figure("freq_pct_per_v", max(abs(value) for value in result.values()))


if __name__ == "__main__":
    main_guard(main)
