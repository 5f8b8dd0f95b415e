import itertools
import math
from dataclasses import dataclass

import numpy as np

KELVIN = 273.15
CLOCK_PERIOD = 1e-6  # 1 MHz system clock
WINDOW_CYCLES = {"fast": 2000, "slow": 10000, "quick": 250}
SUPPLIES = (1.08, 1.2, 1.32)
LOW_TEMP, HIGH_TEMP = -40.0, 85.0
THRESHOLD = 0.35  # V, vth from the system

# TRIMS
TRIM_SUPPLY = 1.2
TRIM_MODE = "slow"
ONE_POINT_TEMP = 27.0

# SUPPLY SENSITIVITY
SENSITIVITY_TEMPS = (-40.0, 27.0, 85.0)

# CONTROLLER CYCLES
# Counted from rtl/wiltherm_ctrl.sv, worst case, from enable rising to valid rising
ENABLE_WAIT_CYCLES = 1  # enable lands just after a clk edge
ENABLE_SYNC_CYCLES = 1  # enable_sync[1], so enable_s
START_CYCLES = 1  # IDLE raises analog_en
READY_SYNC_CYCLES = 2  # ready_sync[1], then WAIT_READY moves to WAKE
WAKE_CYCLES = 50  # WAKE counts 50 cycles, then opens the window
ACK_SYNC_CYCLES = 3  # first clk edge after the toggle, ack_sync[1], then HANDOVER raises valid
HANDOVER_OSC_EDGES = 3  # window_sync: ack_toggle flips on the third osc edge after the window closes
TIMEOUT_CYCLES = 64  # WAIT_READY and HANDOVER give up after 64 cycles


class ModelError(Exception):
    pass


def _supply(vdd):
    for supply in SUPPLIES:
        if abs(vdd - supply) < 1e-6:
            return supply
    raise ModelError(f"the model has no block runs at {vdd:g} V")


# CORE
@dataclass
class Core:
    temps: np.ndarray  # C, ascending
    ramp: dict  # supply: I_RAMP (A) at temps
    bias: dict  # supply: ibias (A) at temps
    reference: dict = None  # supply: vref (V) at temps, from the threshold reference on iref

    def __post_init__(self):
        self.temps = np.asarray(self.temps, float)
        steps = np.diff(self.temps)
        if len(self.temps) < 2 or np.any(steps <= 0):
            raise ModelError("the core's temperatures must rise")
        if self.temps[0] > LOW_TEMP or self.temps[-1] < HIGH_TEMP:
            raise ModelError(f"the core's sweep does not reach both ends of {LOW_TEMP:g} to {HIGH_TEMP:g} C")
        if np.max(steps) > 1 + 1e-9:
            raise ModelError("the core's sweep is coarser than one degree")
        tables = [("I_RAMP", self.ramp), ("ibias", self.bias)] + ([("vref", self.reference)] if self.reference is not None else [])
        for name, table in tables:
            if set(table) != set(SUPPLIES):
                raise ModelError(f"{name} is not given at each of {SUPPLIES} V")
            for supply, values in table.items():
                values = np.asarray(values, float)
                if values.shape != self.temps.shape or not np.all(np.isfinite(values)):
                    raise ModelError(f"{name} at {supply:g} V is not one finite value per temperature")
                table[supply] = values

    def ramp_current(self, temp, vdd):
        return np.interp(temp, self.temps, self.ramp[_supply(vdd)])

    def bias_current(self, temp, vdd):
        return np.interp(temp, self.temps, self.bias[_supply(vdd)])

    def reference_voltage(self, temp, vdd):
        if self.reference is None:
            raise ModelError("the core's runs hold no threshold reference")
        return np.interp(temp, self.temps, self.reference[_supply(vdd)])


# OSCILLATOR
@dataclass
class Oscillator:
    charge: dict  # supply: C_node V_TH (C)
    t_off: dict  # supply: part of the period that does not scale as 1/I_RAMP (s)


