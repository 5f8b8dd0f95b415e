import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def test_rising_edges_of_square_wave():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where((time * 1e6) % 2 < 1, 0.0, 1.2)
    edges = measure.rising_edges(time, value, 0.6)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(1e-6, abs=2e-9)
    assert np.diff(edges) == pytest.approx(np.full(4, 2e-6), abs=2e-9)


def test_falling_edges_are_not_counted():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([1.2, 0.0, 0.0, 1.2])
    edges = measure.rising_edges(time, value, 0.6)
    assert edges == pytest.approx([2.5])


def test_rising_edges_reject_garbled_waveforms():
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([1.0, 0.0, 2.0], [0.0, 1.0, 0.0], 0.5)


def test_count_in_window():
    edges = np.arange(0.5, 100.0, 1.0)
    assert measure.count_in_window(edges, 10.0, 30.0) == 20
    assert measure.count_in_window(edges, 10.0, 70.0) == 60
    with pytest.raises(measure.MeasureError):
        measure.count_in_window(edges, 30.0, 10.0)


def test_straight_line_has_no_residual():
    temps = np.linspace(-40, 85, 11)
    assert measure.line_residual_c(temps, 3.0 + 0.5 * temps) == pytest.approx(0, abs=1e-9)
    assert measure.chord_error_c(temps, 3.0 - 0.5 * temps) == pytest.approx(0, abs=1e-9)


def test_parabola_residual_and_chord_error():
    # A parabola over a span L with curvature a: the chord error is a L^2 / 4, and the least-squares residual
    # of evenly spaced points is two thirds of it, at the ends of the range.
    temps = np.linspace(-40, 85, 126)
    span = 125.0
    curvature = 1e-4
    slope = 0.2
    values = slope * temps + curvature * (temps - 22.5) ** 2
    chord = curvature * span**2 / 4 / slope
    assert measure.chord_error_c(temps, values) == pytest.approx(chord, rel=0.02)
    assert measure.line_residual_c(temps, values) == pytest.approx(chord * 2 / 3, rel=0.02)


def test_residual_is_the_worst_of_either_sign():
    temps = np.array([-40.0, 0.0, 40.0, 85.0])
    line = 1.0 * temps
    up, down = line.copy(), line.copy()
    up[1] += 0.6
    down[2] -= 0.6
    assert measure.line_residual_c(temps, up) == pytest.approx(measure.line_residual_c(temps, down), rel=0.3)
    bigger = up.copy()
    bigger[2] -= 1.2
    assert measure.line_residual_c(temps, bigger) > measure.line_residual_c(temps, up)


def test_chord_error_picks_the_worst_in_both_orders():
    temps = np.array([-40.0, 0.0, 40.0, 85.0])
    first = temps + np.array([0.0, 0.3, -0.9, 0.0])
    second = temps + np.array([0.0, -0.9, 0.3, 0.0])
    assert measure.chord_error_c(temps, first) == pytest.approx(0.9)
    assert measure.chord_error_c(temps, second) == pytest.approx(0.9)


def test_chord_needs_its_trim_points():
    with pytest.raises(measure.MeasureError):
        measure.chord_error_c([-30.0, 0.0, 85.0], [1.0, 2.0, 3.0])


def test_line_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.line_residual_c([0.0, 1.0], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.line_residual_c([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0])
    with pytest.raises(measure.MeasureError):
        measure.line_residual_c([0.0, 1.0, 2.0], [1.0, 1.0, 1.0])


def test_tc1_of_a_known_resistor():
    temps = np.linspace(-40, 85, 26)
    resistance = 1000.0 * (1 + 170e-6 * (temps - 27) + 0.4e-6 * (temps - 27) ** 2)
    assert measure.tc1_ppm(temps, resistance) == pytest.approx(170, rel=1e-3)
    falling = 1000.0 * (1 - 2300e-6 * (temps - 27))
    assert measure.tc1_ppm(temps, falling) == pytest.approx(-2300, rel=1e-3)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(osc)\n 0.0 0.0\n 1e-6 1.2\n")
    data = measure.read_wrdata(path)
    assert data["v(osc)"] == pytest.approx([0.0, 1.2])
    assert data["time"] == pytest.approx([0.0, 1e-6])


def test_read_wrdata_fails_on_bad_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(osc)\n 0.0 zero\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(osc)\n 0.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short)


def test_figure_refuses_nan(capsys):
    measure.figure("freq_khz", 500.0)
    assert capsys.readouterr().out.strip() == "freq_khz = 500"
    with pytest.raises(measure.MeasureError):
        measure.figure("freq_khz", float("nan"))
