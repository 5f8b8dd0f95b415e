import pytest
from post_script import run_post


def run(folder, log):
    return run_post("osc", folder, log)


def point(freq=528.6, drift=5.0, start=93.0, mean=93.05, index=0):
    fields = {"freq_khz": freq, "drift_ppm": drift, "vr_start_mv": start, "vr_mean_mv": mean}
    return "".join(f"point_{index}_{name} = {value}\n" for name, value in fields.items())


def test_settled_point_gives_its_frequency(tmp_path):
    code, figures = run(tmp_path, "toff_share_27 = 7.0\n" + point(freq=432.25))
    assert code == 0
    assert figures == {"freq_khz": pytest.approx(432.25)}


@pytest.mark.parametrize(
    "changes",
    [
        {"start": 90.0},  # started 3% low
        {"start": 96.0},  # started 3% high
        {"start": 0.01, "mean": 0.01},  # core at zero current
        {"drift": 45.0},  # period still falling
        {"drift": -45.0},  # period still rising
        {"freq": -528.6},
    ],
)
def test_unsettled_or_stopped_point_fails(tmp_path, changes):
    code, figures = run(tmp_path, point(**changes))
    assert code != 0
    assert "freq_khz" not in figures


@pytest.mark.parametrize(
    "log",
    [
        None,  # no log
        "",  # the run printed no point
        point().replace("vr_mean_mv", "vr_mea"),  # a field garbled
        point().replace("528.6", "5x8.6"),  # a value garbled
        point() + point(index=1),  # two points where the bench runs one
    ],
)
def test_missing_or_garbled_log_fails(tmp_path, log):
    code, _ = run(tmp_path, log)
    assert code != 0