def fit_oscillator(runs):
    """C_node V_TH and t_off at each supply from the periods at two ramp currents: period = C_node V_TH / I_RAMP + t_off."""
    by_supply = {}
    for vdd, current, period in runs:
        if not (current > 0 and period > 0):
            raise ModelError(f"a run at {vdd:g} V has a current or a period that is not positive")
        by_supply.setdefault(_supply(vdd), []).append((current, period))
    charge, t_off = {}, {}
    for supply in SUPPLIES:
        pair = by_supply.get(supply, [])
        if len(pair) != 2:
            raise ModelError(f"the oscillator needs exactly two runs at {supply:g} V, and has {len(pair)}")
        (low_current, low_period), (high_current, high_period) = sorted(pair)
        if high_current < low_current * 1.05:
            raise ModelError(f"the two ramp currents at {supply:g} V are too close to split the period")
        charge[supply] = (low_period - high_period) / (1 / low_current - 1 / high_current)
        t_off[supply] = low_period - charge[supply] / low_current
        if not charge[supply] > 0:
            raise ModelError(f"the period at {supply:g} V does not fall as the ramp current rises")
    return Oscillator(charge, t_off)


# SENSOR
@dataclass
class Sensor:
    core: Core
    oscillator: Oscillator
    tied: bool = False  # vth tied to vref, in place of THRESHOLD from the system

    @property
    def temps(self):
        return self.core.temps

    def charge(self, temp, vdd):
        """C_node V_TH. The oscillator runs are fitted at THRESHOLD, so a tied vth scales it by vref / THRESHOLD."""
        if not self.tied:
            return self.oscillator.charge[vdd]
        return self.oscillator.charge[vdd] * self.core.reference_voltage(temp, vdd) / THRESHOLD

    def frequency(self, temp, vdd):
        vdd = _supply(vdd)
        if np.min(temp) < self.temps[0] or np.max(temp) > self.temps[-1]:
            raise ModelError(f"{temp} C is outside the core's sweep")
        return 1 / (self.charge(temp, vdd) / self.core.ramp_current(temp, vdd) + self.oscillator.t_off[vdd])

    def count(self, temp, vdd, mode):
        return self.frequency(temp, vdd) * WINDOW_CYCLES[mode] * CLOCK_PERIOD


def codes(count):
    """The two codes that a window can hold: the count of osc edges in it depends on the phase."""
    lower = np.floor(count)
    return lower, lower + 1


# STEPS
def coarsest_step(sensor, mode):
    """Largest temperature step of one LSB over the range and the supplies, with its temperature and supply."""
    worst = (-math.inf, None, None)
    for vdd in SUPPLIES:
        counts = sensor.count(sensor.temps, vdd, mode)
        slopes = np.diff(counts) / np.diff(sensor.temps)
        if np.any(slopes <= 0):
            raise ModelError(f"the {mode} count does not rise with temperature at {vdd:g} V")
        index = int(np.argmax(1 / slopes))
        if 1 / slopes[index] > worst[0]:
            worst = (float(1 / slopes[index]), float((sensor.temps[index] + sensor.temps[index + 1]) / 2), vdd)
    return worst


# CONVERSION TIME
def controller_cycles(ready_time, mode):
    """clk cycles from enable to valid, less the handover's osc edges."""
    ready_cycles = math.floor(ready_time / CLOCK_PERIOD) + 1
    if ready_cycles + READY_SYNC_CYCLES > TIMEOUT_CYCLES:
        raise ModelError(f"ready comes {ready_time * 1e6:g} us after analog_en, so the conversion times out")
    return (ENABLE_WAIT_CYCLES + ENABLE_SYNC_CYCLES + START_CYCLES + ready_cycles + READY_SYNC_CYCLES
            + WAKE_CYCLES + WINDOW_CYCLES[mode] + ACK_SYNC_CYCLES)


def conversion_time(ready_time, slowest_period, mode):
    if not (ready_time > 0 and slowest_period > 0):
        raise ModelError("the ready time and the period must be positive")
    handover = HANDOVER_OSC_EDGES * slowest_period
    if handover + ACK_SYNC_CYCLES * CLOCK_PERIOD > TIMEOUT_CYCLES * CLOCK_PERIOD:
        raise ModelError("the handover takes longer than the controller waits for it")
    return controller_cycles(ready_time, mode) * CLOCK_PERIOD + handover


