import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError, check_settled_start, check_steady, figure, main_guard, read_points, read_values, read_wrdata  # noqa: E402
import wiltherm_model as model  # noqa: E402

# STOP TIMES
# Only the stop times of the oscillator runs rest on these estimates
RAMP_NODE_ESTIMATE = 2.6e-12  # F
T_OFF_ESTIMATE = 60e-9
FIRST_MARGIN = 1.4  # the first point's estimate, for the corners' capacitors and mismatch
STOP_ROOM = 0.3  # periods after the last edge

AGREEMENT_SETTLE = 10e-6
AGREEMENT_PERIODS = 3.75  # three edges after the settling time, with room for a model 25 % slow
CORE_FLOOR = 100e-9  # I_RAMP below this is the core's zero-current state

# RERUNS
# A transient that stops with 'timestep too small' stops again at the same time with the same
# options, so it is run again with the next finer step cap. An oscillator run that fails otherwise
# (an edge beyond its stop time) is run again once with a longer stop time.
STEP_CAPS = (2e-9, 1e-9, 0.5e-9)
LONGER = 2.5
STOPPED = re.compile(r"(?i)timestep too small")

# CORE SWEEPS
# Start, stop and itl2 of the core's temperature sweep, tried in turn. A sweep point that misses
# itl2 iterations goes on to gmin and source stepping from its diverged iterate, which end in the
# transient fallback, and once a point 11 % off passed as converged. Another direction and limit
# reach the same currents (within 6e-5 in the schematic samples).
CORE_SWEEPS = ((85, -40, 50), (-40, 85, 1000), (85, -40, 1000))
FALLBACK = re.compile(r"(?i)transient op started")
JUMP_LIMIT = 5e-4  # second difference of a swept current over the current, 6e-5 at most when converged

# The two oscillator runs at a supply sit at the two ends of the temperature range, each at the core's
# own I_RAMP and ibias there. The comparator's delay follows its bias current and the temperature, so
# it is neither a fixed time nor exactly proportional to 1/I_RAMP. Fitted at the two ends, the model
# is exact at both trim temperatures, and between them it puts the tracking part of the delay into
# the charging term.
FIT_TEMPS = (model.LOW_TEMP, model.HIGH_TEMP)

# An operating point that only ngspice's transient fallback found may leave a node unsettled, so
# it voids the run as an error does
ERRORS = re.compile(
    r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!\s*$|transient op started"
    r"|^\s*warning from checkvalid|^\s*warning: (upper|lower) limit|ic on non-existent node"
)


# SIMULATION
def simulation_errors(text):
    return [line.strip() for line in text.split("\n") if ERRORS.search(line)]


