import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
SCRIPT = ROOT / "tools" / "merge_parallel.py"


def run(source, tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)
    return result, target


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith("X") and fields[5].startswith("sg13"):
            found[fields[0]] = dict(item.split("=") for item in fields[6:])
    return found


def test_parallel_fingers_merge_with_areas_on_their_nets(tmp_path):
    result, target = run(CASES / "units.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "6 fingers as 3 devices, 1 shorted dummy fingers dropped" in result.stdout
    assert "X6" not in devices(target)
    merged = devices(target)["X0"]
    assert float(merged["w"]) == pytest.approx(32e-6)
    assert merged["ng"] == "4"
    # X1 is drawn the other way round, so its as belongs to d and its ad to s
    assert float(merged["ad"]) == pytest.approx((2 + 7 + 11) * 1e-12)
    assert float(merged["as"]) == pytest.approx((3 + 5 + 13) * 1e-12)
    assert float(merged["pd"]) == pytest.approx((10 + 30 + 40) * 1e-6)
    assert float(merged["ps"]) == pytest.approx((12 + 20 + 50) * 1e-6)
    assert merged["pre_layout"] == "0"


def test_other_nets_and_lengths_stay_apart(tmp_path):
    result, target = run(CASES / "units.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "X3 b g s b sg13_lv_nmos w=8e-06 l=2u ng=1" in text
    assert "X4 d g s b sg13_lv_nmos w=8e-06 l=4u ng=1" in text
    assert "X5 d s b rppd l=10u w=1u b=0" in text
    assert "C0 d g 1.5f" in text


def test_missing_parameter_fails(tmp_path):
    result, target = run(CASES / "garbled.spice", tmp_path)
    assert result.returncode != 0
    assert "no ps" in result.stderr
    assert not target.exists()


def test_missing_file_fails(tmp_path):
    result, target = run(tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert not target.exists()


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "random.spice"
    source.write_bytes(bytes(range(256)) * 4)
    result, target = run(source, tmp_path)
    assert result.returncode != 0
    assert not target.exists()
