import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "conversion.py"


def write_case(folder, case, period=2e-6, start=10e-6, stop=510e-6, end=600e-6):
    time = np.arange(0, end, period / 40)
    osc = np.where((time % period) < period / 2, 0.0, 1.2)
    window = np.where((time >= start) & (time < stop), 1.2, 0.0)
    rows = "\n".join(f"{t:.9e} {o:.3f} {w:.3f}" for t, o, w in zip(time, osc, window))
    (folder / f"{case}.txt").write_text(f" time v(osc) v(window)\n{rows}\n")


def run(folder, *cases, log=""):
    (folder / "run.log").write_text(log)
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT), *cases], env=env, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def log_of(case, code, valid=1, timeout=0):
    return f"{case}_code = {code}\n{case}_valid = {valid}\n{case}_timeout = {timeout}\n"


def test_exact_code(tmp_path):
    write_case(tmp_path, "settled")
    code, figures = run(tmp_path, "settled", log=log_of("settled", 250))
    assert code == 0
    assert figures["settled_count"] == 250
    assert figures["code_error_lsb"] == 0
    assert figures["settled_freq_khz"] == pytest.approx(500, rel=1e-3)


def test_wrong_code_is_seen_either_way(tmp_path):
    write_case(tmp_path, "settled")
    assert run(tmp_path, "settled", log=log_of("settled", 248))[1]["code_error_lsb"] == 2
    assert run(tmp_path, "settled", log=log_of("settled", 500))[1]["code_error_lsb"] == 250


def test_worst_case_in_both_orders(tmp_path):
    write_case(tmp_path, "settled")
    write_case(tmp_path, "ramp", stop=260e-6)
    first = log_of("settled", 253) + log_of("ramp", 125)
    second = log_of("settled", 250) + log_of("ramp", 122)
    assert run(tmp_path, "settled", "ramp", log=first)[1]["code_error_lsb"] == 3
    assert run(tmp_path, "settled", "ramp", log=second)[1]["code_error_lsb"] == 3


def test_ramp_against_settled_frequency(tmp_path):
    write_case(tmp_path, "settled")
    write_case(tmp_path, "ramp", start=20e-6, stop=270e-6, period=4e-6)
    code, figures = run(tmp_path, "settled", "ramp", log=log_of("settled", 250) + log_of("ramp", 62))
    assert code == 0
    assert figures["ramp_count"] == 62
    assert figures["code_error_lsb"] == 0
    assert figures["ramp_settled_error_lsb"] == pytest.approx(63, abs=0.6)


def test_timeout_is_not_a_reading(tmp_path):
    write_case(tmp_path, "settled")
    assert run(tmp_path, "settled", log=log_of("settled", 250, valid=1, timeout=1))[1]["code_error_lsb"] == 250


def test_missing_or_garbled_input_fails(tmp_path):
    assert run(tmp_path, "settled", log=log_of("settled", 250))[0] != 0
    write_case(tmp_path, "settled")
    assert run(tmp_path, "settled", log="settled_code = 250\n")[0] != 0
    assert run(tmp_path, "settled", log=log_of("settled", 250) + log_of("settled", 250))[0] != 0
    (tmp_path / "settled.txt").write_text(" time v(osc)\n0 0\n1e-6 1.2\n")
    assert run(tmp_path, "settled", log=log_of("settled", 250))[0] != 0


def test_window_must_open_before_it_closes(tmp_path):
    time = np.arange(0, 100e-6, 50e-9)
    osc = np.where((time % 2e-6) < 1e-6, 0.0, 1.2)
    window = np.where(time < 50e-6, 1.2, 0.0)
    rows = "\n".join(f"{t:.9e} {o:.3f} {w:.3f}" for t, o, w in zip(time, osc, window))
    (tmp_path / "settled.txt").write_text(f" time v(osc) v(window)\n{rows}\n")
    assert run(tmp_path, "settled", log=log_of("settled", 25))[0] != 0
