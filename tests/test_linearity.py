import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "linearity.py"
EVEN = [-40, -27.5, -15, -2.5, 10, 22.5, 35, 47.5, 60, 72.5, 85]
UNEVEN = [-40, -20, 0, 20, 40, 55, 65, 75, 85]


def run(folder, log, *arguments):
    (folder / "run.log").write_text(log)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *arguments], env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def point(index, temp, freq, toff=60.0, left=0.003, start=80.0, mean=80.0, drift=1.0):
    fields = {
        "temp": temp,
        "freq_khz": freq,
        "drift_ppm": drift,
        "toff_ns": toff,
        "ramp_left_mv": left,
        "vr_start_mv": start,
        "vr_mean_mv": mean,
    }
    return "".join(f"point_{index}_{name} = {value}\n" for name, value in fields.items())


def log_of(freqs, temps=EVEN, changes=None):
    """Points in ngspice's print format, with changes = {index: {field: value}}."""
    lines = []
    for index, (temp, freq) in enumerate(zip(temps, freqs)):
        lines.append(point(index, temp, freq, **(changes or {}).get(index, {})))
    return "".join(lines)


def test_proportional_to_absolute_temperature(tmp_path):
    freqs = [500 * (t + 273.15) / 300.15 for t in EVEN]
    code, figures = run(tmp_path, log_of(freqs))
    assert code == 0
    assert figures["residual_c"] == pytest.approx(0, abs=1e-6)
    assert figures["chord_c"] == pytest.approx(0, abs=1e-6)
    assert figures["freq_m40_khz"] == pytest.approx(500 * 233.15 / 300.15)
    assert figures["freq_85_khz"] == pytest.approx(500 * 358.15 / 300.15)


@pytest.mark.parametrize("temps", [EVEN, UNEVEN])
def test_parabola_reads_the_continuous_residual(tmp_path, temps):
    # f = a (T - 22.5)^2 + s T: the least-squares line over -40 to 85 C leaves 2/3 a h^2 at
    # the ends, h = 62.5 C, which is 0.5208 C for a = 2e-4 kHz/K^2 and s = 1 kHz/K
    freqs = [400 + 1.0 * t + 2e-4 * (t - 22.5) ** 2 for t in temps]
    code, figures = run(tmp_path, log_of(freqs, temps))
    assert code == 0
    assert figures["residual_c"] == pytest.approx(2e-4 * 62.5**2 * 2 / 3, rel=1e-5)
    assert figures["chord_c"] == pytest.approx(2e-4 * 62.5**2, rel=0.01)


def test_cold_and_hot_errors_read_alike_in_both_orders(tmp_path):
    # A bump up near the cold end and one down near the hot end leave the slope alone, so the
    # pair read the same whichever is the larger
    def bumped(cold, hot):
        freqs = [400 + 1.0 * t for t in EVEN]
        freqs[1] += cold
        freqs[-2] -= hot
        return run(tmp_path, log_of(freqs))[1]

    first, second = bumped(0.5, 0.2), bumped(0.2, 0.5)
    assert first["residual_c"] == pytest.approx(second["residual_c"], rel=1e-6)
    assert 0.3 < first["residual_c"] < 0.6
    assert first["chord_c"] == pytest.approx(0.5, rel=1e-3)
    assert second["chord_c"] == pytest.approx(0.5, rel=1e-3)
    assert bumped(1.0, 0.2)["residual_c"] > first["residual_c"]


def test_fixed_part_of_the_off_time(tmp_path):
    # t_off = 0.05 t_charge + 30 ns, and 27 C lies between points, where the frequency is 427 kHz
    freqs = [400 + 1.0 * t for t in UNEVEN]
    changes = {}
    for index, freq in enumerate(freqs):
        period_ns = 1e6 / freq
        changes[index] = {"toff": (0.05 * period_ns + 30) / 1.05, "left": -0.002 if UNEVEN[index] == 85 else 0.5}
    code, figures = run(tmp_path, log_of(freqs, UNEVEN, changes))
    assert code == 0
    assert figures["toff_fixed_share_27"] == pytest.approx(100 * 30e-9 * 427e3, rel=1e-6)
    assert figures["ramp_left_mv_85"] == pytest.approx(0.002)


