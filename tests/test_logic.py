import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_runner", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


def test_passing_logs_give_zero():
    assert logic.figures(case("bench.log"), case("reset.log")) == {
        "cases": 2,
        "checks": 31,
        "failures": 0,
        "reset_samples": 5120,
        "unknown_outputs": 0,
    }


def three_failures_seven_unknown():
    return case("bench_failing.log"), case("reset_unknown.log"), 3, 7


def seven_failures_three_unknown():
    extra = "FAIL ready never comes: no valid (at 7190.501 us)\n" * 4
    bench = case("bench_failing.log").replace("failures = 3", extra + "failures = 7")
    reset = case("reset_unknown.log").replace("unknown_outputs = 7", "unknown_outputs = 3")
    return bench, reset, 7, 3


@pytest.mark.parametrize("logs", [three_failures_seven_unknown, seven_failures_three_unknown])
def test_failures_and_unknown_outputs_keep_their_names(logs):
    bench, reset, failures, unknown = logs()
    result = logic.figures(bench, reset)
    assert result["failures"] == failures
    assert result["unknown_outputs"] == unknown


@pytest.mark.parametrize(
    "old, new",
    [
        ("failures = 0\n", ""),  # summary line missing
        ("failures = 0", "failures = 0x"),
        ("failures = 0", "failures = -1"),
        ("failures = 0", "failures ="),
        ("failures = 0", "failures = 0\nfailures = 0"),
        ("failures = 0", "FAIL ready never comes: no window\nfailures = 0"),  # printed but not counted
        ("failures = 0", "failures = 1"),  # counted but not printed
        ("checks = 31", "checks = 0"),
        ("cases = 2", "cases = 0"),
    ],
)
def test_missing_or_garbled_bench_log_fails(old, new):
    bench = case("bench.log")
    assert old in bench
    with pytest.raises(logic.LogicError):
        logic.figures(bench.replace(old, new), case("reset.log"))


@pytest.mark.parametrize(
    "old, new",
    [
        ("unknown_outputs = 0\n", ""),
        ("unknown_outputs = 0", "unknown_outputs = none"),
        ("unknown_outputs = 0", "unknown_outputs = 0.5"),
        ("samples = 5120", "samples = 0"),
        ("unended = 0", "unended = 1"),  # a run never reached valid
        ("unended = 0\n", ""),
    ],
)
def test_missing_or_garbled_reset_log_fails(old, new):
    reset = case("reset.log")
    assert old in reset
    with pytest.raises(logic.LogicError):
        logic.figures(case("bench.log"), reset.replace(old, new))


def test_empty_logs_fail():
    with pytest.raises(logic.LogicError):
        logic.figures("", "")


def test_finished_simulation_gives_its_log(tmp_path):
    log = logic.simulate("finishes", [CASES / "finishes.sv"], tmp_path)
    assert logic.read_summary(log, logic.BENCH_NAMES) == {"cases": 1, "checks": 2, "failures": 0}


@pytest.mark.parametrize(
    "source",
    [
        "no_finish.sv",  # runs out of events before $finish
        "fatal.sv",
        "syntax_error.sv",
        "missing.sv",
    ],
)
def test_failed_compile_or_simulation_fails(tmp_path, source):
    with pytest.raises(logic.LogicError):
        logic.simulate("case", [CASES / source], tmp_path)


def test_main_exits_non_zero_when_a_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic.main(bench=[CASES / "finishes.sv"], reset=[CASES / "fatal.sv"])
    assert stop.value.code != 0
    assert "failures =" not in capsys.readouterr().out