# TRIMS
def read_two_point(code, low_code, high_code):
    """A straight line through the slow-mode codes at the two trim temperatures."""
    return LOW_TEMP + (code - low_code) * (HIGH_TEMP - LOW_TEMP) / (high_code - low_code)


def read_one_point(code, reference_code):
    """A line through absolute zero and the code at one temperature, for a count proportional to kelvin."""
    return (ONE_POINT_TEMP + KELVIN) * code / reference_code - KELVIN


def trim_error(sensor, read, trim_temps):
    """Largest |T_read - T| over every degree of the range and the three supplies, and its parts.

    The trim codes are taken in slow mode at TRIM_SUPPLY. The line part is the error at the trim supply
    with counts that are not rounded, the supply part how far the other supplies read from the trim
    supply, and the quantisation part how far any code of the window (reading or trim) moves a reading.
    """
    temps = sensor.temps
    counts = np.array([sensor.count(temps, vdd, TRIM_MODE) for vdd in SUPPLIES])
    trim_counts = [float(sensor.count(temp, TRIM_SUPPLY, TRIM_MODE)) for temp in trim_temps]
    exact = read(counts, *trim_counts)
    trim_row = SUPPLIES.index(TRIM_SUPPLY)

    line = float(np.max(np.abs(exact[trim_row] - temps)))
    supply = float(np.max(np.abs(exact - exact[trim_row])))
    total, quantisation = 0.0, 0.0
    for trim_codes in itertools.product(*(codes(count) for count in trim_counts)):
        for code in codes(counts):
            reading = read(code, *trim_codes)
            total = max(total, float(np.max(np.abs(reading - temps))))
            quantisation = max(quantisation, float(np.max(np.abs(reading - exact))))
    return {"error": total, "line": line, "supply": supply, "quantisation": quantisation}


def two_point_error(sensor):
    return trim_error(sensor, read_two_point, (LOW_TEMP, HIGH_TEMP))


def one_point_error(sensor):
    return trim_error(sensor, read_one_point, (ONE_POINT_TEMP,))


# SUPPLY SENSITIVITY
def supply_sensitivity(sensor, temp):
    """Frequency change from 1.08 to 1.32 V over the mean of the two, in %/V, as the sensitivity bench defines it."""
    low, high = sensor.frequency(temp, SUPPLIES[0]), sensor.frequency(temp, SUPPLIES[-1])
    return float(100 * (high - low) / ((high + low) / 2) / (SUPPLIES[-1] - SUPPLIES[0]))


def worst_sensitivity(sensor):
    return max((supply_sensitivity(sensor, temp) for temp in SENSITIVITY_TEMPS), key=abs)


def frequency_error_pct(model_frequency, transistor_frequency):
    if not (model_frequency > 0 and transistor_frequency > 0):
        raise ModelError("both frequencies must be positive")
    return float(100 * abs(model_frequency / transistor_frequency - 1))


# NOISE
def window_noise(freqs, density, window):
    """rms of a noise with this one-sided density (per root hertz) averaged over a window of this length."""
    freqs, density = np.asarray(freqs, float), np.asarray(density, float)
    if len(freqs) < 2 or freqs.shape != density.shape or np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density needs rising frequencies and one finite value at each")
    power = density**2 * np.sinc(freqs * window) ** 2
    return float(np.sqrt(np.sum(np.diff(freqs) * (power[1:] + power[:-1]) / 2)))


def noise_estimate(sensor, vdd, temp, ramp_noise, comparator_noise, comparator_gain):
    """Period jitter and code noise from the densities of I_RAMP and of the comparator's first stage.

    ramp_noise and comparator_noise are (frequencies, density) pairs. I_RAMP's noise, averaged over
    a period or a window, moves the charging time. The comparator's noise, referred to its input
    over its whole band, moves each trip by its voltage over the ramp's slope. Trips are taken as
    independent, so a period holds two of them and a window's count sees one at each end.
    """
    vdd = _supply(vdd)
    ramp = float(sensor.core.ramp_current(temp, vdd))
    period = 1 / float(sensor.frequency(temp, vdd))
    slope = ramp * THRESHOLD / sensor.oscillator.charge[vdd]
    trip = window_noise(*comparator_noise, 0) / comparator_gain / slope
    found = {"noise_jitter_ns": math.hypot(window_noise(*ramp_noise, period) / ramp * period, math.sqrt(2) * trip) * 1e9}
    for mode in ("fast", "slow"):
        window = WINDOW_CYCLES[mode] * CLOCK_PERIOD
        count = float(sensor.count(temp, vdd, mode))
        found[f"noise_{mode}_lsb"] = math.hypot(count * window_noise(*ramp_noise, window) / ramp, math.sqrt(2) * trip / period)
    below = min(max(temp - 0.5, sensor.temps[0]), sensor.temps[-1] - 1)
    per_kelvin = float(sensor.count(below + 1, vdd, "slow") - sensor.count(below, vdd, "slow"))
    found["noise_slow_c"] = found["noise_slow_lsb"] / per_kelvin
    return found