def test_a_sweep_with_a_slower_reset_reads_a_larger_share(tmp_path):
    freqs = [400 + 1.0 * t for t in UNEVEN]
    small = {index: {"toff": 0.05e6 / freq + 20} for index, freq in enumerate(freqs)}
    large = {index: {"toff": 0.05e6 / freq + 40} for index, freq in enumerate(freqs)}
    assert run(tmp_path, log_of(freqs, UNEVEN, small))[1]["toff_fixed_share_27"] < run(tmp_path, log_of(freqs, UNEVEN, large))[1]["toff_fixed_share_27"]


def test_missing_repeated_or_garbled_points_fail(tmp_path):
    freqs = [400 + 1.0 * t for t in EVEN]
    assert run(tmp_path, log_of(freqs))[0] == 0
    assert run(tmp_path, "")[0] != 0
    assert run(tmp_path, log_of(freqs[:-1], EVEN[:-1]))[0] != 0
    assert run(tmp_path, log_of(freqs[1:], EVEN[1:]))[0] != 0
    assert run(tmp_path, log_of(freqs).replace("point_3_freq_khz", "point_3_freq"))[0] != 0
    assert run(tmp_path, log_of(freqs).replace("point_3_toff_ns", "point_3_toff"))[0] != 0
    assert run(tmp_path, log_of(freqs).replace("point_4_", "point_40_"))[0] != 0
    assert run(tmp_path, log_of(freqs) + "point_3_temp = 5\n")[0] != 0
    assert run(tmp_path, log_of(freqs, EVEN[:3] + [EVEN[2]] + EVEN[4:]))[0] != 0
    assert run(tmp_path, log_of(freqs).replace("= 410.0", "= nan"))[0] != 0
    assert run(tmp_path, log_of(freqs).replace("= 410.0", "= 4x0"))[0] != 0


def test_start_that_is_not_settled_fails(tmp_path):
    freqs = [400 + 1.0 * t for t in EVEN]
    assert run(tmp_path, log_of(freqs, changes={4: {"start": 80.07}}))[0] == 0
    assert run(tmp_path, log_of(freqs, changes={4: {"start": 0.0}}))[0] != 0
    assert run(tmp_path, log_of(freqs, changes={4: {"start": 80.2}}))[0] != 0
    assert run(tmp_path, log_of(freqs, changes={4: {"start": 79.8}}))[0] != 0
    assert run(tmp_path, log_of(freqs, changes={4: {"start": 0.0, "mean": 0.0}}))[0] != 0


def test_oscillator_that_has_not_settled_fails(tmp_path):
    freqs = [400 + 1.0 * t for t in EVEN]
    assert run(tmp_path, log_of(freqs, changes={2: {"drift": -25.0}}))[0] == 0
    assert run(tmp_path, log_of(freqs, changes={2: {"drift": 45.0}}))[0] != 0
    assert run(tmp_path, log_of(freqs, changes={2: {"drift": -45.0}}))[0] != 0


def test_trim_points(tmp_path):
    temps = [-40, 27, 85]
    log = "".join(
        f"point_{i}_temp = {t}\npoint_{i}_freq_khz = {400 + t}\npoint_{i}_drift_ppm = 2\n"
        f"point_{i}_vr_start_mv = 80\npoint_{i}_vr_mean_mv = 80\n"
        for i, t in enumerate(temps)
    )
    code, figures = run(tmp_path, log, "trim")
    assert code == 0
    assert figures["chord_c"] == pytest.approx(0, abs=1e-9)
    assert figures["freq_85_khz"] == pytest.approx(485)
    assert figures["freq_27_khz"] == pytest.approx(427)
    assert "toff_fixed_share_27" not in figures
    assert run(tmp_path, log)[0] != 0
    assert run(tmp_path, log.replace("point_1_vr_start_mv = 80", "point_1_vr_start_mv = 0"), "trim")[0] != 0
    assert run(tmp_path, log, "frequencies")[0] != 0


def test_points_as_ngspice_prints_them(tmp_path):
    # The fast corner's sweep on the extracted core with 8 um pair units, four periods a point
    log = (Path(__file__).parent / "cases" / "linearity" / "fast.log").read_text()
    code, figures = run(tmp_path, log)
    assert code == 0
    assert figures["residual_c"] == pytest.approx(0.797355, abs=1e-6)
    assert figures["freq_m40_khz"] == pytest.approx(510.759, abs=1e-3)
    assert figures["ramp_left_mv_85"] == pytest.approx(0.0102341, rel=1e-5)
    dead = re.sub(r"(?m)^point_2_vr_start_mv = .*$", "point_2_vr_start_mv = 0.0000000000e+00", log)
    assert dead != log
    assert run(tmp_path, dead)[0] != 0
