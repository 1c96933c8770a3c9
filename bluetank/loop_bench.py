"""Corner loop bench"""

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from bluetank import bbpd, dco, spice
from bluetank.loop import LoopSetup, REFERENCE_PERIOD, analyse, freeze_netlist, simulate, first_feedback_edge
from bluetank.loop_parameters import REFERENCE_JITTER, SEED, fit_oscillator, model_parameters, model_run
from bluetank.loopmeasure import agreement_pct, count_check, sign_check, step_response
from bluetank.measure import crossings

ROOT = spice.ROOT
SETTLING_LIMIT = 375
HELD_CYCLES = 32
SETUP_CYCLES = 9
SETTLING_START = 50e-12
LOCK_BAND = 10e-12
TRANSISTOR_CYCLES = 10
# Reference cycles of the transistor calibration, by mode. In 4G the divider's first feedback edge
# comes 8.4 ns after its release at cycle 7. In 3G the mode write moves band and sel16 at cycle 7 and
# releases the divider a cycle later, so at ss the first falling fb edge came at 71.8 ns and the rising
# one after the ninth cycle; two more cycles hold it
CALIBRATION_CYCLES = {32: 9, 24: 11}
SIGN_OFFSET = 20e-12
SIGN_STEP_CYCLE = 5

# Logic outputs that reset to one (band and sel16 in 4G, coarse 64, fine 32), which the operating
# point must see at that level
RESET_HIGH = ("band", "sel16", "c6") + tuple(f"f{k}" for k in range(32))
START_LINES = ["v(band)", "v(sel16)"] + [f"v(c{k})" for k in range(7)] + ["fine_code"]
START_SETTLED = 0.6e-9

# Kick the tank as the oscillator's own bench does. The loop deck's 50 mV a side drove about 25 mA
# through the coil at the operating point, and at ss that operating point found no solution without
# a singular matrix.
TANK_START = 0.02

# The divider model starts to count this long after the reference edge that releases it, from the
# bridges, the release ramp and the edge's own shaping (found at tt in 4G).
RELEASE_DELAY = 43e-12


def log(message):
    print(f"loop: {message}", flush=True)


class CpuClock:
    """CPU seconds of this bench's child processes since the last reading."""

    def __init__(self):
        self.mark = spice.child_cpu()

    def lap(self):
        now = spice.child_cpu()
        spent, self.mark = now - self.mark, now
        return spent


def start_steps(waves, names, vdd, settled=START_SETTLED):
    """Logic lines whose level at the start differs from their level once the logic has stepped."""
    time = waves.get("time")
    if time is None or len(time) < 2 or time[0] > 0 or time[-1] < settled:
        raise spice.SimulationError(f"the run does not cover the first {settled * 1e9:.1f} ns")
    stepped = []
    for name in names:
        if name not in waves:
            raise spice.SimulationError(f"the run did not save {name}")
        level = np.interp([0.0, settled], time, waves[name])
        if not np.all(np.isfinite(level)):
            raise spice.SimulationError(f"{name} is not a number at the start")
        if abs(level[1] - level[0]) > vdd / 2:
            stepped.append(name)
    return stepped


def preset_codes(setup, fitted):
    integer = int(math.floor(fitted["needed"]))
    fraction = int(round((fitted["needed"] - integer) * 4096)) % 4096
    return replace(setup, coarse=fitted["coarse"], fine_integer=integer, fine_fraction=fraction)


def behaviour(fitted, ndiv):
    """Parameters of the behavioural oscillator and dividers from the fit, at the preset coarse code."""
    middle = fitted["frequency_hz"] + 32 * fitted["fine_gain_hz"]
    if ndiv == 32:
        return {"f4g": f"{middle:.6e}", "kf4": f"{fitted['fine_gain_hz']:.6e}", "cref": fitted["coarse"]}
    return {"f3g": f"{middle:.6e}", "kf3": f"{fitted['fine_gain_hz']:.6e}", "cref": fitted["coarse"]}


