import pytest
from post_script import run_post


def run(folder, log):
    return run_post("trip", folder, log)


def point(index, freq, drift=5.0, start=93.0, mean=93.05):
    fields = {"freq_khz": freq, "drift_ppm": drift, "vr_start_mv": start, "vr_mean_mv": mean}
    return "".join(f"point_{index}_{name} = {value}\n" for name, value in fields.items())


def log(tied=519.0, held=520.0, settled=356.3, held_mean=356.301):
    return f"vref_settled_mv = {settled}\nvref_held_mean_mv = {held_mean}\n" + point(0, tied) + point(1, held)


@pytest.mark.parametrize("tied, held", [(519.0, 520.0), (520.0, 519.0)])
def test_tied_against_held_in_both_orders(tmp_path, tied, held):
    code, figures = run(tmp_path, log(tied, held))
    assert code == 0
    assert figures["trip_pct"] == pytest.approx(100 * (tied / held - 1), rel=1e-5)
    assert figures["freq_tied_khz"] == pytest.approx(tied)
    assert figures["freq_held_khz"] == pytest.approx(held)


def test_held_shift_is_printed(tmp_path):
    code, figures = run(tmp_path, log(settled=356.0, held_mean=356.01))
    assert code == 0
    assert figures["held_shift_pct"] == pytest.approx(100 * 0.01 / 356.0)


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        log().replace("point_1_freq_khz", "point_1_frequency"),
        log().replace("vref_held_mean_mv", "vref_mean_mv"),
        log().replace("point_0_freq_khz = 519.0", "point_0_freq_khz = 5x19.0"),
        log(held_mean=356.4),
        log().replace("point_1_drift_ppm = 5.0", "point_1_drift_ppm = 80.0"),
        log().replace("point_0_vr_start_mv = 93.0", "point_0_vr_start_mv = 80.0"),
        log(held=0.0),
        log() + point(2, 518.0),
    ],
    ids=["missing", "empty", "point_lacks_frequency", "no_held_mean", "garbled", "held_moved", "not_steady", "not_settled", "zero", "three_points"],
)
def test_bad_logs_fail(tmp_path, text):
    code, _ = run(tmp_path, text)
    assert code != 0
