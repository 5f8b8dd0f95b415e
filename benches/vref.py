"""Threshold reference: value at 27 C, best-fit TC, shape, supply sensitivity and the CTAT diode's V_DS."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, best_line, figure, main_guard, read_points, read_wrdata  # noqa: E402

SUPPLIES = (1.08, 1.2, 1.32)
SENSITIVITY_TEMPS = (-40.0, 27.0, 85.0)
BOLTZMANN_Q = 8.617333e-5  # V/K
KELVIN = 273.15
OP_AGREEMENT_MV = 0.1  # the sweep's point at the corner temperature against the operating point


def line_shape(temps, values, at=27.0, low=-40.0, high=85.0):
    """(value at `at`, TC of the best-fit line in ppm/K, largest departure from that line as a share of the value in %)."""
    slope, offset, curve = best_line(temps, values, low, high)
    value = float(curve(at))
    if not value > 0:
        raise MeasureError(f"vref is {value:g} V at {at:g} C")
    grid = np.linspace(low, high, int(round((high - low) * 10)) + 1)
    shape = np.max(np.abs(curve(grid) - (slope * grid + offset)))
    return value, slope / (slope * at + offset) * 1e6, float(100 * shape / value)


def supply_sensitivity(low, high, span=SUPPLIES[-1] - SUPPLIES[0]):
    """Change from the lowest to the highest supply over the mean of the two, in %/V."""
    if not (low > 0 and high > 0):
        raise MeasureError("vref is not positive at both ends of the supply range")
    return 100 * (high - low) / ((high + low) / 2) / span


def sweeps(folder, log):
    """{supply: (temperatures, vref, ctat)} from the three sweeps, ascending in temperature."""
    table = read_points(log, ("supply", "op_vref_mv"))
    if [point["supply"] for point in table] != list(SUPPLIES):
        raise MeasureError(f"the sweeps are not at {SUPPLIES} V")
    found = {}
    for index, point in enumerate(table):
        data = read_wrdata(Path(folder) / f"vref_{index}.dat")
        try:
            order = np.argsort(data["temp-sweep"])
            found[point["supply"]] = tuple(data[name][order] for name in ("temp-sweep", "vref", "ctat"))
        except KeyError as missing:
            raise MeasureError(f"vref_{index}.dat lacks {missing.args[0]}") from None
        found[point["supply"]] += (point["op_vref_mv"],)
    return found


def figures(found, vdd, temp):
    try:
        temps, vref, ctat, op_mv = found[min(found, key=lambda supply: abs(supply - vdd))]
    except ValueError:
        raise MeasureError("no sweep") from None
    if abs(np.interp(temp, temps, vref) * 1e3 - op_mv) > OP_AGREEMENT_MV:
        raise MeasureError(f"the sweep reads {np.interp(temp, temps, vref) * 1e3:g} mV at {temp:g} C, the operating point {op_mv:g} mV")
    value, tc, shape = line_shape(temps, vref)
    result = {"vref_27_mv": value * 1e3, "tc_ppm": tc, "shape_pct": shape,
              "vref_m40_mv": float(np.interp(-40, temps, vref)) * 1e3, "vref_85_mv": float(np.interp(85, temps, vref)) * 1e3}

    low, high = found[SUPPLIES[0]], found[SUPPLIES[-1]]
    result["supply_pct_per_v"] = max((supply_sensitivity(np.interp(at, low[0], low[1]), np.interp(at, high[0], high[1]))
                                      for at in SENSITIVITY_TEMPS), key=abs)
    result["vds_ut_85"] = min(float(np.interp(85, temps, ctat)) / (BOLTZMANN_Q * (85 + KELVIN))
                              for temps, _, ctat, _ in found.values())
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    for name, value in figures(sweeps(folder, log), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])).items():
        figure(name, value)


if __name__ == "__main__":
    main_guard(main)
