import re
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
    assert core.ramp_current(27, 1.2) == pytest.approx(503.67e-9, rel=1e-4)
    assert core.ramp_current(-40, 1.08) == pytest.approx(393.20e-9, rel=1e-4)
    assert core.bias_current(85, 1.32) == pytest.approx(302.70e-9, rel=1e-4)
    assert core.reference_voltage(27, 1.2) == pytest.approx(0.356346, rel=1e-5)
    assert core.reference_voltage(85, 1.32) == pytest.approx(0.357567, rel=1e-5)
    assert cout[1.2] == pytest.approx(35.80e-15, rel=1e-3)


@pytest.mark.parametrize(
    "garble",
    [
        lambda folder, log: ((folder / "model_core_1.dat").unlink(), log)[1],
        lambda folder, log: ((folder / "model_core_2.dat").write_text((folder / "model_core_2.dat").read_text().replace("e-07", "x-07", 1)), log)[1],
        lambda folder, log: ((folder / "model_core_0.dat").write_text((folder / "model_core_0.dat").read_text().replace("iramp", "i_ramp")), log)[1],
        lambda folder, log: ((folder / "model_core_1.dat").write_text((folder / "model_core_1.dat").read_text().replace("vref", "vth")), log)[1],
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
    lines[5] = "  ".join([words[0], "2.1e-09"] + words[2:])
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


# RERUNS
STOPPED = (CASES / "osc_stopped.log").read_text()
MISSED = (CASES / "osc_missed_edge.log").read_text()


def test_stopped_run_is_rerun_with_finer_caps():
    errors = bench.simulation_errors(STOPPED)
    assert bench.next_attempt((False, 0), errors) == (False, 1)
    assert bench.next_attempt((False, 1), errors) == (False, 2)
    assert bench.next_attempt((True, 1), errors) == (True, 2)
    assert bench.next_attempt((False, 2), errors) is None


def test_run_that_misses_an_edge_is_rerun_once_longer():
    errors = bench.simulation_errors(MISSED)
    assert bench.next_attempt((False, 0), errors) == (True, 0)
    assert bench.next_attempt((False, 2), errors) == (True, 2)
    assert bench.next_attempt((True, 0), errors) is None
    assert bench.next_attempt((False, 0), ["ngspice exited with 1"]) == (True, 0)


def test_attempt_tags():
    assert [bench.attempt_tag(3, attempt) for attempt in ((False, 0), (True, 0), (False, 1), (True, 2))] == [
        "model_osc_3", "model_osc_3_longer", "model_osc_3_cap1n", "model_osc_3_longer_cap0p5n"]


def fake_decks(monkeypatch, outcomes):
    """Stand-in for run_deck that returns the log of outcomes under each tag, or a good run."""
    calls = []

    def run_deck(folder, name, tag):
        calls.append((tag, (folder / "model_osc_point.spice").read_text()))
        text = outcomes.get(tag, (CASES / "osc.log").read_text())
        return text, 0, bench.simulation_errors(text)

    monkeypatch.setattr(bench, "run_deck", run_deck)
    return calls


def point_value(point, name):
    return float(re.search(rf"\b{name}=(\S+)", point).group(1))


def test_oscillator_reruns_give_every_period(tmp_path, monkeypatch):
    core, cout = bench.read_core(*core_folder(tmp_path))
    calls = fake_decks(monkeypatch, {"model_osc_1": STOPPED, "model_osc_1_cap1n": STOPPED, "model_osc_4": MISSED})
    runs = bench.run_oscillator(tmp_path, core, cout, check=True)
    assert [period for _, _, period in runs] == pytest.approx([1588.616e-9] * 6)
    assert [tag for tag, _ in calls] == ["model_osc_0", "model_osc_1", "model_osc_1_cap1n", "model_osc_1_cap0p5n", "model_osc_2",
                                         "model_osc_3", "model_osc_4", "model_osc_4_longer", "model_osc_5"]
    points = dict(calls)
    assert [point_value(points[tag], "step_cap") for tag in ("model_osc_1", "model_osc_1_cap1n", "model_osc_1_cap0p5n")] == [2e-9, 1e-9, 0.5e-9]
    assert point_value(points["model_osc_1_cap0p5n"], "tstop") == point_value(points["model_osc_1"], "tstop")
    assert point_value(points["model_osc_4_longer"], "tstop") == pytest.approx(2.5 * point_value(points["model_osc_4"], "tstop"))


def test_oscillator_run_that_stops_at_every_cap_fails(tmp_path, monkeypatch):
    core, cout = bench.read_core(*core_folder(tmp_path))
    fake_decks(monkeypatch, {tag: STOPPED for tag in ("model_osc_2", "model_osc_2_cap1n", "model_osc_2_cap0p5n")})
    with pytest.raises(MeasureError, match="1.08 V and 85 C failed: .*[Tt]imestep too small"):
        bench.run_oscillator(tmp_path, core, cout, check=False)


def test_oscillator_points_run_shortest_period_first():
    assert bench.oscillator_points() == [(1.32, 85), (1.2, 85), (1.08, 85), (1.32, -40), (1.2, -40), (1.08, -40)]


def write_logs(folder, logs):
    for tag, text in logs.items():
        (folder / f"{tag}.log").write_text(text)


def test_log_of_the_run_that_gave_the_period(tmp_path):
    good = (CASES / "osc.log").read_text()
    write_logs(tmp_path, {"model_osc_0": good, "model_osc_1": STOPPED, "model_osc_1_cap1n": good.replace("1.5886160000e+03", "1.6e+03"),
                          "model_osc_2": MISSED, "model_osc_2_longer": STOPPED, "model_osc_2_longer_cap1n": good.replace("1.5886160000e+03", "1.7e+03")})
    assert [bench.read_period(bench.oscillator_log(tmp_path, index), False) for index in range(3)] == pytest.approx([1588.616e-9, 1.6e-6, 1.7e-6])


@pytest.mark.parametrize(
    "logs",
    [
        {},
        {"model_osc_0_cap1n": (CASES / "osc.log").read_text()},  # the first run's log is missing
        {"model_osc_0": STOPPED},  # stopped with no rerun
        {"model_osc_0": STOPPED, "model_osc_0_cap1n": STOPPED, "model_osc_0_cap0p5n": STOPPED},
        {"model_osc_0": MISSED, "model_osc_0_longer": MISSED},
    ],
)
def test_log_of_a_failed_or_missing_run_fails(tmp_path, logs):
    write_logs(tmp_path, logs)
    with pytest.raises(MeasureError):
        bench.oscillator_log(tmp_path, 0)


def test_agreement_run_that_stopped_is_rerun_with_a_finer_cap(tmp_path, monkeypatch):
    good = (CASES / "agreement.log").read_text()
    caps = {}

    def run_deck(folder, name, tag):
        caps[tag] = point_value((folder / "model_agreement_stop.spice").read_text(), "step_cap")
        text = good if tag == "model_agreement_cap0p5n" else STOPPED
        return text, 0, bench.simulation_errors(text)

    monkeypatch.setattr(bench, "run_deck", run_deck)
    assert bench.read_agreement(bench.run_agreement(tmp_path, 20e-6)) == pytest.approx(1 / 1891.86e-9)
    assert caps == {"model_agreement": 2e-9, "model_agreement_cap1n": 1e-9, "model_agreement_cap0p5n": 0.5e-9}


def test_agreement_run_that_stops_at_every_cap_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_deck", lambda folder, name, tag: (STOPPED, 0, bench.simulation_errors(STOPPED)))
    with pytest.raises(MeasureError, match="agreement run failed"):
        bench.run_agreement(tmp_path, 20e-6)


def test_agreement_run_that_falls_back_is_rerun_once_with_the_shunt(tmp_path, monkeypatch):
    good = (CASES / "agreement.log").read_text()
    fallback = "Warning: singular matrix:  check node x\nNote: Transient op started\nError: Transient op failed, timestep too small\n"
    stops = {}

    def run_deck(folder, name, tag):
        stops[tag] = (folder / "model_agreement_stop.spice").read_text()
        text = good if tag == "model_agreement_shunt" else fallback
        return text, 0, bench.simulation_errors(text)

    monkeypatch.setattr(bench, "run_deck", run_deck)
    assert bench.read_agreement(bench.run_agreement(tmp_path, 20e-6)) == pytest.approx(1 / 1891.86e-9)
    assert list(stops) == ["model_agreement", "model_agreement_shunt"]
    assert "rshunt" not in stops["model_agreement"]
    assert ".option rshunt=1e12" in stops["model_agreement_shunt"]


def test_agreement_reruns_in_order():
    fallback = ["Note: Transient op started", "doAnalyses: TRAN:  Timestep too small"]
    stopped = ["doAnalyses: TRAN:  Timestep too small"]
    assert bench.next_agreement((0, False), fallback) == (0, True)
    assert bench.next_agreement((0, True), fallback) == (1, True)
    assert bench.next_agreement((1, False), stopped) == (2, False)
    assert bench.next_agreement((2, True), fallback) is None
    assert bench.next_agreement((0, False), ["ngspice exited with 1"]) is None


def test_agreement_run_that_falls_back_every_time_fails(tmp_path, monkeypatch):
    fallback = "Note: Transient op started\nError: Transient op failed, timestep too small\n"
    monkeypatch.setattr(bench, "run_deck", lambda folder, name, tag: (fallback, 0, bench.simulation_errors(fallback)))
    with pytest.raises(MeasureError, match="agreement run failed"):
        bench.run_agreement(tmp_path, 20e-6)


# CORE RERUNS
def jump(folder, index=1, row=40, share=0.01):
    path = folder / f"model_core_{index}.dat"
    lines = path.read_text().split("\n")
    words = lines[row].split()
    words[1] = f"{float(words[1]) * (1 + share):.10e}"
    lines[row] = "  ".join(words)
    path.write_text("\n".join(lines))


def test_core_sweep_that_jumps_fails(tmp_path):
    folder, log = core_folder(tmp_path)
    jump(folder, share=1e-4)
    bench.read_core(folder, log)
    jump(folder, share=1e-2)
    with pytest.raises(bench.SweepJump, match="I_RAMP at 1.2 V jumps"):
        bench.read_core(folder, log)


def fake_core_decks(monkeypatch, outcomes):
    """Stand-in for run_deck on the core deck: outcomes maps a tag to a fallback log or a jumped sweep."""
    sweeps = {}

    def run_deck(folder, name, tag):
        sweeps[tag] = (folder / "model_core_sweep.spice").read_text()
        for index in range(3):
            shutil.copy(CASES / f"model_core_{index}.dat", folder)
        if outcomes.get(tag) == "jump":
            jump(folder)
        text = (CASES / "core_fallback.log").read_text() if outcomes.get(tag) == "fallback" else (CASES / "core.log").read_text()
        (folder / f"{tag}.log").write_text(text)
        return text, 0, bench.simulation_errors(text)

    monkeypatch.setattr(bench, "run_deck", run_deck)
    return sweeps


def test_core_run_is_rerun_with_the_next_sweep(tmp_path, monkeypatch):
    sweeps = fake_core_decks(monkeypatch, {"model_core": "fallback", "model_core_sweep1": "jump"})
    core, cout = bench.run_core(tmp_path)
    assert core.ramp_current(27, 1.2) == pytest.approx(503.67e-9, rel=1e-4)
    assert list(sweeps) == ["model_core", "model_core_sweep1", "model_core_sweep2"]
    assert [point_value(sweeps[tag], "sweep_start") for tag in sweeps] == [85, -40, 85]
    assert [point_value(sweeps[tag], "sweep_step") for tag in sweeps] == [-1, 1, -1]
    assert [point_value(sweeps[tag], "sweep_iterations") for tag in sweeps] == [50, 1000, 1000]
    assert bench.core_log(tmp_path) == (CASES / "core.log").read_text()


@pytest.mark.parametrize("outcome", ["fallback", "jump"])
def test_core_run_that_fails_every_sweep_fails(tmp_path, monkeypatch, outcome):
    fake_core_decks(monkeypatch, {bench.core_tag(attempt): outcome for attempt in range(3)})
    with pytest.raises(MeasureError, match="[Tt]ransient op started" if outcome == "fallback" else "jumps"):
        bench.run_core(tmp_path)


def test_core_log_of_a_missing_or_broken_sequence_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.core_log(tmp_path)
    (tmp_path / "model_core_sweep1.log").write_text("")
    with pytest.raises(MeasureError):
        bench.core_log(tmp_path)
