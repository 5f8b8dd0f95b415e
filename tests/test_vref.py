import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vref  # noqa: E402
from measure import MeasureError  # noqa: E402

TEMPS = np.arange(-40.0, 86.0, 1.0)


def write_sweeps(folder, shape=lambda temps, supply: 0.35 + 0.0 * temps, ctat=0.25, op=None):
    """Three sweeps from the hot end, as the deck writes them, and the log with each operating point."""
    log = ""
    for index, supply in enumerate(vref.SUPPLIES):
        temps = TEMPS[::-1]
        values = shape(temps, supply)
        lines = ["temp-sweep vref ctat"] + [f"{t:.6e} {v:.9e} {ctat:.6e}" for t, v in zip(temps, values)]
        (folder / f"vref_{index}.dat").write_text("\n".join(lines) + "\n")
        at_op = op if op is not None else 1e3 * float(shape(np.array([27.0]), supply)[0])
        log += f"point_{index}_supply = {supply}\npoint_{index}_op_vref_mv = {at_op}\n"
    return log


def figures_of(folder, log, vdd=1.2, temp=27.0):
    return vref.figures(vref.sweeps(folder, log), vdd, temp)


def test_straight_line_gives_its_tc_and_no_shape(tmp_path):
    # 0.35 V at 27 C rising 35 uV/K is 100 ppm/K
    log = write_sweeps(tmp_path, lambda temps, supply: 0.35 + 35e-6 * (temps - 27))
    found = figures_of(tmp_path, log)
    assert found["vref_27_mv"] == pytest.approx(350.0, rel=1e-6)
    assert found["tc_ppm"] == pytest.approx(100.0, rel=1e-4)
    assert found["shape_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["vref_m40_mv"] == pytest.approx(350 - 35e-3 * 67)


def test_parabola_gives_its_shape(tmp_path):
    # A parabola through zero at both ends, 0.35 mV deep at 22.5 C, is 2/3 of that from its best line
    # at the middle and 1/3 at the ends, so 0.0667 % of 0.35 V
    depth = 0.35e-3
    log = write_sweeps(tmp_path, lambda temps, supply: 0.35 - depth * (1 - ((temps - 22.5) / 62.5) ** 2))
    found = figures_of(tmp_path, log)
    assert found["shape_pct"] == pytest.approx(100 * 2 / 3 * depth / found["vref_27_mv"] * 1e3, rel=1e-3)


@pytest.mark.parametrize("sign", [-1, 1])
def test_supply_sensitivity_of_either_sign(tmp_path, sign):
    # 1 mV more at 1.32 V than at 1.08 V, over 0.35 V and 0.24 V
    log = write_sweeps(tmp_path, lambda temps, supply: 0.35 + sign * 1e-3 * (supply - 1.2) / 0.24 + 0.0 * temps)
    found = figures_of(tmp_path, log)
    assert found["supply_pct_per_v"] == pytest.approx(sign * 100 * 1e-3 / 0.35 / 0.24, rel=1e-4)


def test_vds_over_thermal_voltage_at_85_c(tmp_path):
    log = write_sweeps(tmp_path, ctat=0.2)
    assert figures_of(tmp_path, log)["vds_ut_85"] == pytest.approx(0.2 / (8.617333e-5 * 358.15), rel=1e-6)


def test_corner_supply_picks_its_sweep(tmp_path):
    log = write_sweeps(tmp_path, lambda temps, supply: 0.3 + 0.05 * supply + 0.0 * temps)
    assert figures_of(tmp_path, log, vdd=1.08)["vref_27_mv"] == pytest.approx(1e3 * (0.3 + 0.054))
    assert figures_of(tmp_path, log, vdd=1.32)["vref_27_mv"] == pytest.approx(1e3 * (0.3 + 0.066))


@pytest.mark.parametrize(
    "spoil",
    [
        lambda folder, log: ((folder / "vref_1.dat").unlink(), log)[1],
        lambda folder, log: ((folder / "vref_0.dat").write_text((folder / "vref_0.dat").read_text().replace("e-01", "x-01", 1)), log)[1],
        lambda folder, log: ((folder / "vref_2.dat").write_text((folder / "vref_2.dat").read_text().replace("ctat", "vds")), log)[1],
        lambda folder, log: log.replace("point_2_supply = 1.32", "point_2_supply = 1.3"),
        lambda folder, log: log.replace("point_1_op_vref_mv = 350.0", "point_1_op_vref_mv = 352.0"),
        lambda folder, log: "",
    ],
    ids=["missing", "garbled", "renamed", "wrong_supply", "op_disagrees", "empty_log"],
)
def test_bad_inputs_fail(tmp_path, spoil):
    log = spoil(tmp_path, write_sweeps(tmp_path))
    with pytest.raises(MeasureError):
        figures_of(tmp_path, log)
