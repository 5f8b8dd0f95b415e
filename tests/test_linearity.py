import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "linearity.py"
TEMPS = [-40, -27.5, -15, -2.5, 10, 22.5, 35, 47.5, 60, 72.5, 85]


def run(folder, log):
    (folder / "run.log").write_text(log)
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def log_of(freqs, temps=TEMPS):
    return "".join(f"point_{i}_temp = {t}\npoint_{i}_freq_khz = {f}\n" for i, (t, f) in enumerate(zip(temps, freqs)))


def test_proportional_to_absolute_temperature(tmp_path):
    freqs = [500 * (t + 273.15) / 300.15 for t in TEMPS]
    code, figures = run(tmp_path, log_of(freqs))
    assert code == 0
    assert figures["residual_c"] == pytest.approx(0, abs=1e-6)
    assert figures["freq_m40_khz"] == pytest.approx(500 * 233.15 / 300.15)
    assert figures["freq_85_khz"] == pytest.approx(500 * 358.15 / 300.15)


def test_bent_line_in_kelvin(tmp_path):
    # 1.666 kHz/K slope; a 1 kHz bump at 22.5 C is 0.6 K off the chord
    freqs = [500 + 1.666 * (t - 27) for t in TEMPS]
    freqs[5] += 1.0
    code, figures = run(tmp_path, log_of(freqs))
    assert figures["chord_c"] == pytest.approx(1.0 / 1.666, rel=1e-3)
    assert 0.4 < figures["residual_c"] < 0.6
    freqs[5] -= 2.0
    assert run(tmp_path, log_of(freqs))[1]["chord_c"] == pytest.approx(1.0 / 1.666, rel=1e-3)


def test_missing_points_fail(tmp_path):
    assert run(tmp_path, "")[0] != 0
    freqs = [500 + t for t in TEMPS]
    assert run(tmp_path, log_of(freqs[:-1], TEMPS[:-1]))[0] != 0
    assert run(tmp_path, log_of(freqs).replace("point_3_freq_khz", "point_3_freq"))[0] != 0
    assert run(tmp_path, log_of(freqs) + "point_3_temp = 5\n")[0] != 0
