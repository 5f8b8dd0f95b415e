import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives a corner with no timed path a slack near 1e30, so a figure this large means nothing was timed
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(path):
    violations = 0
    boxes = 0
    for number, line in enumerate(read(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            violations += 1
        elif violations and text.startswith("srcs:"):
            continue
        elif violations and text.startswith("bbox ="):
            boxes += 1
        else:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
    if boxes != violations:
        raise ReportError(f"{path}: {violations} violations but {boxes} boxes")
    return violations


def slack(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise ReportError(f"{where}: slack {text} means no path was timed")
    return value


def derated_timing(path):
    slacks = {}
    antenna = None
    for number, line in enumerate(read(path).splitlines(), 1):
        fields = line.split()
        where = f"{path}:{number}"
        if not fields:
            continue
        if len(fields) == 3 and fields[0] in CORNERS and fields[1] in CHECKS:
            key = (fields[0], fields[1])
            if key in slacks:
                raise ReportError(f"{where}: {fields[0]} {fields[1]} given twice")
            slacks[key] = slack(fields[2], where)
        elif len(fields) == 2 and fields[0] == "antenna" and antenna is None:
            if not fields[1].isdigit():
                raise ReportError(f"{where}: antenna count {fields[1]!r} is not a count")
            antenna = int(fields[1])
        else:
            raise ReportError(f"{where}: unexpected line {line!r}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if antenna is None:
        missing.append("antenna")
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return slacks, antenna


def figures(reports):
    slacks, antenna = derated_timing(reports / "6_derated.rpt")
    return {
        "violations": route_violations(reports / "5_route_drc.rpt") + antenna,
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py REPORTS_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(Path(argv[1]))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