def run_deck(folder, name, tag=None):
    """Copy benches/NAME.spice into the run folder, run ngspice there and return its log, or fail."""
    deck = folder / f"{tag or name}.spice"
    shutil.copyfile(ROOT / "benches" / f"{name}.spice", deck)
    log = deck.with_suffix(".log")
    environment = os.environ | {"ROOT": str(ROOT)}
    with open(log, "w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    return text, done.returncode, simulation_errors(text)


def checked(result, what):
    text, code, errors = result
    if code or errors:
        raise MeasureError(f"the {what} run failed: " + (errors[0] if errors else f"ngspice exited with {code}"))
    return text


# CORE
class SweepJump(MeasureError):
    pass


def check_smooth(temps, current, what):
    """Fail where a current swept over evenly spaced temperatures leaves its neighbours' curve."""
    jumps = np.abs(np.diff(current, 2)) / np.abs(current[1:-1])
    if len(jumps) and np.max(jumps) > JUMP_LIMIT:
        where = int(np.argmax(jumps)) + 1
        raise SweepJump(f"{what} jumps by {np.max(jumps):.2g} of its value at {temps[where]:g} C")


def read_core(folder, text):
    """I_RAMP, ibias and vref over temperature at each supply, and the core's output capacitance on iramp."""
    table = read_points(text, ("supply", "op_iramp_na", "cout_ff"))
    if [point["supply"] for point in table] != list(model.SUPPLIES):
        raise MeasureError(f"the core runs are not at {model.SUPPLIES} V")
    temps, ramp, bias, threshold, cout = None, {}, {}, {}, {}
    for index, point in enumerate(table):
        supply = point["supply"]
        data = read_wrdata(folder / f"model_core_{index}.dat")
        try:
            order = np.argsort(data["temp-sweep"])
            sweep, ramp[supply], bias[supply] = data["temp-sweep"][order], data["iramp"][order], data["ibias"][order]
            threshold[supply] = data["vref"][order]
        except KeyError as missing:
            raise MeasureError(f"model_core_{index}.dat lacks {missing.args[0]}") from None
        if temps is None:
            temps = sweep
        elif len(sweep) != len(temps) or np.any(sweep != temps):
            raise MeasureError("the core's sweeps are not at the same temperatures")
        if np.min(ramp[supply]) < CORE_FLOOR or point["op_iramp_na"] * 1e-9 < CORE_FLOOR:
            raise MeasureError(f"the core sits at zero current at {supply:g} V")
        check_smooth(temps, ramp[supply], f"I_RAMP at {supply:g} V")
        check_smooth(temps, bias[supply], f"ibias at {supply:g} V")
        check_smooth(temps, threshold[supply], f"vref at {supply:g} V")
        if not 0 < point["cout_ff"] < 1000:
            raise MeasureError(f"the core's output capacitance at {supply:g} V is {point['cout_ff']:g} fF")
        cout[supply] = point["cout_ff"] * 1e-15
    try:
        core = model.Core(temps, ramp, bias, threshold)
    except model.ModelError as error:
        raise MeasureError(str(error)) from None
    return core, cout


def core_tag(attempt):
    return "model_core" + (f"_sweep{attempt}" if attempt else "")


def run_core(folder):
    """The core's currents and output capacitance, from the first sweep of CORE_SWEEPS that holds."""
    for attempt, (start, stop, iterations) in enumerate(CORE_SWEEPS):
        (folder / "model_core_sweep.spice").write_text(
            f".csparam sweep_start={start} sweep_stop={stop} sweep_step={1 if stop > start else -1} sweep_iterations={iterations}\n")
        text, code, errors = run_deck(folder, "model_core", core_tag(attempt))
        last = attempt == len(CORE_SWEEPS) - 1
        if not code and errors and all(FALLBACK.search(error) for error in errors) and not last:
            continue
        text = checked((text, code, errors), "core")
        try:
            return read_core(folder, text)
        except SweepJump:
            if last:
                raise


def core_log(folder):
    """The log of the core run that the bench read, the last of its sweeps."""
    logs = [folder / f"{core_tag(attempt)}.log" for attempt in range(len(CORE_SWEEPS))]
    found = [log for log in logs if log.is_file()]
    if not found or found != logs[: len(found)]:
        raise MeasureError(f"the core runs in {folder} are missing or out of order")
    return found[-1].read_text(errors="replace")


# OSCILLATOR
def oscillator_points():
    """(supply, temperature) of the oscillator runs in the order that they run, shortest period first."""
    return [(supply, temp) for temp in sorted(FIT_TEMPS, reverse=True) for supply in sorted(model.SUPPLIES, reverse=True)]


def write_point(path, supply, temp, ramp, bias, capacitance, stop, step_cap, check):
    path.write_text(f".param supply={supply:.10g} ramp={ramp:.10g} bias={bias:.10g} capacitance={capacitance:.10g}\n"
                    f".csparam celsius={temp:.10g} tstop={stop:.10g} step_cap={step_cap:.10g} check={int(check)}\n")


def read_period(text, check, drift_limit_ppm=100.0):
    values = read_values(text, ("period_ns", "drift_ppm") if check else ("period_ns",))
    if check:
        check_steady([values], drift_limit_ppm)
    if not values["period_ns"] > 0:
        raise MeasureError("the period is not positive")
    return values["period_ns"] * 1e-9


def cap_tag(cap):
    return "_cap" + f"{STEP_CAPS[cap] * 1e9:g}n".replace(".", "p") if cap else ""


def finer_cap(cap, errors):
    """The index in STEP_CAPS for the rerun of a transient that stopped, or None."""
    if any(STOPPED.search(error) for error in errors) and cap + 1 < len(STEP_CAPS):
        return cap + 1
    return None


def attempt_tag(index, attempt):
    longer, cap = attempt
    return f"model_osc_{index}" + ("_longer" if longer else "") + cap_tag(cap)


def next_attempt(attempt, errors):
    """The rerun after an oscillator run that failed with these errors, or None if none is left.

    An attempt is (longer, cap): whether the stop time is stretched, and the index in STEP_CAPS.
    """
    longer, cap = attempt
    if any(STOPPED.search(error) for error in errors):
        finer = finer_cap(cap, errors)
        return None if finer is None else (longer, finer)
    return None if longer else (True, cap)


def run_oscillator(folder, core, cout, check):
    """(supply, I_RAMP, period) at both ends of the range at each supply.

    The shortest period runs first with a generous stop time, and each later stop time comes from the
    period times current of the point before, since the period follows 1/I_RAMP closely. A failed run
    is run again as next_attempt says. With check, each run goes on to a second period and fails
    unless it equals the first.
    """
    edges = 3 if check else 2
    runs, charge = [], None
    for index, (supply, temp) in enumerate(oscillator_points()):
        ramp, bias = float(core.ramp_current(temp, supply)), float(core.bias_current(temp, supply))
        expected = charge / ramp if charge else FIRST_MARGIN * (RAMP_NODE_ESTIMATE * model.THRESHOLD / ramp + T_OFF_ESTIMATE)
        attempt = (False, 0)
        while True:
            stop = (edges + STOP_ROOM) * (LONGER if attempt[0] else 1.0) * expected
            write_point(folder / "model_osc_point.spice", supply, temp, ramp, bias, cout[supply], stop, STEP_CAPS[attempt[1]], check)
            text, code, errors = run_deck(folder, "model_osc", attempt_tag(index, attempt))
            if not code and not errors:
                break
            errors = errors or [f"ngspice exited with {code}"]
            attempt = next_attempt(attempt, errors)
            if attempt is None:
                raise MeasureError(f"the oscillator run at {supply:g} V and {temp:g} C failed: {errors[0]}")
        period = read_period(text, check)
        runs.append((supply, ramp, period))
        charge = period * ramp
    return runs


def oscillator_log(folder, index):
    """The log of the run that gave oscillator point index its period, after the bench's reruns."""
    attempt = (False, 0)
    while True:
        path = folder / f"{attempt_tag(index, attempt)}.log"
        if not path.is_file():
            raise MeasureError(f"{path.name} is missing")
        text = path.read_text(errors="replace")
        errors = simulation_errors(text)
        rerun = next_attempt(attempt, errors)
        if rerun is None or not (folder / f"{attempt_tag(index, rerun)}.log").is_file():
            if errors:
                raise MeasureError(f"{path.name} holds a failed run: {errors[0]}")
            return text
        attempt = rerun


# READY AND AGREEMENT
def read_ready(text):
    values = read_values(text, ("ready_us", "ready_low_v", "iramp_end_na"))
    if values["ready_low_v"] > 0.1:
        raise MeasureError(f"ready is at {values['ready_low_v']:g} V before enable")
    if values["iramp_end_na"] * 1e-9 < CORE_FLOOR:
        raise MeasureError("the core did not start")
    if not values["ready_us"] > 0:
        raise MeasureError("ready rose before enable")
    return values["ready_us"] * 1e-6


# The whole oscillator's operating point once failed into the transient fallback on the extracted
# cells ('singular matrix' at a node of vth_ref's resistor chain, then 'timestep too small'). The run
# is then tried once more with 1 TOhm from every node to ground, which loads no node by more than
# a few pA, and the same operating point converged.
SHUNT = ".option rshunt=1e12"


def next_agreement(attempt, errors):
    """The rerun after an agreement run that failed with these errors, or None if none is left.

    An attempt is (cap, shunt): the index in STEP_CAPS and whether every node has its shunt.
    """
    cap, shunt = attempt
    if not shunt and any(FALLBACK.search(error) for error in errors):
        return (cap, True)
    finer = finer_cap(cap, errors)
    return None if finer is None else (finer, shunt)


def run_agreement(folder, stop):
    """The log of the agreement run, rerun as next_agreement says while it fails."""
    attempt = (0, False)
    while True:
        cap, shunt = attempt
        (folder / "model_agreement_stop.spice").write_text(
            f".csparam settle={AGREEMENT_SETTLE:.6g} tstop={stop:.6g} step_cap={STEP_CAPS[cap]:.6g}\n"
            + (SHUNT + "\n" if shunt else ""))
        tag = "model_agreement" + cap_tag(cap) + ("_shunt" if shunt else "")
        text, code, errors = run_deck(folder, "model_agreement", tag)
        if not code and not errors:
            return text
        attempt = next_agreement(attempt, errors or [f"ngspice exited with {code}"])
        if attempt is None:
            return checked((text, code, errors), "agreement")


def read_agreement(text, drift_limit_ppm=1000.0):
    names = ("transistor_period_ns", "transistor_drift_ppm", "transistor_vr_start_mv", "transistor_vr_mean_mv")
    values = read_values(text, names)
    point = {name.removeprefix("transistor_"): value for name, value in values.items()}
    check_settled_start([point])
    check_steady([point], drift_limit_ppm)
    if not values["transistor_period_ns"] > 0:
        raise MeasureError("the period is not positive")
    return 1 / (values["transistor_period_ns"] * 1e-9)


def read_noise(folder, text):
    """The densities of I_RAMP and of the comparator's first stage, and that stage's gain."""
    values = read_values(text, ("comparator_gain", "noise_iramp_na"))
    if values["noise_iramp_na"] * 1e-9 < CORE_FLOOR:
        raise MeasureError("the core sits at zero current in the noise run")
    if not values["comparator_gain"] > 1:
        raise MeasureError(f"the comparator's first stage has a gain of {values['comparator_gain']:g}")
    densities = []
    for name in ("core", "comparator"):
        data = read_wrdata(folder / f"model_noise_{name}.dat")
        try:
            densities.append((data["frequency"], data["onoise_spectrum"]))
        except KeyError as missing:
            raise MeasureError(f"model_noise_{name}.dat lacks {missing.args[0]}") from None
    return densities[0], densities[1], values["comparator_gain"]


# BENCH
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED", "PDK_ROOT")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, given in (("header.spice", os.environ["SIGNOFF_HEADER"]), ("cells.spice", os.environ["SIGNOFF_NETLIST"])):
        if not Path(given).is_file():
            raise MeasureError(f"{given} is missing")
        if not (folder / name).exists() or not (folder / name).samefile(given):
            (folder / name).unlink(missing_ok=True)
            (folder / name).symlink_to(given)
    return folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), bool(os.environ["SIGNOFF_SEED"])


