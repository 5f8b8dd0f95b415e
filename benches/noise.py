import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError, figure, main_guard  # noqa: E402
import noise  # noqa: E402

# This bench runs no transient, so it takes t_off as the osc bench's share of the period at 27 C.
# The model bench passes its own period.
OFF_SHARE = 0.07

NOTE = ("Estimate from .noise of the ramp current and of the comparator at its switching point: ngspice has no "
        "periodic noise analysis and its devices are silent in transient, so these figures are not simulated jitter.")


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the bench runs under signoff")
    supply, celsius = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    try:
        simulation = noise.run_decks(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                     os.environ["SIGNOFF_NETLIST"], supply)
        charge_time = simulation.node_capacitance * noise.THRESHOLD / simulation.ramp_current
        period = charge_time / (1 - OFF_SHARE)
        figures = noise.estimate(simulation.ramp_noise, simulation.threshold_noise, period, simulation.ramp_current,
                                 simulation.node_capacitance, noise.ptat_steps(period, celsius))
    except noise.NoiseError as error:
        raise MeasureError(str(error)) from None

    print(NOTE)
    for name, value in simulation.figures().items():
        figure(name, value)
    figure("assumed_period_us", period * 1e6)
    for name, value in figures.items():
        figure(name, value)


if __name__ == "__main__":
    main_guard(main)
