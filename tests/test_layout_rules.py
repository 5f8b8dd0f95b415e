import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "layout_rules.py"

ACTIVE = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


# HELPERS

def write_gds(path, shapes):
    # boxes in um as ((layer, datatype), (left, bottom, right, top))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for source, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*source)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run(path, *options, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, env=environment, timeout=60)


def rule_line(output, rule):
    lines = [line for line in output.splitlines() if line.startswith(rule + " ")]
    assert len(lines) == 1, output
    return lines[0]


def figure(output, rule):
    line = rule_line(output, rule)
    match = re.search(r"(largest distance|smallest space) (-?[\d.]+) um", line)
    assert match, line
    return float(match[2])


def violations(output, rule):
    return [float(value) for value in
            re.findall(rf"^  {re.escape(rule)} space ([\d.]+) um", output, re.MULTILINE)]


def tie(left):
    return [(ACTIVE, (left, 0, left + 2, 2)), (PSD, (left - 0.5, -0.5, left + 2.5, 2.5))]


# LU.B

def test_latchup_clean(tmp_path):
    # the far end of the NMOS active lies under its gate
    gds = write_gds(tmp_path / "clean.gds", tie(0) + [
        (ACTIVE, (8, 0, 12, 2)),
        (GATPOLY, (11, -0.5, 12.5, 2.5)),
    ])
    result = run(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "LU.b") == pytest.approx(10.0, abs=0.05)
    assert rule_line(result.stdout, "LU.b").endswith(": ok")


def test_latchup_too_far(tmp_path):
    gds = write_gds(tmp_path / "far.gds", tie(0) + [(ACTIVE, (29, 0, 32, 2))])
    result = run(gds)
    assert result.returncode == 1
    assert figure(result.stdout, "LU.b") == pytest.approx(30.0, abs=0.05)
    assert rule_line(result.stdout, "LU.b").endswith(": fail")


def test_latchup_without_tie(tmp_path):
    gds = write_gds(tmp_path / "untied.gds", [(ACTIVE, (0, 0, 2, 2))])
    result = run(gds)
    assert result.returncode == 1
    line = rule_line(result.stdout, "LU.b")
    assert "no substrate tie" in line and line.endswith(": fail")


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_reports_worse_area(tmp_path, order):
    areas = [(ACTIVE, (-5, 0, -4, 2)), (ACTIVE, (29, 0, 32, 2))]
    gds = write_gds(tmp_path / "two.gds", tie(0) + areas[::order])
    result = run(gds)
    assert result.returncode == 1
    assert figure(result.stdout, "LU.b") == pytest.approx(30.0, abs=0.05)


def test_latchup_ignores_nwell(tmp_path):
    gds = write_gds(tmp_path / "nwell.gds", tie(0) + [
        (ACTIVE, (8, 0, 12, 2)),
        (ACTIVE, (40, 0, 42, 2)),
        (NWELL, (38, -2, 44, 4)),
    ])
    result = run(gds)
    assert result.returncode == 0, result.stdout
    assert figure(result.stdout, "LU.b") == pytest.approx(10.0, abs=0.05)


def test_latchup_tie_in_nwell_does_not_count(tmp_path):
    gds = write_gds(tmp_path / "nwell_tie.gds", tie(0) + [
        (NWELL, (-2, -2, 4, 4)),
        (ACTIVE, (8, 0, 12, 2)),
    ])
    result = run(gds)
    assert result.returncode == 1
    assert "no substrate tie" in rule_line(result.stdout, "LU.b")


# WIDE LINE SPACING

def pair(source, wide, space, run_length=2.0, narrow=0.2):
    # wide line at the origin, narrow one to its right
    return [(source, (0, 0, wide, run_length)),
            (source, (wide + space, 0, wide + space + narrow, run_length))]


@pytest.mark.parametrize("rule, source, limit", [
    ("M1.e", METAL1, 0.22),
    ("M2.e", METAL2, 0.24),
])
def test_wide_space_clean(tmp_path, rule, source, limit):
    gds = write_gds(tmp_path / "clean.gds", pair(source, 1.0, limit))
    result = run(gds)
    assert result.returncode == 0, result.stdout
    assert figure(result.stdout, rule) == pytest.approx(limit, abs=0.001)


