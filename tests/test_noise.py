import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

CURRENT = 500e-9
NODE = 2.5e-12
CHARGE_TIME = NODE * noise.THRESHOLD / CURRENT  # 1.75 us
PERIOD = CHARGE_TIME / 0.93
STEPS = {"fast": 0.3, "slow": 0.06, "quick": 2.4}
FREQUENCY = np.geomspace(0.1, 1e9, 201)
EULER = 0.5772156649015329


def flat(level):
    return noise.Spectrum(FREQUENCY, np.full_like(FREQUENCY, level))


def flicker(corner_power):
    return noise.Spectrum(FREQUENCY, corner_power / FREQUENCY)


QUIET = flat(1e-40)


def run(ramp=QUIET, threshold=QUIET, current=CURRENT, period=PERIOD, steps=STEPS):
    return noise.estimate(ramp, threshold, period, current, NODE, steps)


def flicker_window(corner_power, duration, lowest=noise.LOWEST):
    """Closed form of the integral of K/f [sin(pi f T) / (pi f)]^2 from lowest up."""
    return corner_power * duration**2 * (math.log(1 / (math.pi * lowest * duration)) + 1.5 - EULER - math.log(2))


# WHITE NOISE
def test_white_ramp_noise_gives_its_known_jitter():
    density = 2e-25  # A^2/Hz, about the core's white floor
    figures = run(ramp=flat(density))
    sigma_q = math.sqrt(density * CHARGE_TIME / 2)
    assert figures["estimated_period_jitter_ramp_ps"] == pytest.approx(sigma_q / CURRENT * 1e12, rel=0.01)
    assert figures["estimated_period_jitter_ps"] == pytest.approx(figures["estimated_period_jitter_ramp_ps"], rel=1e-3)

    # Independent from period to period, so the window's charge error grows as sqrt(N)
    for mode, window in noise.WINDOWS.items():
        periods = window / PERIOD
        expected = math.sqrt(periods) * sigma_q / CURRENT / PERIOD
        assert figures[f"estimated_code_noise_{mode}_ramp_lsb"] == pytest.approx(expected, rel=0.01)
        assert figures[f"estimated_code_noise_{mode}_c"] == pytest.approx(expected * STEPS[mode], rel=0.01)


def test_white_threshold_noise_gives_its_known_jitter():
    density = 1e-17  # V^2/Hz up to 1 GHz, 100 uV rms
    figures = run(threshold=flat(density))
    sigma_v = math.sqrt(density * (1e9 - 0.1))
    slope = CURRENT / NODE
    assert figures["estimated_period_jitter_comparator_ps"] == pytest.approx(sigma_v / slope * 1e12, rel=0.01)
    for mode, window in noise.WINDOWS.items():
        expected = math.sqrt(window / PERIOD) * sigma_v / slope / PERIOD
        assert figures[f"estimated_code_noise_{mode}_comparator_lsb"] == pytest.approx(expected, rel=0.01)


def test_window_of_white_noise_is_half_its_length():
    for duration in (2e-6, 2e-3, 1e-2):
        assert noise.window_variance(flat(3e-25), duration) == pytest.approx(3e-25 * duration / 2, rel=0.005)


# FLICKER NOISE
@pytest.mark.parametrize("duration", [1.75e-6, 250e-6, 2e-3, 10e-3])
def test_flicker_window_matches_its_closed_form(duration):
    assert noise.window_variance(flicker(1e-21), duration) == pytest.approx(flicker_window(1e-21, duration), rel=0.005)


def test_flicker_ramp_noise_adds_up_coherently():
    corner_power = 1e-21  # A^2, S = K / f
    figures = run(ramp=flicker(corner_power))
    duty = CHARGE_TIME / PERIOD
    for mode, window in noise.WINDOWS.items():
        expected = duty * math.sqrt(flicker_window(corner_power, window)) / CURRENT / PERIOD
        assert figures[f"estimated_code_noise_{mode}_ramp_lsb"] == pytest.approx(expected, rel=0.02)

    # Five times the window gives nearly five times the error, where white noise gives sqrt(5)
    ratio = figures["estimated_code_noise_slow_lsb"] / figures["estimated_code_noise_fast_lsb"]
    assert ratio == pytest.approx(math.sqrt(flicker_window(1, 10e-3) / flicker_window(1, 2e-3)), rel=0.02)
    assert ratio > 4


