"""Draws the datasheet's curves from the runs of a signoff run.

    python3 doc/plots.py build/signoff/wiltherm/spec doc

It reads linearity/<corner>/run.log and sensitivity/<corner>/run.log under the folder for the
corners tt, slow and fast. frequency.png holds the oscillator frequency against temperature (points
and their spline) and its residual from the best-fit line over -40 to 85 C, and supply.png the
frequency's change over 1.08 to 1.32 V at each temperature. The PNGs are committed; the runs are not.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import best_line, read_points  # noqa: E402
from sensitivity import sensitivities  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def points(spec, bench, corner, fields):
    log = spec / bench / corner / "run.log"
    if not log.exists():
        sys.exit(f"{log} is missing")
    return read_points(log.read_text(errors="replace"), fields)


def frequency(spec, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True, dpi=100)
    for corner in CORNERS:
        table = points(spec, "linearity", corner, ("temp", "freq_khz"))
        temps = np.array([point["temp"] for point in table])
        freqs = np.array([point["freq_khz"] for point in table])
        slope, offset, curve = best_line(temps, freqs)
        fine = np.linspace(-40, 85, 251)
        line = top.plot(fine, curve(fine), linewidth=1, label=corner)[0]
        top.plot(temps, freqs, "o", markersize=3, color=line.get_color())
        bottom.plot(fine, (curve(fine) - (slope * fine + offset)) / slope, linewidth=1, color=line.get_color(), label=corner)
        bottom.plot(temps, (freqs - (slope * temps + offset)) / slope, "o", markersize=3, color=line.get_color())
    top.set_ylabel("frequency (kHz)")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("residual from best-fit line (C)")
    bottom.set_xlabel("temperature (C)")
    bottom.axhline(0.6, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(-0.6, color="grey", linestyle="--", linewidth=0.8)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Oscillator frequency, extracted core, linearity bench", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def supply(spec, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in CORNERS:
        table = points(spec, "sensitivity", corner, ("temp", "vdd", "freq_khz"))
        result = sensitivities(table)
        temps = sorted(result)
        axes.plot(temps, [result[temp] for temp in temps], "o-", markersize=4, linewidth=1, label=corner)
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency change (%/V)")
    axes.set_title("Supply sensitivity over 1.08 to 1.32 V, extracted core, sensitivity bench", fontsize=9)
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SPEC_FOLDER DOC_FOLDER")
    spec, doc = Path(sys.argv[1]), Path(sys.argv[2])
    frequency(spec, doc / "frequency.png")
    supply(spec, doc / "supply.png")


if __name__ == "__main__":
    main()
