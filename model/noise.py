import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

THRESHOLD = 0.35  # V, the bench's vth
CLOCK = 1e6  # Hz
WINDOWS = {"fast": 2000 / CLOCK, "slow": 10000 / CLOCK, "quick": 250 / CLOCK}  # s
LOWEST = 0.1  # Hz, slower than this is drift, not noise
PER_DECADE = 200

# Operating-point checks
CORE_FLOOR = 100e-9  # A, below this the core sits at zero current
LATCH_LOW = 0.2  # V
NODE_RANGE = (0.5e-12, 20e-12)  # F
LEAST_GAIN = 100
OUTPUT_BAND = 0.1  # share of the supply about its middle

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DECKS = ("noise_core", "noise_comparator")
ERRORS = re.compile(
    r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|no such vector"
    r"|undefined parameter|unable to open|can't evaluate|is not available|singular matrix"
)
VALUE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


class NoiseError(Exception):
    pass


# SPECTRA
class Spectrum:
    """A one-sided noise density in unit^2/Hz, interpolated linearly on log scales."""

    def __init__(self, frequency, density):
        frequency, density = np.asarray(frequency, float), np.asarray(density, float)
        if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
            raise NoiseError("a spectrum needs two or more points and as many densities as frequencies")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
            raise NoiseError("a spectrum holds a value that is not finite")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise NoiseError("the frequencies of a spectrum are not positive and rising")
        if np.any(density <= 0):
            raise NoiseError("a spectrum holds a density that is not positive")
        self.frequency, self.density = frequency, density
        self._log_frequency, self._log_density = np.log(frequency), np.log(density)

    @property
    def lowest(self):
        return self.frequency[0]

    @property
    def highest(self):
        return self.frequency[-1]

    def __call__(self, frequency):
        return np.exp(np.interp(np.log(frequency), self._log_frequency, self._log_density))


def log_grid(low, high):
    return np.geomspace(low, high, int(PER_DECADE * np.log10(high / low)) + 2)


def total_variance(spectrum, lowest=LOWEST):
    """Integral of S(f) from lowest to the end of the spectrum."""
    frequency = log_grid(lowest, spectrum.highest)
    return np.trapezoid(spectrum(frequency), frequency)


def window_variance(spectrum, duration, lowest=LOWEST):
    """Variance of the noise integrated over a window: integral of S(f) [sin(pi f T) / (pi f)]^2 df."""
    top = spectrum.highest
    smooth = min(1 / (8 * duration), top)
    ripple = min(64 / duration, top)
    total = 0.0

    # Below 1/8T the weight is smooth, and above 64/T its ripple is replaced by its mean
    if smooth > lowest:
        frequency = log_grid(lowest, smooth)
        total += np.trapezoid(spectrum(frequency) * (duration * np.sinc(frequency * duration)) ** 2, frequency)
    start = max(smooth, lowest)
    if ripple > start:
        frequency = np.linspace(start, ripple, int(32 * duration * (ripple - start)) + 2)
        total += np.trapezoid(spectrum(frequency) * (duration * np.sinc(frequency * duration)) ** 2, frequency)
    start = max(ripple, lowest)
    if top > start:
        frequency = log_grid(start, top)
        total += np.trapezoid(spectrum(frequency) / (2 * np.pi**2 * frequency**2), frequency)
    return total


def harmonics(spectrum, period):
    """Multiples of the oscillator frequency up to the end of the spectrum."""
    return np.arange(1, int(spectrum.highest * period) + 1) / period


def ramp_sum_variance(spectrum, charge_time, period, window, lowest=LOWEST):
    """Variance of the ramp charge summed over the charging phases of a window.

    The charging gate g(t), of duty d = T_c / T_p, is its mean d, which integrates the noise over the
    whole window, plus harmonics c_k = sin(pi k d) / (pi k) at k / T_p, which pick up the noise there.
    """
    duty = charge_time / period
    frequency = harmonics(spectrum, period)
    weight = (np.sin(np.pi * frequency * charge_time) / (np.pi * frequency * period)) ** 2
    return duty**2 * window_variance(spectrum, window, lowest) + window * np.sum(weight * spectrum(frequency))


