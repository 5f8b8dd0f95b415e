import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

# Printed lines and sweeps of a model run at tt (extracted core), cut down to what the bench reads
CASES = ROOT / "tests" / "cases" / "model"


def core_folder(tmp_path):
    for index in range(3):
        shutil.copy(CASES / f"model_core_{index}.dat", tmp_path)
    return tmp_path, (CASES / "core.log").read_text()


def test_core_run_gives_its_currents(tmp_path):
    core, cout = bench.read_core(*core_folder(tmp_path))
    assert core.ramp_current(27, 1.2) == pytest.approx(503.76e-9, rel=1e-4)
    assert core.ramp_current(-40, 1.08) == pytest.approx(393.26e-9, rel=1e-4)
    assert core.bias_current(85, 1.32) == pytest.approx(302.76e-9, rel=1e-4)
    assert cout[1.2] == pytest.approx(32.40e-15, rel=1e-3)


@pytest.mark.parametrize(
    "garble",
    [
        lambda folder, log: ((folder / "model_core_1.dat").unlink(), log)[1],
        lambda folder, log: ((folder / "model_core_2.dat").write_text((folder / "model_core_2.dat").read_text().replace("e-07", "x-07", 1)), log)[1],
        lambda folder, log: ((folder / "model_core_0.dat").write_text((folder / "model_core_0.dat").read_text().replace("iramp", "i_ramp")), log)[1],
        lambda folder, log: ((folder / "model_core_0.dat").write_text("\n".join((folder / "model_core_0.dat").read_text().split("\n")[:60])), log)[1],
        lambda folder, log: log.replace("point_2_cout_ff", "point_2_cout"),
        lambda folder, log: log.replace("point_1_supply = 1.2", "point_1_supply = 1.3"),
        lambda folder, log: "",
    ],
)
def test_missing_or_garbled_core_run_fails(tmp_path, garble):
    folder, log = core_folder(tmp_path)
    with pytest.raises(MeasureError):
        bench.read_core(folder, garble(folder, log))


def test_core_at_zero_current_fails(tmp_path):
    folder, log = core_folder(tmp_path)
    path = folder / "model_core_1.dat"
    lines = path.read_text().split("\n")
    words = lines[5].split()
    lines[5] = "  ".join([words[0], "2.1e-09", words[2]])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="zero current"):
        bench.read_core(folder, log)


def test_oscillator_period():
    log = (CASES / "osc.log").read_text()
    assert bench.read_period(log, check=True) == pytest.approx(1588.616e-9)
    assert bench.read_period(log.replace("drift_ppm", "drift"), check=False) == pytest.approx(1588.616e-9)


@pytest.mark.parametrize(
    "change",
    [
        ("drift_ppm = 4.4063511890e+00", "drift_ppm = 4.4e+02"),  # not steady
        ("drift_ppm = 4.4063511890e+00", "drift_ppm = -4.4e+02"),
        ("drift_ppm", "drift"),  # missing
        ("1.5886160000e+03", "1.58x6160000e+03"),  # garbled
        ("1.5886160000e+03", "-1.5886160000e+03"),
        ("period_ns = 1.5886160000e+03", "period_ns = 1.5886160000e+03\nperiod_ns = 1.6e+03"),  # twice
    ],
)
def test_bad_oscillator_period_fails(change):
    log = (CASES / "osc.log").read_text().replace(*change)
    with pytest.raises(MeasureError):
        bench.read_period(log, check=True)


def test_ready_and_agreement():
    assert bench.read_ready((CASES / "ready.log").read_text()) == pytest.approx(0.147031e-6)
    assert bench.read_agreement((CASES / "agreement.log").read_text()) == pytest.approx(1 / 1891.86e-9)


@pytest.mark.parametrize(
    "name, change",
    [
        ("ready", ("ready_low_v = 9.6592530000e-08", "ready_low_v = 1.2")),  # ready high before enable
        ("ready", ("iramp_end_na = 5.0376100000e+02", "iramp_end_na = 1.2e-02")),  # core never started
        ("ready", ("ready_us = 1.4703100000e-01", "ready_us = -1.4703100000e-01")),
        ("ready", ("ready_us", "ready")),
        ("agreement", ("transistor_vr_start_mv = 9.3112670000e+01", "transistor_vr_start_mv = 9.0e+01")),  # not settled
        ("agreement", ("transistor_vr_mean_mv = 9.3111580000e+01", "transistor_vr_mean_mv = 1.0e-02")),  # core off
        ("agreement", ("transistor_drift_ppm = -3.171431743e+01", "transistor_drift_ppm = -3.1e+03")),
        ("agreement", ("transistor_period_ns = 1.8918600000e+03", "transistor_period_ns = nan")),
    ],
)
def test_bad_ready_or_agreement_run_fails(name, change):
    log = (CASES / f"{name}.log").read_text().replace(*change)
    with pytest.raises(MeasureError):
        (bench.read_ready if name == "ready" else bench.read_agreement)(log)


def test_simulation_errors_are_found():
    assert bench.simulation_errors("period_ns = 1.5e+03\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n") == []
    for line in ["Error: measure  t_third  when(WHEN) : out of interval", " meas tran t_third when v(osc)=0.6 rise=3 failed!",
                 "doAnalyses: TRAN:  Timestep too small; initial timepoint: 1e-09", "Warning from checkvalid: vector x is not available",
                 "Note: Transient op started"]:
        assert bench.simulation_errors(f"period_ns = 1.5e+03\n{line}\n") == [line.strip()]


def noise_folder(tmp_path):
    for name in ("core", "comparator"):
        shutil.copy(CASES / f"model_noise_{name}.dat", tmp_path)
    return tmp_path, (CASES / "noise.log").read_text()


def test_noise_run_gives_its_densities(tmp_path):
    (freqs, density), _, gain = bench.read_noise(*noise_folder(tmp_path))
    assert freqs[0] == pytest.approx(1) and freqs[-1] == pytest.approx(1e8)
    assert density[-1] < density[0]
    assert gain == pytest.approx(23.717, rel=1e-4)


@pytest.mark.parametrize(
    "garble",
    [
        lambda folder, log: ((folder / "model_noise_core.dat").unlink(), log)[1],
        lambda folder, log: ((folder / "model_noise_comparator.dat").write_text((folder / "model_noise_comparator.dat").read_text().replace("onoise_spectrum", "inoise_spectrum")), log)[1],
        lambda folder, log: log.replace("noise_iramp_na = 5.0376136775e+02", "noise_iramp_na = 3.1e-03"),
        lambda folder, log: log.replace("comparator_gain", "gain"),
    ],
)
def test_missing_or_garbled_noise_run_fails(tmp_path, garble):
    folder, log = noise_folder(tmp_path)
    with pytest.raises(MeasureError):
        bench.read_noise(folder, garble(folder, log))


def test_core_sweep_from_the_hot_end_reads_the_same(tmp_path):
    folder, log = core_folder(tmp_path)
    ascending = bench.read_core(folder, log)[0]
    for index in range(3):
        path = folder / f"model_core_{index}.dat"
        lines = path.read_text().strip().split("\n")
        path.write_text("\n".join(lines[:1] + lines[1:][::-1]) + "\n")
    descending = bench.read_core(folder, log)[0]
    assert descending.temps[0] == -40
    assert descending.ramp_current(85, 1.08) == ascending.ramp_current(85, 1.08)
    assert descending.ramp_current(-39, 1.32) == ascending.ramp_current(-39, 1.32)