def settling(base, fitted, workdir, vdd):
    """Transistor detector and logic on the fitted behavioural oscillator, from a 50 ps start, to lock."""
    # Hold the divider model's phase so its first edge after release lands near the start error
    start = -0.5 - (SETTLING_START - RELEASE_DELAY) / REFERENCE_PERIOD
    parameters = behaviour(fitted, base.ndiv)
    parameters["start"] = f"{start:.6f}"
    cycles = SETUP_CYCLES + SETTLING_LIMIT + HELD_CYCLES
    setup = replace(base, oscillator="behavioural", dividers="behavioural", detector="transistor",
                    behaviour=parameters, stop=base.reference_delay + cycles * REFERENCE_PERIOD,
                    hold_after=HELD_CYCLES, trigger="v(lock)")
    log(f"settling run: behavioural oscillator and dividers, transistor detector, up to {cycles} cycles")
    waves, cpu = simulate(setup, Path(workdir) / "settling")
    figures = analyse(waves, setup, vdd, LOCK_BAND, HELD_CYCLES)
    if "phase" not in figures:
        raise spice.SimulationError("the settling run has fewer than 32 cycles with a feedback edge")
    verdict, phase = figures["verdict"], figures["phase"]
    settled = int(verdict["locked"] and 0 <= verdict["flag_cycle"] <= SETTLING_LIMIT)
    log(f"settling run: start {phase['start_error'] * 1e12:+.1f} ps, lock flag from cycle {verdict['flag_cycle']} "
        f"for {verdict['flag_cycles']} cycles, phase within {LOCK_BAND * 1e12:.0f} ps from cycle "
        f"{phase['settled_cycle']}, {cpu['cpu_s']:.0f} s")
    return setup, figures, {"settled": settled, "settling_lock_cycle": verdict["flag_cycle"],
                            "settling_held_cycles": verdict["flag_cycles"],
                            "settling_start_ps": phase["start_error"] * 1e12,
                            "settling_mean_error_ps": phase["mean_error"] * 1e12,
                            "settling_cpu_s": cpu["cpu_s"]}


def transistor_runs(base, fitted, workdir, vdd, figures):
    """Ten reference cycles on transistors from the fitted codes, with a start and a step of small phase error."""
    workdir = Path(workdir)
    count = CALIBRATION_CYCLES[base.ndiv]
    calibration = replace(base, stop=base.reference_delay + count * REFERENCE_PERIOD)
    log(f"transistor calibration: {count} cycles")
    waves, cpu = simulate(calibration, workdir / "calibrate", extra_saved=START_LINES)
    log(f"transistor calibration: {cpu['cpu_s']:.0f} s, {cpu['cpu_s'] / cpu['points'] * 1e3:.2f} ms a step")
    figures["calibration_cpu_s"] = cpu["cpu_s"]

    # Check that the operating point saw the logic's reset levels
    stepped = start_steps(waves, START_LINES, vdd)
    if stepped:
        raise spice.SimulationError("the logic stepped " + ", ".join(stepped) + " at the start of the transient")
    first, natural = first_feedback_edge(waves, vdd)

    # Step the reference only at the first feedback edge onto the aimed start, and again by twice
    # the start halfway through, so the error changes sign. Up to that edge the run repeats the
    # calibration exactly. A shift at the releasing edge, chosen to keep the release clear of the
    # divider clock, started the run at ss in 4G one divider-clock period (506 ps) off its aim.
    steps = ((first, natural - SIGN_OFFSET), (first + SIGN_STEP_CYCLE, 2 * SIGN_OFFSET))
    late = max(natural - SIGN_OFFSET, 0.0)
    run = replace(base, stop=base.reference_delay + late + (first + 0.6 + TRANSISTOR_CYCLES) * REFERENCE_PERIOD,
                  reference_steps=steps)
    log(f"transistor run: calibration starts at {natural * 1e12:+.1f} ps in cycle {first}, "
        f"start aimed at {SIGN_OFFSET * 1e12:+.1f} ps, "
        f"reference step of {2 * SIGN_OFFSET * 1e12:+.1f} ps at cycle {SIGN_STEP_CYCLE}")
    waves, cpu = simulate(run, workdir / "main", extra_saved=["v(xpll.p)", "v(xpll.n)", "fine_code"])
    log(f"transistor run: {cpu['cpu_s']:.0f} s, {cpu['cpu_s'] / cpu['points'] * 1e3:.2f} ms a step")
    figures["transistor_cpu_s"] = cpu["cpu_s"]
    found = analyse(waves, run, vdd, LOCK_BAND, TRANSISTOR_CYCLES)
    start = found["release_index"]
    if start < 0 or found["errors"].size < start + TRANSISTOR_CYCLES:
        raise spice.SimulationError("the transistor run has fewer than ten cycles after the divider's release")
    window = slice(start, start + TRANSISTOR_CYCLES)
    errors = found["errors"][window]
    codes = found["fine_codes"][window]
    figures["transistor_start_ps"] = errors[0] * 1e12
    log("transistor run: errors " + " ".join(f"{value * 1e12:+.1f}" for value in errors) + " ps")
    log("transistor run: fine codes " + " ".join(f"{value:.0f}" for value in codes))

    # Count the tank's cycles in every feedback period and the feedback edges against the reference
    time = waves["time"]
    tank = crossings(time, waves["v(p)"] - waves["v(n)"], 0.0, "rise")
    count = count_check(found["reference_edges"][window], crossings(time, waves["v(fb)"], vdd / 2, "rise"),
                        tank, base.ndiv)
    log(f"transistor run: tank cycles in each feedback period {count['tank_counts']}, "
        f"{count['feedback_edges']} feedback edges on {count['reference_edges']} reference edges")
    figures["count_ok"] = count["ok"]

    # Judge the correction before and after the step
    halves = [sign_check(errors[:SIGN_STEP_CYCLE], codes[:SIGN_STEP_CYCLE], fitted["fine_gain_hz"]),
              sign_check(errors[SIGN_STEP_CYCLE:], codes[SIGN_STEP_CYCLE:], fitted["fine_gain_hz"])]
    for label, half in zip(("start", "step"), halves):
        log(f"transistor run: {label} at {half['start_error'] * 1e12:+.1f} ps, fine code moved "
            f"{half['fine_motion']:+.0f}, error ended at {half['end_error'] * 1e12:+.1f} ps")
    figures["sign_ok"] = int(all(half["ok"] for half in halves))
    return figures


