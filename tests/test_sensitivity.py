import pytest
from post_script import run_post


def run(folder, log):
    return run_post("sensitivity", folder, log)


def log_of(points, start=80.0):
    lines = []
    for index, (temp, vdd, freq) in enumerate(points):
        lines += [f"point_{index}_temp = {temp}", f"point_{index}_vdd = {vdd}", f"point_{index}_freq_khz = {freq}"]
        lines += [f"point_{index}_drift_ppm = 2", f"point_{index}_vr_start_mv = {start}", f"point_{index}_vr_mean_mv = 80"]
    return "\n".join(lines) + "\n"


def test_known_slope(tmp_path):
    # 523.08 kHz at 1.08 V and 525.74 kHz at 1.32 V: 2.11 %/V
    points = [(-40, 1.08, 400), (-40, 1.32, 400), (27, 1.08, 523.08), (27, 1.32, 525.74), (85, 1.08, 600), (85, 1.32, 600)]
    code, figures = run(tmp_path, log_of(points))
    assert code == 0
    assert figures["pct_per_v_27"] == pytest.approx(2.1135, abs=1e-3)
    assert figures["pct_per_v_m40"] == 0
    assert figures["freq_pct_per_v"] == pytest.approx(2.1135, abs=1e-3)


def test_worst_of_either_sign_in_both_orders(tmp_path):
    # -1.2 %/V at -40 C against +0.6 %/V at 85 C, then the other way round
    falling = [(-40, 1.08, 400 * 1.00144), (-40, 1.32, 400 * 0.99856), (27, 1.08, 500), (27, 1.32, 500),
               (85, 1.08, 600 * 0.99928), (85, 1.32, 600 * 1.00072)]
    figures = run(tmp_path, log_of(falling))[1]
    assert figures["pct_per_v_m40"] == pytest.approx(-1.2, abs=1e-3)
    assert figures["freq_pct_per_v"] == pytest.approx(1.2, abs=1e-3)
    rising = [(-40, 1.08, 400 * 0.99928), (-40, 1.32, 400 * 1.00072), (27, 1.08, 500), (27, 1.32, 500),
              (85, 1.08, 600 * 1.00144), (85, 1.32, 600 * 0.99856)]
    figures = run(tmp_path, log_of(rising))[1]
    assert figures["pct_per_v_85"] == pytest.approx(-1.2, abs=1e-3)
    assert figures["freq_pct_per_v"] == pytest.approx(1.2, abs=1e-3)


def test_missing_or_garbled_points_fail(tmp_path):
    good = [(-40, 1.08, 400), (-40, 1.32, 401), (85, 1.08, 600), (85, 1.32, 601)]
    assert run(tmp_path, log_of(good))[0] == 0
    assert run(tmp_path, "")[0] != 0
    assert run(tmp_path, log_of(good[:-1]))[0] != 0
    assert run(tmp_path, log_of(good[:2]))[0] != 0
    assert run(tmp_path, log_of(good).replace("point_2_vdd", "point_2_supply"))[0] != 0
    assert run(tmp_path, log_of(good + [(85, 1.32, 602)]))[0] != 0
    assert run(tmp_path, log_of(good).replace("= 601", "= nan"))[0] != 0


def test_start_that_is_not_settled_fails(tmp_path):
    good = [(-40, 1.08, 400), (-40, 1.32, 401), (85, 1.08, 600), (85, 1.32, 601)]
    assert run(tmp_path, log_of(good, start=80.05))[0] == 0
    assert run(tmp_path, log_of(good, start=0))[0] != 0
    assert run(tmp_path, log_of(good, start=81))[0] != 0
    assert run(tmp_path, log_of(good).replace("point_1_drift_ppm = 2", "point_1_drift_ppm = 90"))[0] != 0
