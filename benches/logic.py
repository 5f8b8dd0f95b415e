import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/wiltherm_ctrl.sv"
INCLUDE = ROOT / "tb"
BENCH = [ROOT / "tb/wiltherm_ctrl_bench.sv", RTL]
RESET = [ROOT / "tb/wiltherm_ctrl_reset.sv", RTL]

BENCH_NAMES = ("cases", "checks", "failures")
RESET_NAMES = ("samples", "unended", "unknown_outputs")
FINISHED = re.compile(r"(?m)^.*: \$finish called at \d+")


class LogicError(Exception):
    pass


def simulate(name, sources, folder):
    """Compile and run one Icarus bench in folder, and return its log once it has reached $finish."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-I", str(INCLUDE), "-o", str(image), *map(str, sources)],
                                  capture_output=True, text=True)
        (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise LogicError(f"{name}: iverilog failed\n{compiled.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{name}: {error}") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {run.returncode}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    if not FINISHED.search(run.stdout):
        raise LogicError(f"{name}: the simulation ended without reaching $finish")
    return run.stdout


def read_summary(log, names):
    """The bench's closing lines NAME = N, each present once as a whole number."""
    summary = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name} = (.*)$", log)
        if len(lines) != 1:
            raise LogicError(f"the log holds {len(lines)} lines of {name}, where it must hold one")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise LogicError(f"{name} = {lines[0]} is not a whole number")
        summary[name] = int(lines[0])
    return summary


def figures(bench_log, reset_log):
    bench = read_summary(bench_log, BENCH_NAMES)
    reset = read_summary(reset_log, RESET_NAMES)

    failed = len(re.findall(r"(?m)^FAIL ", bench_log))
    if bench["cases"] == 0 or bench["checks"] == 0:
        raise LogicError("the bench ran no case or no check")
    if bench["failures"] > bench["checks"]:
        raise LogicError(f"{bench['failures']} failures in {bench['checks']} checks")
    if failed != bench["failures"]:
        raise LogicError(f"the bench counts {bench['failures']} failures and prints {failed}")

    if reset["samples"] == 0:
        raise LogicError("the reset test sampled no output")
    if reset["unended"] != 0:
        raise LogicError(f"{reset['unended']} runs of the reset test never reached valid")

    return {
        "cases": bench["cases"],
        "checks": bench["checks"],
        "failures": bench["failures"],
        "reset_samples": reset["samples"],
        "unknown_outputs": reset["unknown_outputs"],
    }


def main(bench=BENCH, reset=RESET):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = figures(simulate("bench", bench, folder), simulate("reset", reset, folder))
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