def model_error(setup, figures, fitted, detector):
    """The model on the settling run's start and reference edges, against the run's phase step response."""
    start = figures["release_index"]
    errors = figures["errors"][start:]
    parameters = model_parameters(setup.ndiv, fitted, detector)
    modelled = model_run(parameters, setup, start, errors.size, float(errors[0]))["error"]
    measured, predicted = step_response(errors), step_response(modelled)
    log(f"model: crossing after {predicted['crossing_cycles']:.2f} cycles against {measured['crossing_cycles']:.2f}, "
        f"slew {predicted['slew'] * 1e12:+.3f} against {measured['slew'] * 1e12:+.3f} ps a cycle")
    return agreement_pct(measured, predicted)


def bench(corner_name, ndiv, workdir, figures=None):
    """Every figure of the bench at one corner and mode, gathered into figures as each is found."""
    figures = {} if figures is None else figures
    band = dco.band_of_ndiv(ndiv)
    vdd = float(spice.corner(corner_name)["vdd"])
    workdir = Path(workdir)
    log(f"loop bench at {corner_name}, ndiv {ndiv}, in {workdir}")
    clock = CpuClock()
    freeze_netlist(workdir, corner_name)

    # Fit the oscillator at this corner and mode, and correct the preset at the nearest whole code
    fitted = fit_oscillator(corner_name, band, workdir / "dco")
    nearest = int(round(fitted["needed"]))
    measured = dco.measure(corner_name, band, [(fitted["coarse"], nearest)], workdir / "dco")
    measured = measured[(fitted["coarse"], nearest)]["frequency"]
    departure = (measured - fitted["frequency_hz"] - nearest * fitted["fine_gain_hz"]) / fitted["fine_gain_hz"]
    fitted = dict(fitted, needed=nearest + (dco.TARGET[band] - measured) / fitted["fine_gain_hz"],
                  frequency_hz=measured - nearest * fitted["fine_gain_hz"])
    figures["fit_cpu_s"] = clock.lap()
    log(f"fit: fine {nearest} runs {departure:+.2f} units off the chord, preset {fitted['needed']:.3f}, "
        f"{figures['fit_cpu_s']:.0f} s")
    base = preset_codes(LoopSetup(corner=corner_name, ndiv=ndiv, gear=1, dwell=0, lock_window=0,
                                  reference_jitter=REFERENCE_JITTER, seed=SEED, reset_high=RESET_HIGH,
                                  tank_start=TANK_START), fitted)
    figures.update({"fit_coarse": fitted["coarse"], "fit_fine": fitted["needed"],
                    "fine_gain_khz": fitted["fine_gain_hz"] / 1e3})

    # Settle on the behavioural oscillator and compare the model with it, then run the transistors
    setup, settled_figures, found = settling(base, fitted, workdir, vdd)
    figures.update(found)
    clock.lap()
    detector = bbpd.detector_parameters(corner_name, workdir / "bbpd")
    figures["detector_cpu_s"] = clock.lap()
    log(f"detector: offset {detector['offset_s'] * 1e12:+.3f} ps, history {detector['history_s'] * 1e12:.3f} ps, "
        f"{figures['detector_cpu_s']:.0f} s")
    figures["model_error_pct"] = model_error(setup, settled_figures, fitted, detector)
    transistor_runs(base, fitted, workdir / "transistor", vdd, figures)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Corner loop bench")
    spice.bench_arguments(parser)
    args = parser.parse_args(argv)
    try:
        ndiv = int(args.ndiv)
        dco.band_of_ndiv(ndiv)
        spice.corner(args.corner)
    except (ValueError, spice.SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    workdir = Path(args.workdir or ROOT / "build" / "loop_bench" / f"{args.corner}_{ndiv}").resolve()
    figures = {}
    try:
        bench(args.corner, ndiv, workdir, figures)
    except (spice.SimulationError, ValueError, FileNotFoundError, RuntimeError) as error:
        failure = error
    else:
        failure = None

    # Print what was found even when a later run failed, then fail
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {spice.child_cpu():.1f}")
    if failure is not None:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
