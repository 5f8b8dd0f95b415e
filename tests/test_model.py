import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import wiltherm_model as model  # noqa: E402

CHARGE = 1e-12  # C_node V_TH, so that f = I_RAMP / CHARGE with no t_off


def sensor_of(slow_counts, step=1.0, scale=None):
    """A sensor whose slow-mode count is slow_counts(T) at every supply, times scale[supply] if given."""
    temps = np.arange(-40, 85 + step / 2, step)
    window = model.WINDOW_CYCLES["slow"] * model.CLOCK_PERIOD
    scale = scale or {}
    ramp = {vdd: slow_counts(temps) / window * CHARGE * scale.get(vdd, 1.0) for vdd in model.SUPPLIES}
    core = model.Core(temps, ramp, {vdd: values / 2 for vdd, values in ramp.items()})
    oscillator = model.Oscillator({vdd: CHARGE for vdd in model.SUPPLIES}, {vdd: 0.0 for vdd in model.SUPPLIES})
    return model.Sensor(core, oscillator)


# TRIMS
def test_straight_line_trims_to_its_quantisation():
    # 8 counts per kelvin, half a count off the integers: a code is n - 0.5 or n + 0.5, and the
    # worst reading takes the low trim code high and the high one low, 1/(D - 1) of the span with
    # D = 1000 counts between the trim points
    sensor = sensor_of(lambda temps: 8 * (temps + 40) + 3000.5)
    error = model.two_point_error(sensor)
    assert error["line"] == pytest.approx(0, abs=1e-9)
    assert error["supply"] == pytest.approx(0, abs=1e-9)
    assert error["quantisation"] == pytest.approx(125 / 999, rel=1e-6)
    assert error["error"] == pytest.approx(125 / 999, rel=1e-6)


def test_one_point_trim_of_a_line_through_absolute_zero():
    # One count is 1/12 K, and the trim code and the reading each add up to one
    sensor = sensor_of(lambda temps: 12 * (temps + model.KELVIN))
    error = model.one_point_error(sensor)
    assert error["line"] == pytest.approx(0, abs=1e-9)
    assert 1 / 12 < error["error"] < 2.2 / 12


def test_parabola_leaves_its_chord_error():
    # A parabola with 0.6 C of best-fit residual over -40 to 85 C is 0.9 C from its chord at 22.5 C
    slope = 8.0
    bow = 0.9 * slope / 62.5**2
    sensor = sensor_of(lambda temps: slope * (temps + 40) + 3000.5 - bow * (temps + 40) * (temps - 85), step=0.5)
    error = model.two_point_error(sensor)
    assert error["line"] == pytest.approx(0.9, rel=1e-6)
    assert 0.9 < error["error"] <= 0.9 + 2.1 / slope


@pytest.mark.parametrize("low, high", [(1.002, 0.999), (0.999, 1.002)])
def test_supply_part_is_the_worst_supply_in_either_order(low, high):
    # A count 0.2 % high reads 0.2 % of the kelvin span high; the trim is taken at 1.2 V
    sensor = sensor_of(lambda temps: 8 * (temps + model.KELVIN) + 0.5, scale={1.08: low, 1.32: high})
    error = model.two_point_error(sensor)
    worst = max(abs(low - 1), abs(high - 1)) * (85 + model.KELVIN)
    assert error["supply"] == pytest.approx(worst, rel=1e-3)
    assert error["line"] == pytest.approx(0, abs=1e-9)


def test_reading_functions():
    assert model.read_two_point(3000, 3000, 4000) == pytest.approx(-40)
    assert model.read_two_point(3500, 3000, 4000) == pytest.approx(22.5)
    assert model.read_one_point(2000, 2000) == pytest.approx(27)
    assert model.read_one_point(1000, 2000) == pytest.approx((27 + model.KELVIN) / 2 - model.KELVIN)


# STEPS
@pytest.mark.parametrize("cold", [True, False])
def test_coarsest_step_in_either_order(cold):
    # 6 counts per kelvin at one end of the range and 10 elsewhere, in slow mode
    def counts(temps):
        if cold:
            return 10 * temps + 3000.5 + 4 * np.clip(-25 - temps, 0, None)
        return 10 * temps + 3000.5 - 4 * np.clip(temps - 70, 0, None)

    step, temp, _ = model.coarsest_step(sensor_of(counts), "slow")
    assert step == pytest.approx(1 / 6)
    assert (temp < -25) if cold else (temp > 70)
    fast_step, _, _ = model.coarsest_step(sensor_of(counts), "fast")
    assert fast_step == pytest.approx(5 / 6)


def test_coarsest_step_names_its_supply():
    for worst in (1.08, 1.32):
        sensor = sensor_of(lambda temps: 10 * temps + 3000.5, scale={worst: 0.5})
        step, _, vdd = model.coarsest_step(sensor, "slow")
        assert vdd == worst
        assert step == pytest.approx(0.2)


