"""The stand-in runner's deck assembly and the Newton-limiting wrapper around the kit's PSP103."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "limited"
sys.path.insert(0, str(ROOT / "benches"))
import limited  # noqa: E402


def test_includes_typed_in_with_root():
    lines = limited.typed_in(CASES / "top.spice")
    assert lines[0].startswith("Deck for tests/test_limited.py")
    assert "r1 a 0 1k" in lines and "r2 b 0 2k" in lines
    assert not any("$ROOT" in line or line.lower().startswith(".include") for line in lines)
    # only the deck's own .end is left, at the end
    assert [line.lower() for line in lines].count(".end") == 1 and lines[-1] == ".end"


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(SystemExit, match="nowhere.spice"):
        limited.typed_in(deck)


def test_drawn_cell_runs_its_extracted_netlist():
    config = {"library": {"cells": ["core", "comparator"], "schematic": "build/netlist/{cell}.spice"},
              "cell": [{"name": "core", "layout": "core.gds", "extracted": "build/merged/{cell}.spice"},
                       {"name": "comparator", "layout": ""}]}
    assert limited.cell_netlist(config, "core") == ROOT / "build/merged/core.spice"
    assert limited.cell_netlist(config, "comparator") == ROOT / "build/netlist/comparator.spice"
    del config["cell"]
    assert limited.cell_netlist(config, "core") == ROOT / "build/netlist/core.spice"


@pytest.fixture(scope="module")
def wrapper():
    # the Makefile's own rule, so that the test builds the wrapper as make limited does
    subprocess.run(["make", "-s", "-C", str(ROOT), "build/limited/psp103_limit.osdi"], check=True)
    return limited.WRAPPER


def simulate(folder, psp103, hi=1.2, env=None):
    folder.mkdir()
    header = f".lib {limited.MODELS}/cornerMOSlv.lib mos_tt\n"
    deck = (CASES / "inverter.spice").read_text().replace(".param hi=1.2", f".param hi={hi}")
    title, rest = deck.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header}{rest}")
    (folder / ".spiceinit").write_text(limited.spiceinit(psp103))
    ran = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=env or limited.limited_env(), timeout=120)
    out = folder / "out.txt"
    return ran, (out.read_text() if out.exists() else None)


def test_wrapper_passes_an_in_range_run_through_unchanged(tmp_path, wrapper):
    kit, kit_wave = simulate(tmp_path / "kit", limited.OSDI / "psp103.osdi")
    wrapped, wrapped_wave = simulate(tmp_path / "wrapped", wrapper)
    assert kit_wave and kit_wave == wrapped_wave
    assert "psp103_limit: 0 of " in wrapped.stderr + wrapped.stdout


def test_wrapper_never_accepts_a_node_beyond_its_limit(tmp_path, wrapper):
    # 8 V on a drain is a solution that the kit model accepts; the wrapper clamps it at 5 V from
    # bulk on every iterate, so the run can't converge there
    kit, kit_wave = simulate(tmp_path / "kit", limited.OSDI / "psp103.osdi", hi=8)
    wrapped, wrapped_wave = simulate(tmp_path / "wrapped", wrapper, hi=8)
    assert kit_wave
    assert wrapped_wave is None
    text = wrapped.stderr + wrapped.stdout
    assert "psp103_limit: 0 of " not in text and "evaluations clamped" in text


def test_wrapper_without_the_kit_library_fails(tmp_path, wrapper):
    env = limited.limited_env()
    del env["WILTHERM_PSP103_OSDI"]
    ran, wave = simulate(tmp_path / "bare", wrapper, env=env)
    assert wave is None
    assert "WILTHERM_PSP103_OSDI" in ran.stderr + ran.stdout