def test_flicker_threshold_noise_adds_up_coherently():
    corner_power = 6e-10  # V^2
    figures = run(threshold=flicker(corner_power))
    slope = CURRENT / NODE
    for mode, window in noise.WINDOWS.items():
        expected = math.sqrt(flicker_window(corner_power, window)) / PERIOD / slope / PERIOD
        assert figures[f"estimated_code_noise_{mode}_comparator_lsb"] == pytest.approx(expected, rel=0.02)


# CURRENT
def test_twice_the_current_cuts_the_jitter_as_expected():
    ramp, threshold = flat(2e-25), flat(1e-17)
    single = run(ramp, threshold)
    double = run(ramp, threshold, current=2 * CURRENT, period=PERIOD / 2)

    # Half the charging time and twice the current: sigma_Q / I falls by 2 sqrt(2), the slope doubles
    ratio_ramp = single["estimated_period_jitter_ramp_ps"] / double["estimated_period_jitter_ramp_ps"]
    ratio_threshold = single["estimated_period_jitter_comparator_ps"] / double["estimated_period_jitter_comparator_ps"]
    assert ratio_ramp == pytest.approx(2 * math.sqrt(2), rel=0.01)
    assert ratio_threshold == pytest.approx(2, rel=0.01)

    # White ramp noise: twice the periods, each a quarter of the charge error in a half period
    assert double["estimated_code_noise_slow_ramp_lsb"] == pytest.approx(single["estimated_code_noise_slow_ramp_lsb"], rel=0.01)


def test_ptat_steps():
    steps = noise.ptat_steps(2e-6, 26.85)
    assert steps["fast"] == pytest.approx(0.3)  # 1000 counts at 300 K
    assert steps["slow"] == pytest.approx(0.06)
    assert steps["quick"] == pytest.approx(2.4)


# INPUTS OF THE ESTIMATE
@pytest.mark.parametrize(
    "changes",
    [
        {"ramp": noise.Spectrum(FREQUENCY[10:], np.full(191, 1e-25))},  # starts at 1 Hz
        {"threshold": noise.Spectrum(FREQUENCY[:120], np.full(120, 1e-17))},  # ends below 100 times f_osc
        {"period": CHARGE_TIME * 0.9},  # shorter than the charging time
        {"current": -CURRENT},
        {"steps": {"fast": 0.3, "slow": 0.06}},  # no quick step
    ],
)
def test_estimate_refuses_bad_inputs(changes):
    with pytest.raises(noise.NoiseError):
        run(**changes)


@pytest.mark.parametrize(
    "frequency, density",
    [
        ([0.1, 1.0, 10.0], [1e-25, math.nan, 1e-25]),
        ([0.1, 1.0, 10.0], [1e-25, 0.0, 1e-25]),
        ([0.1, 10.0, 1.0], [1e-25, 1e-25, 1e-25]),  # not rising
        ([0.1, 1.0], [1e-25, 1e-25, 1e-25]),
        ([0.1], [1e-25]),
    ],
)
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(noise.NoiseError):
        noise.Spectrum(frequency, density)


# DECK RESULTS
def copy_cases(folder, core=True, comparator=True):
    if core:
        shutil.copy(CASES / "noise_core.dat", folder)
        shutil.copy(CASES / "sources.txt", folder / "noise_core_sources.raw")
    if comparator:
        shutil.copy(CASES / "noise_comparator.dat", folder)
        shutil.copy(CASES / "sources.txt", folder / "noise_comparator_sources.raw")


def test_core_results_are_read(tmp_path):
    copy_cases(tmp_path)
    current, node, spectrum = noise.read_core(tmp_path, (CASES / "core.log").read_text())
    assert current == pytest.approx(503.772e-9)
    assert node == pytest.approx(2.62847e-12)
    assert spectrum(1e6) == pytest.approx(4.6876920824e-13**2)


def test_comparator_results_are_read(tmp_path):
    copy_cases(tmp_path)
    spectrum, gain, bandwidth, offset = noise.read_comparator(tmp_path, (CASES / "comparator.log").read_text(), 1.2)
    assert gain == pytest.approx(1.9993057838 / 7.7344612739e-05)
    assert 1e5 < bandwidth < 1e6
    assert offset == pytest.approx(-0.560618e-3)
    assert spectrum(0.1) == pytest.approx(7.7344612739e-05**2)