def sample_sum_variance(spectrum, period, window, lowest=LOWEST):
    """Variance of the sum of one sample a period over a window (the comparator's trips).

    A train of samples is a gate of mean 1 / T_p with harmonics of 1 / T_p at every k / T_p.
    """
    frequency = harmonics(spectrum, period)
    return (window_variance(spectrum, window, lowest) + window * np.sum(spectrum(frequency))) / period**2


# ESTIMATE
def estimate(ramp_noise, threshold_noise, period, ramp_current, node_capacitance, steps_c,
             threshold=THRESHOLD, lowest=LOWEST):
    """Period jitter and code noise from the ramp current's noise density (A^2/Hz) and the
    comparator's input noise within its own bandwidth (V^2/Hz). steps_c gives C per LSB by mode."""
    if not (ramp_current > 0 and node_capacitance > 0 and period > 0):
        raise NoiseError("the period, ramp current and node capacitance must be positive")
    charge_time = node_capacitance * threshold / ramp_current
    if charge_time > period:
        raise NoiseError(f"the charging time {charge_time:.4g} s is longer than the period {period:.4g} s")
    for name, spectrum in (("ramp current", ramp_noise), ("comparator", threshold_noise)):
        if spectrum.lowest > lowest * (1 + 1e-9):
            raise NoiseError(f"the {name} spectrum starts at {spectrum.lowest:g} Hz, above {lowest:g} Hz")
        if spectrum.highest < 100 / period:
            raise NoiseError(f"the {name} spectrum ends at {spectrum.highest:g} Hz, below 100 times the oscillator frequency")
    missing = set(WINDOWS) - set(steps_c)
    if missing:
        raise NoiseError(f"no step for {', '.join(sorted(missing))} mode")

    # One period: sigma_T = sigma_Q / I_RAMP, and the threshold noise over the ramp's slope
    slope = ramp_current / node_capacitance
    jitter_ramp = np.sqrt(window_variance(ramp_noise, charge_time, lowest)) / ramp_current
    jitter_comparator = np.sqrt(total_variance(threshold_noise, lowest)) / slope
    figures = {
        "estimated_period_jitter_ps": np.hypot(jitter_ramp, jitter_comparator) * 1e12,
        "estimated_period_jitter_ramp_ps": jitter_ramp * 1e12,
        "estimated_period_jitter_comparator_ps": jitter_comparator * 1e12,
    }

    # A conversion: the time of the window's periods moves by the summed errors, in periods
    for mode, window in WINDOWS.items():
        ramp_lsb = np.sqrt(ramp_sum_variance(ramp_noise, charge_time, period, window, lowest)) / ramp_current / period
        comparator_lsb = np.sqrt(sample_sum_variance(threshold_noise, period, window, lowest)) / slope / period
        code_lsb = np.hypot(ramp_lsb, comparator_lsb)
        figures[f"estimated_code_noise_{mode}_lsb"] = code_lsb
        figures[f"estimated_code_noise_{mode}_c"] = code_lsb * steps_c[mode]
        figures[f"estimated_code_noise_{mode}_ramp_lsb"] = ramp_lsb
        figures[f"estimated_code_noise_{mode}_comparator_lsb"] = comparator_lsb
    return {name: float(value) for name, value in figures.items()}


def ptat_steps(period, celsius):
    """C per LSB of each mode for a frequency proportional to absolute temperature."""
    return {mode: (celsius + 273.15) * period / window for mode, window in WINDOWS.items()}


