import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "conversion.py"
STEP = 50e-9


def waveform(conversions, end, period=2e-6, later=None):
    """Columns of a run: osc rises at odd microseconds for a 2 us period; each conversion is
    (window start, window stop, code, timeout) with valid high from stop + 10 us for 20 us.
    later = (time, period) changes the period from that time on."""
    time = np.arange(0, end, STEP)
    osc = np.where((time % period) < period / 2, 0.0, 1.2)
    if later is not None:
        since = time - later[0]
        osc = np.where(time < later[0], osc, np.where((since % later[1]) < later[1] / 2, 0.0, 1.2))
    window = np.zeros_like(time)
    valid = np.zeros_like(time)
    timeout = np.zeros_like(time)
    codes = np.zeros_like(time)
    for start, stop, code, timed_out in conversions:
        window[(time >= start) & (time < stop)] = 1.2
        pulse = (time >= stop + 10e-6) & (time < stop + 30e-6)
        valid[pulse] = 1.2
        timeout[pulse] = 1.2 * timed_out
        codes[time >= stop + 9e-6] = code
    return time, osc, window, valid, timeout, codes


def write(folder, conversions, end=700e-6, period=2e-6, drop=None, later=None):
    time, osc, window, valid, timeout, codes = waveform(conversions, end, period, later)
    names = ["time", "v(osc)", "v(window)", "v(valid)", "v(timeout)", "code"]
    columns = [time, osc, window, valid, timeout, codes]
    if drop is not None:
        del names[drop], columns[drop]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (folder / "conv.txt").write_text(" " + " ".join(names) + "\n" + rows + "\n")


def run(folder, *cases):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT), *cases], env=env, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_exact_code(tmp_path):
    # rising edges at 11, 13, ..., 509 us: 250 in the window
    write(tmp_path, [(10e-6, 510e-6, 250, 0)])
    code, figures = run(tmp_path, "settled")
    assert code == 0
    assert figures["settled_code"] == 250
    assert figures["settled_count"] == 250
    assert figures["code_error_lsb"] == 0
    assert figures["settled_freq_khz"] == pytest.approx(500, rel=1e-3)


def test_rising_edges_are_counted(tmp_path):
    # rising edges at 11 to 19 us (5), falling edges at 12 to 18 us (4)
    write(tmp_path, [(10.5e-6, 19.5e-6, 5, 0)], end=60e-6)
    figures = run(tmp_path, "settled")[1]
    assert figures["settled_count"] == 5
    assert figures["code_error_lsb"] == 0


def test_wrong_code_is_seen_either_way(tmp_path):
    write(tmp_path, [(10e-6, 510e-6, 248, 0)])
    assert run(tmp_path, "settled")[1]["code_error_lsb"] == 2
    write(tmp_path, [(10e-6, 510e-6, 500, 0)])
    assert run(tmp_path, "settled")[1]["code_error_lsb"] == 250
    write(tmp_path, [(10e-6, 510e-6, 125, 0)])
    assert run(tmp_path, "settled")[1]["code_error_lsb"] == 125


def test_high_codes_are_read(tmp_path):
    write(tmp_path, [(10e-6, 30e-6, 32768 + 10, 0)], end=80e-6)
    figures = run(tmp_path, "settled")[1]
    assert figures["settled_code"] == 32778
    assert figures["code_error_lsb"] == 32768


def test_a_code_that_is_not_a_code_fails(tmp_path):
    for wrong in (2.5, 65536, -1):
        write(tmp_path, [(10e-6, 30e-6, wrong, 0)], end=80e-6)
        assert run(tmp_path, "settled")[0] != 0


def test_worst_case_in_both_orders(tmp_path):
    write(tmp_path, [(10e-6, 260e-6, 128, 0), (300e-6, 550e-6, 125, 0)])
    assert run(tmp_path, "ramp", "settled")[1]["code_error_lsb"] == 3
    write(tmp_path, [(10e-6, 260e-6, 125, 0), (300e-6, 550e-6, 122, 0)])
    assert run(tmp_path, "ramp", "settled")[1]["code_error_lsb"] == 3


def test_ramp_against_settled_frequency(tmp_path):
    # 400 kHz until 100 us, 500 kHz after it: the 250 us window holds about 116 edges, but the
    # settled frequency gives 125
    write(tmp_path, [(10e-6, 260e-6, 120, 0)], end=400e-6, period=2.5e-6, later=(100e-6, 2e-6))
    code, figures = run(tmp_path, "--settled-from", "120e-6", "ramp")
    assert code == 0
    assert figures["ramp_code"] == 120
    assert figures["settled_freq_khz"] == pytest.approx(500, rel=1e-3)
    assert figures["ramp_settled_error_lsb"] == pytest.approx(5, abs=0.1)
    assert 110 < figures["ramp_count"] < 120
    write(tmp_path, [(10e-6, 260e-6, 130, 0)], end=400e-6, period=2.5e-6, later=(100e-6, 2e-6))
    assert run(tmp_path, "--settled-from", "120e-6", "ramp")[1]["ramp_settled_error_lsb"] == pytest.approx(5, abs=0.1)


def test_settled_frequency_is_not_the_early_one(tmp_path):
    # the same run read from the start of the window sees the slower part too
    write(tmp_path, [(10e-6, 260e-6, 125, 0)], end=400e-6, period=2.5e-6, later=(100e-6, 2e-6))
    late = run(tmp_path, "--settled-from", "120e-6", "ramp")[1]
    early = run(tmp_path, "--settled-from", "10e-6", "ramp")[1]
    assert late["ramp_settled_error_lsb"] == pytest.approx(0, abs=0.1)
    assert early["settled_freq_khz"] < 480


def test_settled_time_after_the_window_fails(tmp_path):
    write(tmp_path, [(10e-6, 260e-6, 125, 0)], end=400e-6)
    assert run(tmp_path, "--settled-from", "258e-6", "ramp")[0] != 0
    assert run(tmp_path, "--settled-from", "ramp")[0] != 0
    assert run(tmp_path, "--settled-from")[0] != 0


def test_timeout_is_not_a_reading(tmp_path):
    write(tmp_path, [(10e-6, 510e-6, 250, 1)])
    figures = run(tmp_path, "settled")[1]
    assert figures["settled_code"] == 0
    assert figures["code_error_lsb"] == 250


def test_missing_or_garbled_input_fails(tmp_path):
    assert run(tmp_path, "settled")[0] != 0
    write(tmp_path, [(10e-6, 510e-6, 250, 0)], drop=3)
    assert run(tmp_path, "settled")[0] != 0
    write(tmp_path, [(10e-6, 510e-6, 250, 0)])
    assert run(tmp_path)[0] != 0
    assert run(tmp_path, "settled", "settled")[0] != 0
    assert run(tmp_path, "ramp", "settled")[0] != 0
    text = (tmp_path / "conv.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "conv.txt").write_text("\n".join(text) + "\n")
    assert run(tmp_path, "settled")[0] != 0


def test_no_valid_after_the_window_fails(tmp_path):
    # the run ends before valid rises
    write(tmp_path, [(10e-6, 510e-6, 250, 0)], end=515e-6)
    assert run(tmp_path, "settled")[0] != 0


def test_window_open_at_the_start_or_at_the_end_fails(tmp_path):
    write(tmp_path, [(0.0, 50e-6, 25, 0)], end=100e-6)
    assert run(tmp_path, "settled")[0] != 0
    write(tmp_path, [(10e-6, 200e-6, 95, 0)], end=100e-6)
    assert run(tmp_path, "settled")[0] != 0
