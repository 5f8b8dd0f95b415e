import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases" / "flow"

DERATED = (CASES / "derated.rpt").read_text()
ROUTE_DRC = (CASES / "route_drc_iteration_1.rpt").read_text()


def run(folder, derated=DERATED, route_drc=""):
    if derated is not None:
        (folder / "6_derated.rpt").write_text(derated)
    if route_drc is not None:
        (folder / "5_route_drc.rpt").write_text(route_drc)
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def timing(slow_setup, slow_hold, fast_setup, fast_hold, antenna=0):
    return f"slow setup {slow_setup}\nslow hold {slow_hold}\nfast setup {fast_setup}\nfast hold {fast_hold}\nantenna {antenna}\n"


def test_clean_run_gives_its_worst_corner(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert figures == {"violations": 0, "setup_slack_ns": pytest.approx(49.1625), "hold_slack_ns": pytest.approx(0.113883)}


def test_route_and_antenna_violations_add_up(tmp_path):
    code, figures = run(tmp_path, DERATED.replace("antenna 0", "antenna 3"), ROUTE_DRC)
    assert code == 0
    assert figures["violations"] == 7


@pytest.mark.parametrize(
    "slacks, setup, hold",
    [
        ((12.5, 0.30, 48.0, 0.11), 12.5, 0.11),
        ((48.0, 0.11, 12.5, 0.30), 12.5, 0.11),
        ((5.0, -0.02, 6.0, 0.04), 5.0, -0.02),
        ((6.0, 0.04, -5.0, -0.02), -5.0, -0.02),
    ],
)
def test_worst_of_both_corners_in_either_order(tmp_path, slacks, setup, hold):
    code, figures = run(tmp_path, timing(*slacks))
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(setup)
    assert figures["hold_slack_ns"] == pytest.approx(hold)


@pytest.mark.parametrize(
    "derated, route_drc",
    [
        (None, ""),  # no timing report
        (DERATED, None),  # no routing report
        ("", ""),  # timing report empty
        (DERATED.replace("fast hold", "fast_hold"), ""),  # a line garbled
        (DERATED.replace("49.66777352204609", "49.6x"), ""),  # a value garbled
        ("\n".join(DERATED.splitlines()[:-2]), ""),  # fast hold and antenna left out
        (DERATED + "slow setup 1.0\n", ""),  # a corner twice
        (DERATED.replace("antenna 0", "antenna -1"), ""),
        (timing(1e30, 0.2, 40.0, 0.1), ""),  # nothing timed at slow
        (timing("nan", 0.2, 40.0, 0.1), ""),
        (DERATED, ROUTE_DRC.replace("violation type", "violation kind", 1)),
        (DERATED, ROUTE_DRC.replace("\tbbox", "\tbox", 1)),
    ],
)
def test_missing_or_garbled_report_fails(tmp_path, derated, route_drc):
    code, figures = run(tmp_path, derated, route_drc)
    assert code != 0
    assert figures == {}