def test_single_pole_bandwidth(tmp_path):
    copy_cases(tmp_path)
    frequency = np.geomspace(0.1, 1e9, 201)
    gain = 25000 / np.sqrt(1 + (frequency / 7.3e5) ** 2)
    inoise = np.full_like(frequency, 9e-8)
    rows = "".join(f" {f:.10e}  {g * n:.10e}  {n:.10e}\n" for f, g, n in zip(frequency, gain, inoise))
    (tmp_path / "noise_comparator.dat").write_text(" frequency onoise_spectrum inoise_spectrum\n" + rows)
    _, _, bandwidth, _ = noise.read_comparator(tmp_path, (CASES / "comparator.log").read_text(), 1.2)
    assert bandwidth == pytest.approx(7.3e5, rel=0.01)


@pytest.mark.parametrize(
    "old, new",
    [
        ("iramp_na = 503.772", "iramp_na = 0.0123"),  # zero-current state
        ("latch_q_v = 3.95564E-07", "latch_q_v = 1.19"),  # latch set, ramp not charging
        ("c_node_pf = 2.62847", "c_node_pf = -2.62847"),
        ("c_node_pf = 2.62847", "c_node_pf = 2.6x847"),
        ("c_node_pf = 2.62847\n", ""),
        ("iramp_na = 503.772\n", "iramp_na = 503.772\niramp_na = 503.772\n"),
    ],
)
def test_core_bad_operating_point_or_log_fails(tmp_path, old, new):
    copy_cases(tmp_path)
    log = (CASES / "core.log").read_text()
    assert old in log
    with pytest.raises(noise.NoiseError):
        noise.read_core(tmp_path, log.replace(old, new))


@pytest.mark.parametrize(
    "old, new",
    [
        ("iramp_na = 503.762", "iramp_na = 0.0123"),
        ("comparator_out_v = 0.600561", "comparator_out_v = 1.19"),  # railed, not at its switching point
        ("comparator_out_v = 0.600561", "comparator_out_v = 0.0002"),
        ("comparator_offset_mv = -0.560618\n", ""),
    ],
)
def test_comparator_bad_operating_point_or_log_fails(tmp_path, old, new):
    copy_cases(tmp_path)
    log = (CASES / "comparator.log").read_text()
    assert old in log
    with pytest.raises(noise.NoiseError):
        noise.read_comparator(tmp_path, log.replace(old, new), 1.2)


def test_comparator_without_gain_fails(tmp_path):
    copy_cases(tmp_path)
    text = (CASES / "noise_comparator.dat").read_text().replace("1.9993057838e+00", "1.9993057838e-03")
    (tmp_path / "noise_comparator.dat").write_text(text)
    with pytest.raises(noise.NoiseError, match="linear region"):
        noise.read_comparator(tmp_path, (CASES / "comparator.log").read_text(), 1.2)


@pytest.mark.parametrize(
    "edit",
    [
        lambda text: None,  # no file
        lambda text: "",
        lambda text: text.replace("3.4246858861e-12", "3.42468x8861e-12"),
        lambda text: text.replace(" 1.0000000000e+04  1.1832124828e-12 \n", " 1.0000000000e+04\n"),
        lambda text: text.replace("onoise_spectrum", "inoise_spectrum"),
        lambda text: text.replace("6.9795985729e-13", "nan"),
        lambda text: text.replace("6.9795985729e-13", "-6.9795985729e-13"),
    ],
)
def test_missing_or_garbled_noise_output_fails(tmp_path, edit):
    copy_cases(tmp_path)
    text = edit((CASES / "noise_core.dat").read_text())
    (tmp_path / "noise_core.dat").unlink()
    if text is not None:
        (tmp_path / "noise_core.dat").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_core(tmp_path, (CASES / "core.log").read_text())


def test_sources_are_checked():
    assert noise.read_sources(CASES / "sources.txt") == 3


@pytest.mark.parametrize("name", ["sources_negative.txt", "sources_integrated.txt", "missing.txt"])
def test_negative_source_or_wrong_plot_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_sources(CASES / name)


def test_cut_sources_file_fails(tmp_path):
    text = (CASES / "sources.txt").read_text()
    (tmp_path / "cut.raw").write_text(text[: text.rindex("\t")])
    with pytest.raises(noise.NoiseError):
        noise.read_sources(tmp_path / "cut.raw")


# DECKS
@pytest.mark.parametrize(
    "line, error",
    [
        ("Error: no such vector onoise_spectrum", True),
        ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
        ("Error on line 12 :", True),
        ("Note: Dynamic gmin stepping completed", False),
        ("No. of Data Rows : 201", False),
    ],
)
def test_deck_errors(line, error):
    assert bool(noise.deck_errors(line)) == error


def test_bench_outside_signoff_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], env={}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "estimated_" not in result.stdout