@pytest.mark.parametrize("rule, source, space", [
    ("M1.e", METAL1, 0.11),
    ("M2.e", METAL2, 0.12),
])
def test_wide_space_violation(tmp_path, rule, source, space):
    gds = write_gds(tmp_path / "close.gds", pair(source, 1.0, space))
    result = run(gds)
    assert result.returncode == 1
    assert figure(result.stdout, rule) == pytest.approx(space, abs=0.001)
    assert rule_line(result.stdout, rule).endswith(": fail")
    assert violations(result.stdout, rule) == pytest.approx([space], abs=0.001)
    assert f"at ({1.0 + space / 2:.3f}, 1.000)" in result.stdout


@pytest.mark.parametrize("rule, source, width, space", [
    ("M1.e", METAL1, 0.3, 0.11),
    ("M2.e", METAL2, 0.39, 0.12),
])
def test_narrow_pair_is_not_flagged(tmp_path, rule, source, width, space):
    # lines exactly at the width limit are not wide
    gds = write_gds(tmp_path / "narrow.gds", pair(source, width, space, narrow=width))
    result = run(gds)
    assert result.returncode == 0, result.stdout
    assert "smallest space none" in rule_line(result.stdout, rule)


def test_short_run_is_not_flagged(tmp_path):
    gds = write_gds(tmp_path / "short.gds", [(METAL1, (0, 0, 1, 2)), (METAL1, (1.11, 0, 1.31, 0.9))])
    result = run(gds)
    assert result.returncode == 0, result.stdout


def test_wide_lines_facing_each_other(tmp_path):
    gds = write_gds(tmp_path / "both_wide.gds", pair(METAL1, 1.0, 0.2, narrow=1.0))
    result = run(gds)
    assert result.returncode == 1
    assert violations(result.stdout, "M1.e") == pytest.approx([0.2], abs=0.001)


@pytest.mark.parametrize("space, status", [(0.3, 1), (0.6, 0)])
def test_very_wide_line(tmp_path, space, status):
    gds = write_gds(tmp_path / "very_wide.gds", pair(METAL1, 12.0, space, run_length=12.0))
    result = run(gds)
    assert result.returncode == status, result.stdout
    assert figure(result.stdout, "M1.f") == pytest.approx(space, abs=0.001)
    assert rule_line(result.stdout, "M1.e").endswith(": ok")


@pytest.mark.parametrize("space, status", [(2.5, 1), (5.0, 0)])
def test_topmetal2(tmp_path, space, status):
    gds = write_gds(tmp_path / "topmetal2.gds", pair(TOPMETAL2, 6.0, space, run_length=60.0, narrow=2.0))
    result = run(gds)
    assert result.returncode == status, result.stdout
    assert figure(result.stdout, "TM2.bR") == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_violations(tmp_path, order):
    neighbours = [(METAL1, (-0.38, 0, -0.18, 2)), (METAL1, (1.11, 0, 1.31, 2))]
    gds = write_gds(tmp_path / "two.gds", [(METAL1, (0, 0, 1, 2))] + neighbours[::order])
    result = run(gds)
    assert result.returncode == 1
    assert figure(result.stdout, "M1.e") == pytest.approx(0.11, abs=0.001)
    assert violations(result.stdout, "M1.e") == pytest.approx([0.11, 0.18], abs=0.001)


# BAD INPUT

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert result.stdout == ""


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert run(path).returncode == 2


def test_file_without_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert run(path).returncode == 2


def test_unknown_cell(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", tie(0))
    assert run(gds, "--cell", "MISSING").returncode == 2
    assert run(gds, "--cell", "TOP").returncode == 0


def test_unusable_layer_map(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", tie(0))
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert run(gds, environment=environment).returncode == 2

    lyp = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    lyp.parent.mkdir(parents=True)
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                   "<source>1/0</source></properties></layer-properties>")
    environment["PDK_ROOT"] = str(tmp_path / "kit")
    assert run(gds, environment=environment).returncode == 2