def main():
    folder, vdd, temp, sampled = environment()

    core, cout = run_core(folder)
    try:
        sensor = model.Sensor(core, model.fit_oscillator(run_oscillator(folder, core, cout, check=not sampled)))
    except model.ModelError as error:
        raise MeasureError(str(error)) from None

    # The rows without samples (conversion times, steps, agreement) are judged on the run without a
    # seed alone. The sampled runs, which only the trim rows read, leave out the ready, agreement
    # and noise runs and the oscillator's steadiness check, to keep the CI time.
    ready_time = transistor_frequency = noise = None
    if not sampled:
        noise = read_noise(folder, checked(run_deck(folder, "model_noise"), "noise"))
        ready_time = read_ready(checked(run_deck(folder, "model_ready"), "ready"))
        period = 1 / float(sensor.frequency(temp, vdd))
        stop = AGREEMENT_SETTLE + AGREEMENT_PERIODS * period
        transistor_frequency = read_agreement(run_agreement(folder, stop))

    try:
        found = model.figures(sensor, vdd, temp, ready_time, transistor_frequency)
        if noise:
            found |= model.noise_estimate(sensor, vdd, temp, *noise)
    except model.ModelError as error:
        raise MeasureError(str(error)) from None
    for name, value in found.items():
        figure(name, value)


if __name__ == "__main__":
    main_guard(main)