# SUPPLY SENSITIVITY
@pytest.mark.parametrize("cold, hot", [(1.2, -0.6), (0.6, -1.2)])
def test_worst_sensitivity_of_either_sign_in_both_orders(cold, hot):
    percent = {-40.0: cold, 27.0: 0.0, 85.0: hot}

    def scale(vdd):
        return lambda temps: 1 + np.interp(temps, [-40, 27, 85], [percent[-40.0], 0, percent[85.0]]) / 100 * (vdd - 1.2)

    temps = np.arange(-40, 86.0)
    ramp = {vdd: (temps + 300) * 1e-9 * scale(vdd)(temps) for vdd in model.SUPPLIES}
    core = model.Core(temps, ramp, ramp)
    sensor = model.Sensor(core, model.Oscillator({vdd: CHARGE for vdd in model.SUPPLIES}, {vdd: 0.0 for vdd in model.SUPPLIES}))
    assert model.supply_sensitivity(sensor, -40) == pytest.approx(cold, rel=1e-3)
    assert model.supply_sensitivity(sensor, 85) == pytest.approx(hot, rel=1e-3)
    assert abs(model.worst_sensitivity(sensor)) == pytest.approx(1.2, rel=1e-3)


# OSCILLATOR
def test_fit_splits_the_period_in_either_order():
    charge, t_off = 0.95e-12, 40e-9
    runs = [(vdd, current, charge / current + t_off) for vdd in model.SUPPLIES for current in (400e-9, 600e-9)]
    for order in (runs, runs[::-1]):
        oscillator = model.fit_oscillator(order)
        assert oscillator.charge[1.2] == pytest.approx(charge)
        assert oscillator.t_off[1.32] == pytest.approx(t_off)


@pytest.mark.parametrize(
    "runs",
    [
        [(1.08, 4e-7, 2.4e-6), (1.08, 6e-7, 1.6e-6), (1.2, 4e-7, 2.4e-6), (1.2, 6e-7, 1.6e-6), (1.32, 4e-7, 2.4e-6)],
        [(1.08, 4e-7, 2.4e-6), (1.08, 4e-7, 1.6e-6), (1.2, 4e-7, 2.4e-6), (1.2, 6e-7, 1.6e-6), (1.32, 4e-7, 2.4e-6), (1.32, 6e-7, 1.6e-6)],
        [(1.08, 4e-7, 1.6e-6), (1.08, 6e-7, 2.4e-6), (1.2, 4e-7, 2.4e-6), (1.2, 6e-7, 1.6e-6), (1.32, 4e-7, 2.4e-6), (1.32, 6e-7, 1.6e-6)],
        [(1.08, 4e-7, float("nan")), (1.08, 6e-7, 1.6e-6), (1.2, 4e-7, 2.4e-6), (1.2, 6e-7, 1.6e-6), (1.32, 4e-7, 2.4e-6), (1.32, 6e-7, 1.6e-6)],
    ],
)
def test_fit_refuses_missing_or_wrong_runs(runs):
    with pytest.raises(model.ModelError):
        model.fit_oscillator(runs)


def test_core_refuses_gaps_and_missing_supplies():
    temps = np.arange(-40, 86.0)
    good = {vdd: (temps + 300) * 1e-9 for vdd in model.SUPPLIES}
    model.Core(temps, dict(good), dict(good))
    with pytest.raises(model.ModelError):
        model.Core(temps[::2], {vdd: values[::2] for vdd, values in good.items()}, {vdd: values[::2] for vdd, values in good.items()})
    with pytest.raises(model.ModelError):
        model.Core(temps, {1.08: good[1.08], 1.2: good[1.2]}, dict(good))
    with pytest.raises(model.ModelError):
        model.Core(temps[1:], {vdd: values[1:] for vdd, values in good.items()}, {vdd: values[1:] for vdd, values in good.items()})


# CONVERSION TIME
def test_conversion_time_counts_the_controller_cycles():
    # ready 0.15 us after analog_en: the first clk edge after it samples ready
    assert model.controller_cycles(0.15e-6, "fast") == 58 + 2000 + 1
    assert model.controller_cycles(10.5e-6, "slow") == 58 + 10000 + 11
    assert model.conversion_time(0.15e-6, 2.5e-6, "fast") == pytest.approx(2059e-6 + 7.5e-6)
    with pytest.raises(model.ModelError):
        model.controller_cycles(70e-6, "fast")


