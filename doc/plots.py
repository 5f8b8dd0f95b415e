"""Draws the datasheet's curves from the runs of a signoff run.

    python3 doc/plots.py build/signoff/wiltherm/spec doc

It reads linearity/<corner>/run.log, linearity_vref/<corner>/run.log, sensitivity/<corner>/run.log
and vref/<corner>/vref_N.dat under the folder for the corners tt, slow and fast, and the model bench's
files in model/<corner> and model/<corner>_sample_N. frequency.png holds the oscillator frequency
against temperature (points and their spline) and its residual from the best-fit line over -40 to
85 C, and frequency_vref.png the same with vth tied to vref; supply.png the frequency's change over
1.08 to 1.32 V at each temperature; vref.png the threshold reference against temperature at the
corner's supply and its departure from its best-fit line; and trim.png the model's reading after the
two-point trim against the true temperature at each supply, nominal and mismatch samples. The PNGs
are committed; the runs are not.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model as bench  # noqa: E402
import wiltherm_model as sensor_model  # noqa: E402
from measure import best_line, read_points, read_wrdata  # noqa: E402
from sensitivity import sensitivities  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def points(spec, bench, corner, fields):
    log = spec / bench / corner / "run.log"
    if not log.exists():
        sys.exit(f"{log} is missing")
    return read_points(log.read_text(errors="replace"), fields)


def frequency(spec, out, name="linearity", title="Oscillator frequency, extracted core, linearity bench"):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True, dpi=100)
    for corner in CORNERS:
        table = points(spec, name, corner, ("temp", "freq_khz"))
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
    figure.suptitle(title, fontsize=10)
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


def reference(spec, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), sharex=True, dpi=100)
    supplies = {"tt": 1.2, "slow": 1.08, "fast": 1.32}
    for corner in CORNERS:
        path = spec / "vref" / corner / f"vref_{sensor_model.SUPPLIES.index(supplies[corner])}.dat"
        if not path.exists():
            sys.exit(f"{path} is missing")
        data = read_wrdata(path)
        order = np.argsort(data["temp-sweep"])
        temps, values = data["temp-sweep"][order], data["vref"][order] * 1e3
        slope, offset, _ = best_line(temps, values)
        line = top.plot(temps, values, linewidth=1.2, label=f"{corner}, {supplies[corner]:g} V")[0]
        bottom.plot(temps, 100 * (values - (slope * temps + offset)) / np.interp(27, temps, values), linewidth=1.2, color=line.get_color())
    top.axhspan(297.5, 402.5, color="grey", alpha=0.08)
    top.set_ylabel("vref (mV)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("from best-fit line (% of vref)")
    bottom.set_xlabel("temperature (C)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Threshold reference with the extracted core, vref bench", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def sensor_of(folder):
    """The model as the bench built it in one run folder, from that run's own files."""
    core, _ = bench.read_core(folder, bench.core_log(folder))
    runs = []
    for index, (supply, temp) in enumerate(bench.oscillator_points()):
        runs.append((supply, float(core.ramp_current(temp, supply)), bench.read_period(bench.oscillator_log(folder, index), False)))
    return sensor_model.Sensor(core, sensor_model.fit_oscillator(runs))


def trim(spec, out):
    figure, panels = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True, dpi=100)
    colours = dict(zip(sensor_model.SUPPLIES, ("tab:blue", "tab:orange", "tab:green")))
    for panel, corner in zip(panels, CORNERS):
        folders = [spec / "model" / corner] + sorted((spec / "model").glob(f"{corner}_sample_*"))
        if not folders[0].exists() or len(folders) < 2:
            sys.exit(f"the model runs at {corner} are missing under {spec / 'model'}")
        for folder in folders:
            sensor = sensor_of(folder)
            temps = sensor.temps
            trims = [float(sensor.count(temp, sensor_model.TRIM_SUPPLY, sensor_model.TRIM_MODE)) for temp in (sensor_model.LOW_TEMP, sensor_model.HIGH_TEMP)]
            nominal = folder == folders[0]
            for vdd in sensor_model.SUPPLIES:
                reading = sensor_model.read_two_point(sensor.count(temps, vdd, sensor_model.TRIM_MODE), *trims)
                panel.plot(temps, reading - temps, color=colours[vdd], linewidth=1.4 if nominal else 0.4,
                           alpha=1 if nominal else 0.5, label=f"{vdd:g} V" if nominal else None)
        panel.axhline(2, color="grey", linestyle="--", linewidth=0.8)
        panel.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("temperature (C)")
        panel.grid(True, alpha=0.3)
    panels[0].set_ylabel("error after two-point trim (C)")
    panels[0].legend(fontsize=8)
    figure.suptitle("Model: trimmed at -40 and 85 C at 1.2 V, nominal (thick) and mismatch samples (thin), codes not rounded", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SPEC_FOLDER DOC_FOLDER")
    spec, doc = Path(sys.argv[1]), Path(sys.argv[2])
    frequency(spec, doc / "frequency.png")
    frequency(spec, doc / "frequency_vref.png", "linearity_vref", "Oscillator frequency with vth tied to vref, extracted core")
    reference(spec, doc / "vref.png")
    supply(spec, doc / "supply.png")
    trim(spec, doc / "trim.png")


if __name__ == "__main__":
    main()
