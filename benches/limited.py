"""Stand-in run of a whole-circuit deck outside sign-off, with the Newton-limiting PSP103 wrapper.

    python3 benches/limited.py BENCH CORNER FOLDER

For the rows whose decks stop in ngspice 45 (signoff/pending, 'tool:' rows). It writes FOLDER/run.sp
as sign-off would set the deck up (the corner's kit libraries, supply and temperature from the
limits file, the options of signoff/spice.toml and the cells of signoff/wiltherm.toml, the bench deck with its includes
typed in), and a .spiceinit that loads tools/psp103_limit.c's library in place of the kit's
psp103.osdi. It runs ngspice on one thread, then the bench's post-processing with the same
environment names that sign-off gives it, and prints the figures. Nothing of a signoff run is
touched: this is a separate run, and every figure it gives is quoted as such.
"""

import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"
WRAPPER = ROOT / "build/limited/psp103_limit.osdi"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def corner_header(corner):
    """The corner's library lines, temperature and supply, as sign-off writes them."""
    process = corner["process"]
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    return "\n".join([
        f"* stand-in run at {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
    ])


def spiceinit(psp103, init=()):
    """ngspice start-up lines that load the kit's compiled models, with psp103 in place of its PSP103."""
    return "\n".join([
        *init,
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {OSDI}/mosvar.osdi",
        f"osdi {psp103}",
        f"osdi {OSDI}/psp103_nqs.osdi",
        f"osdi {OSDI}/r3_cmc.osdi",
    ]) + "\n"


def limited_env():
    """The environment that the wrapper needs: the kit's library, and device loads on one thread."""
    return dict(os.environ, OMP_NUM_THREADS="1", WILTHERM_PSP103_OSDI=str(OSDI / "psp103.osdi"))


def typed_in(path):
    """The deck with each .include typed in and $ROOT replaced; the trailing .end of includes dropped."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            if not included.exists():
                raise SystemExit(f"limited: {path} includes {included}, which does not exist")
            lines += [l for l in typed_in(included) if l.strip().lower() != ".end"]
        else:
            lines.append(line)
    return lines


def cell_netlist(config, cell):
    """The netlist that sign-off simulates: a drawn cell's extracted one, else its schematic."""
    for entry in config.get("cell", []):
        if entry["name"] == cell and entry.get("extracted"):
            return ROOT / entry["extracted"].format(cell=cell)
    return ROOT / config["library"]["schematic"].format(cell=cell)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    bench_name, corner_name, folder = argv
    folder = Path(folder).resolve()
    config = tomllib.loads((ROOT / "signoff/wiltherm.toml").read_text())
    spice = tomllib.loads((ROOT / "signoff/spice.toml").read_text())["spice"]
    limits = tomllib.loads((ROOT / "signoff/wiltherm.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    benches = {bench["name"]: bench for bench in config["bench"]}
    if corner_name not in corners or bench_name not in benches:
        raise SystemExit(f"limited: no corner {corner_name} or bench {bench_name}")
    corner, bench = corners[corner_name], benches[bench_name]
    if not WRAPPER.exists():
        raise SystemExit(f"limited: {WRAPPER} is not built (make limited builds it)")

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells = [cell_netlist(config, cell) for cell in config["library"]["cells"]]
    deck = [
        corner_header(corner),
        f".option seed=1 {spice['options']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".include cells.spice",
        *typed_in(ROOT / bench["deck"])[1:],
    ]
    # the cells are copied, so that the run keeps the netlists that it was started with
    (folder / "cells.spice").write_text("".join(cell.read_text() for cell in cells))
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(spiceinit(WRAPPER, spice.get("init", [])))

    env = dict(limited_env(), SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(corner["vdd"]),
               SIGNOFF_CORNER=corner_name, SIGNOFF_TEMP=str(corner["temp"]))
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        ran = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                             stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    text = (folder / "run.log").read_text()
    clamps = [line for line in text.splitlines() if line.startswith("psp103_limit:")]
    if ran.returncode != 0 or "aborted" in text or "too small" in text:
        print(f"limited: {bench_name} at {corner_name} stopped; see {folder / 'run.log'}")
        return 1
    post = subprocess.run(bench["post"].split(), cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "figures.txt").write_text(post.stdout + post.stderr)
    print(f"{bench_name} at {corner_name}, with the limiting wrapper, outside sign-off:")
    print(post.stdout + post.stderr, end="")
    print(f"ngspice took {elapsed / 60:.1f} minutes; {' '.join(clamps) or 'psp103_limit: no report'}")
    return post.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
