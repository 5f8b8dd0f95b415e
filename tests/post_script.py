import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def run_post(name, folder, log):
    """Run benches/NAME.py on a run.log holding log (none when log is None); its exit code and figures."""
    if log is not None:
        (folder / "run.log").write_text(log)
    result = subprocess.run([sys.executable, str(BENCHES / f"{name}.py")], env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}