# DECK RESULTS
def read_values(text, names):
    """The scalars that a deck echoes, each once and finite."""
    found = {}
    for name, value in VALUE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise NoiseError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise NoiseError(f"{name} = {value} is not a number") from None
    for name in names:
        if name not in found or not np.isfinite(found[name]):
            raise NoiseError(f"{name} is missing or not finite")
    return found


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no spectrum")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path} has a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise NoiseError(f"{path} has rows of another width than its {len(header)} names")
    columns = {}
    for name in names:
        if header.count(name) != 1:
            raise NoiseError(f"{path} does not hold {name} once")
        columns[name] = rows[:, header.index(name)]
    return columns


def power(amplitude, name):
    """A density from the square root that .noise writes without sqrnoise."""
    if not np.all(np.isfinite(amplitude) & (amplitude > 0)):
        raise NoiseError(f"{name} holds a value that is not finite and positive")
    return amplitude**2


def read_sources(path):
    """Each noise source of an ASCII raw file of a .noise run with sqrnoise, checked positive.

    A negative density lowers the total without a trace, so the run fails on one.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    head, values = (text.split("Values:\n", 1) + [""])[:2]
    match = re.search(r"(?m)^No\. Variables: (\d+)$", head)
    if not match or "Variables:\n" not in head or not values.strip():
        raise NoiseError(f"{path} is not an ASCII raw file with values")
    if not re.search(r"(?m)^Plotname: Noise Spectral Density Curves - \(V\^2 or A\^2\)/Hz$", head):
        raise NoiseError(f"{path} does not hold noise densities as power")
    count = int(match[1])
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[1].splitlines() if line.count("\t") >= 3]
    if len(names) != count:
        raise NoiseError(f"{path} names {len(names)} variables of {count}")
    try:
        numbers = np.array([float(word) for word in values.split()])
    except ValueError:
        raise NoiseError(f"{path} has a value that is not a number") from None
    if len(numbers) % (count + 1):
        raise NoiseError(f"{path} ends inside a point")
    table = numbers.reshape(-1, count + 1)[:, 1:]
    sources = [index for index, name in enumerate(names) if name.startswith("onoise_")]
    if not sources:
        raise NoiseError(f"{path} holds no noise source")
    for index in sources:
        bad = ~(np.isfinite(table[:, index]) & (table[:, index] >= 0))
        if np.any(bad):
            at = table[np.argmax(bad), names.index("frequency")]
            raise NoiseError(f"{names[index]} has a density of {table[np.argmax(bad), index]:g} at {at:g} Hz")
    return len(sources)


@dataclasses.dataclass
class Simulation:
    ramp_current: float  # A
    node_capacitance: float  # F
    ramp_noise: Spectrum  # A^2/Hz
    threshold_noise: Spectrum  # V^2/Hz, input-referred and shaped by the comparator's gain
    comparator_gain: float
    comparator_bandwidth: float  # Hz
    comparator_offset: float  # V

    def figures(self):
        return {
            "iramp_na": self.ramp_current * 1e9,
            "c_node_pf": self.node_capacitance * 1e12,
            "comparator_gain_db": 20 * np.log10(self.comparator_gain),
            "comparator_bandwidth_khz": self.comparator_bandwidth / 1e3,
            "comparator_offset_mv": self.comparator_offset * 1e3,
        }


def read_core(folder, text):
    values = read_values(text, ("iramp_na", "latch_q_v", "c_node_pf"))
    if values["iramp_na"] * 1e-9 < CORE_FLOOR:
        raise NoiseError(f"the core sits at zero current ({values['iramp_na']:g} nA into the ramp)")
    if values["latch_q_v"] > LATCH_LOW:
        raise NoiseError(f"the oscillator's latch is set (q at {values['latch_q_v']:g} V), so the ramp is not charging")
    if not NODE_RANGE[0] <= values["c_node_pf"] * 1e-12 <= NODE_RANGE[1]:
        raise NoiseError(f"the ramp node reads {values['c_node_pf']:g} pF")
    columns = read_columns(folder / "noise_core.dat", ("frequency", "onoise_spectrum"))
    read_sources(folder / "noise_core_sources.raw")

    # hsense reads the ramp current at 1 V/A
    spectrum = Spectrum(columns["frequency"], power(columns["onoise_spectrum"], "the ramp current's spectrum"))
    return values["iramp_na"] * 1e-9, values["c_node_pf"] * 1e-12, spectrum


def read_comparator(folder, text, supply):
    values = read_values(text, ("iramp_na", "comparator_out_v", "comparator_offset_mv"))
    if values["iramp_na"] * 1e-9 < CORE_FLOOR:
        raise NoiseError(f"the core sits at zero current ({values['iramp_na']:g} nA into the ramp)")
    if abs(values["comparator_out_v"] - supply / 2) > OUTPUT_BAND * supply:
        raise NoiseError(f"the comparator's output sits at {values['comparator_out_v']:g} V, off its switching point")
    columns = read_columns(folder / "noise_comparator.dat", ("frequency", "onoise_spectrum", "inoise_spectrum"))
    read_sources(folder / "noise_comparator_sources.raw")

    # inoise is onoise over |H(f)|, so the output noise over the gain at the lowest frequency is the
    # input noise shaped by the comparator's own bandwidth
    frequency = columns["frequency"]
    output = power(columns["onoise_spectrum"], "the comparator's output spectrum")
    gain = np.sqrt(output / power(columns["inoise_spectrum"], "the comparator's input spectrum"))
    if gain[0] < LEAST_GAIN:
        raise NoiseError(f"the comparator's gain is {gain[0]:g} at its switching point, so it is not in its linear region")
    below = np.nonzero(gain < gain[0] / np.sqrt(2))[0]
    if not len(below):
        raise NoiseError("the comparator's gain does not fall within the spectrum")
    index = below[0]
    share = np.log(gain[index - 1] * np.sqrt(2) / gain[0]) / np.log(gain[index - 1] / gain[index])
    bandwidth = np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1]))
    spectrum = Spectrum(frequency, output / gain[0] ** 2)
    return spectrum, gain[0], bandwidth, values["comparator_offset_mv"] * 1e-3


# DECKS
def deck_errors(text):
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]


def run_deck(folder, name):
    """Copy benches/NAME.spice into folder, run it there and return its log, or fail."""
    deck = folder / f"{name}.spice"
    shutil.copyfile(ROOT / "benches" / f"{name}.spice", deck)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise NoiseError(f"{name} could not run: {error}") from None
    text = log.read_text(errors="replace")
    errors = deck_errors(text)
    if done.returncode or errors:
        raise NoiseError(f"{name} failed: " + (errors[0] if errors else f"ngspice exited with {done.returncode}"))
    return text


def link(target, path):
    if not Path(target).is_file():
        raise NoiseError(f"{target} is missing")
    if not (path.exists() and path.samefile(target)):
        path.unlink(missing_ok=True)
        path.symlink_to(Path(target).resolve())


def run_decks(folder, header, netlist, supply, pdk_root=None):
    """Run both noise decks at the corner of header (signoff's $SIGNOFF_HEADER) on the cells of
    netlist ($SIGNOFF_NETLIST), in folder, and read them."""
    folder = Path(folder)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / STDCELLS).is_file():
        raise NoiseError("PDK_ROOT does not hold the kit's standard cells")
    link(header, folder / "header.spice")
    link(netlist, folder / "cells.spice")
    (folder / "kit_cells.spice").write_text(f".include {Path(pdk_root) / STDCELLS}\n")

    core_log, comparator_log = (run_deck(folder, name) for name in DECKS)
    ramp_current, node_capacitance, ramp_noise = read_core(folder, core_log)
    threshold_noise, gain, bandwidth, offset = read_comparator(folder, comparator_log, supply)
    return Simulation(ramp_current, node_capacitance, ramp_noise, threshold_noise, gain, bandwidth, offset)
