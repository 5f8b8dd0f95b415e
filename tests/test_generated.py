import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


@pytest.mark.parametrize("cell", ["ptat_core", "comparator", "osc_ramp"])
def test_schematic_matches_its_generator(cell):
    typed = subprocess.run([sys.executable, str(XSCHEM / f"{cell}_sch.py")], capture_output=True, text=True, check=True)
    assert typed.stdout.strip() == (XSCHEM / f"{cell}.sch").read_text().strip()