# FIGURES
def figures(sensor, vdd, temp, ready_time=None, transistor_frequency=None):
    """The model's figures at one corner, by name. The timing and agreement figures need their runs."""
    vdd = _supply(vdd)
    found = {}
    for name, error, line in (("trim2", two_point_error(sensor), "chord"), ("trim1", one_point_error(sensor), "line")):
        found[f"{name}_error_c"] = error["error"]
        found[f"{name}_{line}_c"] = error["line"]
        found[f"{name}_supply_c"] = error["supply"]
        found[f"{name}_quantisation_c"] = error["quantisation"]

    for mode in ("fast", "slow"):
        step, at_temp, at_vdd = coarsest_step(sensor, mode)
        found[f"{mode}_lsb_c"] = step
        found[f"{mode}_lsb_temp"] = at_temp
        found[f"{mode}_lsb_vdd"] = at_vdd
    slowest_period = float(np.max(1 / sensor.frequency(sensor.temps, vdd)))
    if ready_time is not None:
        found["ready_us"] = ready_time * 1e6
        for mode in ("fast", "slow"):
            found[f"{mode}_time_ms"] = conversion_time(ready_time, slowest_period, mode) * 1e3
            found[f"{mode}_cycles"] = controller_cycles(ready_time, mode)

    for at in SENSITIVITY_TEMPS:
        found[f"pct_per_v_{at:g}".replace("-", "m")] = supply_sensitivity(sensor, at)
    found["freq_pct_per_v"] = abs(worst_sensitivity(sensor))

    for at in SENSITIVITY_TEMPS:
        found[f"freq_{at:g}_khz".replace("-", "m")] = float(sensor.frequency(at, vdd)) / 1e3
    model_frequency = float(sensor.frequency(temp, vdd))
    found["freq_model_khz"] = model_frequency / 1e3
    if transistor_frequency is not None:
        found["freq_transistor_khz"] = transistor_frequency / 1e3
        found["freq_error_pct"] = frequency_error_pct(model_frequency, transistor_frequency)
    for supply in SUPPLIES:
        label = f"{supply:.2f}".replace(".", "v")
        found[f"cnode_vth_pc_{label}"] = sensor.oscillator.charge[supply] * 1e12
        found[f"toff_ns_{label}"] = sensor.oscillator.t_off[supply] * 1e9
    if sensor.core.reference is not None:
        found |= tied_figures(sensor, vdd)
    return found


def tied_figures(sensor, vdd):
    """The trims, steps, supply sensitivity and 27 C frequency with vth tied to vref."""
    tied = Sensor(sensor.core, sensor.oscillator, tied=True)
    found = {}
    error = two_point_error(tied)
    found["trim2_vref_error_c"] = error["error"]
    found["trim2_vref_chord_c"] = error["line"]
    found["trim2_vref_supply_c"] = error["supply"]
    found["trim2_vref_quantisation_c"] = error["quantisation"]
    for mode in ("fast", "slow"):
        found[f"{mode}_lsb_vref_c"] = coarsest_step(tied, mode)[0]
    found["freq_pct_per_v_vref"] = abs(worst_sensitivity(tied))
    found["freq_27_vref_khz"] = float(tied.frequency(ONE_POINT_TEMP, vdd)) / 1e3
    found["vref_27_mv"] = float(sensor.core.reference_voltage(ONE_POINT_TEMP, vdd)) * 1e3
    return found
