"""Draws the datasheet's curves from the linearity runs of a signoff run.

    python3 doc/plots.py build/signoff/wiltherm/spec doc/frequency.png

It reads linearity/<corner>/run.log under the folder for the corners tt, slow and fast, and
plots the oscillator frequency against temperature (points and their spline) and its residual from
the best-fit line over -40 to 85 C.
The PNG that it writes is committed; the runs are not.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import best_line, read_points  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SPEC_FOLDER OUT.png")
    spec, out = Path(sys.argv[1]), Path(sys.argv[2])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True, dpi=100)
    for corner in CORNERS:
        log = spec / "linearity" / corner / "run.log"
        if not log.exists():
            sys.exit(f"{log} is missing")
        table = read_points(log.read_text(errors="replace"), ("temp", "freq_khz"))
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


if __name__ == "__main__":
    main()
