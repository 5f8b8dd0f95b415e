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
    uneven = np.array([-40.0, -31.0, 0.0, 52.0, 70.0, 77.5, 85.0])
    assert measure.line_residual_c(uneven, 3.0 - 0.5 * uneven) == pytest.approx(0, abs=1e-9)


SLOPE = 0.2
CURVATURE = 1e-4
HALF_SPAN = 62.5
MIDDLE = 22.5


def parabola(temps):
    return SLOPE * temps + CURVATURE * (temps - MIDDLE) ** 2


@pytest.mark.parametrize(
    "temps",
    [
        np.linspace(-40, 85, 6),
        np.linspace(-40, 85, 26),
        np.array([-40.0, 22.5, 85.0]),
        np.array([-40.0, -20.0, 5.0, 30.0, 50.0, 65.0, 75.0, 80.0, 85.0]),
        np.array([85.0, -40.0, 60.0, -38.0, 10.0]),
    ],
)
def test_parabola_residual_is_that_of_the_continuous_line(temps):
    # The least-squares line of a (T - Tm)^2 over Tm +- h is a h^2 / 3, so the residual is
    # largest at the ends, 2/3 a h^2, on any grid that the spline reproduces a parabola from
    residual = CURVATURE * HALF_SPAN**2 * 2 / 3 / SLOPE
    assert measure.line_residual_c(temps, parabola(temps)) == pytest.approx(residual, rel=1e-9)
    slope, offset, _ = measure.best_line(temps, parabola(temps))
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert offset == pytest.approx(CURVATURE * HALF_SPAN**2 / 3, rel=1e-9)


def test_parabola_chord_error():
    temps = np.linspace(-40, 85, 51)
    chord = CURVATURE * (2 * HALF_SPAN) ** 2 / 4 / SLOPE
    assert measure.chord_error_c(temps, parabola(temps)) == pytest.approx(chord, rel=1e-9)


def test_spline_reproduces_a_cubic_and_passes_its_points():
    temps = np.array([-40.0, -25.0, 10.0, 40.0, 60.0, 85.0])
    cubic = 1.0 + 0.3 * temps - 2e-4 * temps**2 + 3e-6 * temps**3
    curve = measure.spline(temps, cubic)
    fine = np.linspace(-40, 85, 251)
    assert curve(fine) == pytest.approx(1.0 + 0.3 * fine - 2e-4 * fine**2 + 3e-6 * fine**3, abs=1e-9)
    rough = np.cos(temps / 30)
    assert measure.spline(temps, rough)(temps) == pytest.approx(rough, abs=1e-12)


def test_residual_between_points_is_found():
    # A cubic on four uneven points reads the continuous line's residual, stood in for by a dense polyfit
    fine = np.linspace(-40, 85, 125001)

    def cubic(temps):
        return 0.3 * temps + 4e-6 * (temps - 20) ** 3 - 2e-4 * temps**2

    slope, offset = np.polyfit(fine, cubic(fine), 1)
    dense = np.max(np.abs(cubic(fine) - slope * fine - offset)) / slope
    temps = np.array([-40.0, 0.0, 45.0, 85.0])
    assert measure.line_residual_c(temps, cubic(temps)) == pytest.approx(dense, rel=1e-4)

    # a (u^4 - 1.2 h^2 u^2) has no residual at the ends and 0.2 a h^4 at the middle, 22.5 C,
    # where this grid has no point
    def quartic(temps):
        return 0.3 * temps + 1e-8 * ((temps - MIDDLE) ** 4 - 1.2 * HALF_SPAN**2 * (temps - MIDDLE) ** 2)

    temps = np.array([-40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 35.0, 45.0, 55.0, 65.0, 75.0, 85.0])
    residual = 0.2 * 1e-8 * HALF_SPAN**4 / 0.3
    assert measure.line_residual_c(temps, quartic(temps)) == pytest.approx(residual, rel=0.02)
    slope, offset = np.polyfit(fine, quartic(fine), 1)
    assert np.max(np.abs(quartic(temps) - slope * temps - offset)) / slope < 0.8 * residual


def test_residual_is_the_worst_of_either_sign():
    # A bump up at the cold end and one down at the hot end leave the same slope, so unequal
    # pairs of them read the same in both orders
    temps = np.linspace(-40, 85, 11)
    line = 0.5 * temps

    def bumped(cold, hot):
        values = line.copy()
        values[1] += cold
        values[-2] -= hot
        return values

    first = measure.line_residual_c(temps, bumped(0.3, 0.1))
    assert measure.line_residual_c(temps, bumped(0.1, 0.3)) == pytest.approx(first, rel=1e-9)
    assert measure.line_residual_c(temps, bumped(0.3, 0.0)) == pytest.approx(measure.line_residual_c(temps, bumped(0.0, 0.3)), rel=1e-9)
    assert 0.5 * 0.3 / 0.5 < first < 1.2 * 0.3 / 0.5
    assert measure.line_residual_c(temps, bumped(0.3, 0.6)) > first


def test_residual_needs_both_ends():
    temps = np.array([-40.0, 0.0, 40.0, 80.0])
    with pytest.raises(measure.MeasureError):
        measure.line_residual_c(temps, temps)
    with pytest.raises(measure.MeasureError):
        measure.line_residual_c(temps + 5, temps)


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