# NOISE
def test_white_noise_over_a_window():
    # A one-sided white density d averaged over W has an rms of d / sqrt(2 W)
    freqs = np.logspace(-2, 8, 1001)
    density = np.full_like(freqs, 1e-12)
    for window in (2e-3, 10e-3):
        assert model.window_noise(freqs, density, window) == pytest.approx(1e-12 / np.sqrt(2 * window), rel=0.01)
    assert model.window_noise(freqs, density, 0) == pytest.approx(1e-12 * np.sqrt(1e8), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.window_noise(freqs[::-1], density, 2e-3)
    with pytest.raises(model.ModelError):
        model.window_noise(freqs, np.where(freqs > 1e3, np.nan, density), 2e-3)


def test_code_noise_of_a_white_ramp_current():
    sensor = sensor_of(lambda temps: 8 * (temps + model.KELVIN) + 0.5)
    freqs = np.logspace(-2, 8, 1001)
    ramp = float(sensor.core.ramp_current(27, 1.2))
    quiet = (freqs, np.zeros_like(freqs))
    found = model.noise_estimate(sensor, 1.2, 27, (freqs, np.full_like(freqs, 1e-12)), quiet, 20.0)
    count = float(sensor.count(27, 1.2, "slow"))
    assert found["noise_slow_lsb"] == pytest.approx(count * 1e-12 / np.sqrt(2 * 10e-3) / ramp, rel=0.01)
    assert found["noise_slow_c"] == pytest.approx(found["noise_slow_lsb"] / 8, rel=1e-3)
    assert found["noise_fast_lsb"] == pytest.approx(found["noise_slow_lsb"] / 5 * np.sqrt(5), rel=0.01)


# FIGURES
def test_figures_of_the_rows():
    sensor = sensor_of(lambda temps: 8 * (temps + model.KELVIN) + 0.5)
    rows = {"trim2_error_c", "trim1_error_c", "fast_time_ms", "fast_lsb_c", "slow_time_ms", "slow_lsb_c", "freq_error_pct", "freq_pct_per_v"}
    found = model.figures(sensor, 1.2, 27, ready_time=0.15e-6, transistor_frequency=1.0)
    assert rows <= set(found)
    sampled = model.figures(sensor, 1.2, 27)
    assert rows - set(sampled) == {"fast_time_ms", "slow_time_ms", "freq_error_pct"}
    assert sampled["trim2_error_c"] == found["trim2_error_c"]


def test_frequency_error_of_either_sign():
    assert model.frequency_error_pct(101e3, 100e3) == pytest.approx(1.0)
    assert model.frequency_error_pct(98e3, 100e3) == pytest.approx(2.0)
    with pytest.raises(model.ModelError):
        model.frequency_error_pct(100e3, 0.0)


# THRESHOLD REFERENCE
def tied_sensor_of(reference):
    """A sensor with a count of 8 per kelvin at THRESHOLD, whose vref is reference(T) at every supply."""
    sensor = sensor_of(lambda temps: 8 * (temps + model.KELVIN) + 0.5)
    bench = sensor.core
    core = model.Core(bench.temps, dict(bench.ramp), dict(bench.bias), {vdd: reference(bench.temps) for vdd in model.SUPPLIES})
    return model.Sensor(core, sensor.oscillator, tied=True), sensor


def test_tied_at_the_bench_threshold_reads_as_the_bench():
    tied, bench = tied_sensor_of(lambda temps: np.full_like(temps, model.THRESHOLD))
    assert np.allclose(tied.frequency(tied.temps, 1.2), bench.frequency(bench.temps, 1.2))
    assert model.two_point_error(tied) == pytest.approx(model.two_point_error(bench))


def test_tied_at_twice_the_threshold_halves_the_frequency():
    tied, bench = tied_sensor_of(lambda temps: np.full_like(temps, 2 * model.THRESHOLD))
    assert np.allclose(tied.frequency(tied.temps, 1.2), bench.frequency(bench.temps, 1.2) / 2)
    assert model.coarsest_step(tied, "slow")[0] == pytest.approx(2 * model.coarsest_step(bench, "slow")[0], rel=1e-9)


@pytest.mark.parametrize("sign", [-1, 1])
def test_tied_reference_with_a_slope_bends_the_trimmed_reading(sign):
    # f ~ T / (1 + alpha dT) bends the two-point reading by about alpha dT^2 between the trims,
    # 0.39 C at the middle for 100 ppm/K, whichever the sign
    alpha = sign * 100e-6
    tied, _ = tied_sensor_of(lambda temps: model.THRESHOLD * (1 + alpha * (temps - 22.5)))
    error = model.two_point_error(tied)
    assert 0.3 < error["line"] < 0.5


def test_figures_hold_the_tied_rows_only_with_a_reference():
    tied, bench = tied_sensor_of(lambda temps: np.full_like(temps, model.THRESHOLD))
    with_reference = model.figures(model.Sensor(tied.core, tied.oscillator), 1.2, 27.0)
    assert with_reference["trim2_vref_error_c"] == pytest.approx(with_reference["trim2_error_c"])
    assert with_reference["freq_27_vref_khz"] == pytest.approx(with_reference["freq_27_khz"])
    assert "trim2_vref_error_c" not in model.figures(bench, 1.2, 27.0)


def test_reference_that_is_missing_or_garbled_fails():
    _, bench = tied_sensor_of(lambda temps: np.full_like(temps, model.THRESHOLD))
    with pytest.raises(model.ModelError):
        model.Sensor(bench.core, bench.oscillator, tied=True).frequency(27.0, 1.2)
    core = bench.core
    with pytest.raises(model.ModelError):
        model.Core(core.temps, dict(core.ramp), dict(core.bias), {1.2: np.full_like(core.temps, model.THRESHOLD)})
    with pytest.raises(model.ModelError):
        model.Core(core.temps, dict(core.ramp), dict(core.bias), {vdd: np.full(3, model.THRESHOLD) for vdd in model.SUPPLIES})
