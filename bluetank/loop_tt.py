"""Whole loop on transistors at one corner"""

import argparse
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from bluetank import bbpd, spice
from bluetank.loop import (LoopSetup, REFERENCE_PERIOD, analyse, freeze_netlist, simulate,
                           first_feedback_edge)
from bluetank.loop_parameters import REFERENCE_JITTER, SEED, model_parameters, model_run
from bluetank.loopmeasure import agreement_pct, cycle_frequencies, settled_level, step_pattern, step_response
from bluetank.measure import crossings, frequency

ROOT = spice.ROOT
REGISTERS = ROOT / "rtl" / "regs.sv"
FIT_CODES_SPAN = 8
FIT_STOP = 12e-9
FIT_SETTLE = 4e-9
# The tail mirror gate (ntail) climbs some 5 mV while the oscillation builds up and then relaxes
# with 26 ns, so the preset is read at the nearest code only after 48 ns
TAIL_GATE = "xpll.xdco.xcore.ntail"
SETTLED_STOP = 72e-9
SETTLED_FROM = 48e-9
TAIL_GATE_DRIFT = 1e-3
# Start late rather than early: the loop's own mean error sits 1 to 2 ps early of the reference
# (attempts 5 to 8), so a late start lies farther outside the judgement's 20 ps pull-in band
START_ERROR = 25e-12
# Release at least this far ahead of the clock edge that the divider must count, and no more.
# At tt the divider skipped an edge 71 ps after the release.
SAFE_WAIT = (150e-12, 450e-12)
MINIMUM_CLOCK_TO_FEEDBACK = 100e-12
START_TOLERANCE = 2e-12
HELD_CYCLES = 16
START_GEAR = 1
# Cycles after the release that the run allows for the lock flag, sized by count so that the whole
# bench stays within 45 CPU minutes on a 2.45 GHz core: about 455 s for the fit, the start
# calibration and the detector, and 13.3 s a reference cycle with the quasi-static fine bank (attempt
# 10 of the lock flag record), with the cycles before the release and the held cycles on top. The model
# gives the flag at cycle 73 to 114 from this start for presets within 0.2 unit of the target
# (python3 -m bluetank.window_scan --dwell 32 --lock-window 16 --start-ps 25 --gear 1 --seeds 16
# --cycles 400), and the transistor loop raised it at cycle 119. A run that locks ends HELD_CYCLES
# after the flag rises.
LOCK_LIMIT = 128
CALIBRATION_CYCLES = 10
LOCK_BAND = 10e-12
FLOOR_CYCLES = 5
FLOOR_SKIP = 10e-9


def log(message):
    print(f"loop_tt: {message}", flush=True)


def register_windows(path=REGISTERS):
    """Reset codes and lengths in cycles of the gear window and the lock window, read from the register file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no register file {path}")
    text = path.read_text()
    lengths = {int(code): int(cycles) for code, cycles in
               re.findall(r"2'd(\d)\s*:\s*return\s+7'd(\d+)\s*;", text)}
    fallback = re.findall(r"default\s*:\s*return\s+7'd(\d+)\s*;", text)
    if not lengths or len(fallback) != 1:
        raise ValueError(f"{path} gives no window lengths")
    windows = {"lengths": lambda code: lengths.get(code, int(fallback[0]))}
    for name in ("dwell", "lock"):
        resets = re.findall(rf"\b{name}_code\s*<=\s*2'd(\d)\s*;", text)
        if len(resets) != 1:
            raise ValueError(f"{path} gives {len(resets)} reset values of {name}_code, not one")
        code = int(resets[0])
        windows[name] = (code, windows["lengths"](code))
    return windows


def oscillator_frequency(setup, workdir, coarse, fine):
    """Oscillator frequency in the loop deck itself with the codes held, so the fit shares the run's steps."""
    run = replace(setup, logic="held", coarse=coarse, fine_integer=fine, fine_fraction=0, stop=FIT_STOP)
    waves, _ = simulate(run, workdir, extra_saved=["v(xpll.p)", "v(xpll.n)"])
    time = waves["time"]
    settled = time > FIT_SETTLE
    return frequency(time[settled], waves["v(p)"][settled] - waves["v(n)"][settled], 0.0)


def settled_frequency(setup, workdir, coarse, fine):
    """Oscillator frequency with the codes held, read once the tail mirror gate has settled.

    Also returns the frequency over the early window that the other fit runs use, and the gate's
    settling, so that the log shows what the later reading removes.
    """
    run = replace(setup, logic="held", coarse=coarse, fine_integer=fine, fine_fraction=0, stop=SETTLED_STOP)
    waves, _ = simulate(run, workdir, extra_saved=["v(xpll.p)", "v(xpll.n)", f"v({TAIL_GATE})"])
    time = waves["time"]
    tank = waves["v(p)"] - waves["v(n)"]
    gate = waves["v(" + TAIL_GATE.removeprefix("xpll.") + ")"]
    early = (time > FIT_SETTLE) & (time < FIT_STOP)
    late = time > SETTLED_FROM
    middle = SETTLED_FROM + (SETTLED_STOP - SETTLED_FROM) / 2
    drift = float(np.mean(gate[time > middle]) - np.mean(gate[late & (time <= middle)]))
    log(f"fit: tail mirror gate moves {drift * 1e3:+.2f} mV across the reading from {SETTLED_FROM * 1e9:.0f} ns")
    if abs(drift) > TAIL_GATE_DRIFT:
        raise spice.SimulationError(f"the tail mirror gate still moves {drift * 1e3:+.2f} mV after "
                                    f"{SETTLED_FROM * 1e9:.0f} ns")
    reading = {"frequency": frequency(time[late], tank[late], 0.0),
               "early": frequency(time[early], tank[early], 0.0), "tail_gate_tau": None}

    # Report the gate's settling; a gate that no longer settles as one exponential only goes unreported
    try:
        settling = settled_level(time, gate, 2 * FIT_SETTLE)
    except ValueError as error:
        log(f"fit: tail mirror gate shows no single settling, {error}")
    else:
        log(f"fit: tail mirror gate settles by {settling['step'] * 1e3:+.2f} mV with {settling['tau'] * 1e9:.0f} ns "
            f"to {settling['level']:.5f} V")
        reading["tail_gate_tau"] = settling["tau"]
    return reading


def fit(setup, workdir):
    """Coarse and fine presets for the target frequency from five oscillator runs."""
    target = setup.ndiv * 125e6
    workdir = Path(workdir)
    middle = oscillator_frequency(setup, workdir / "c64_f32", 64, 32)
    upper = oscillator_frequency(setup, workdir / f"c{64 + FIT_CODES_SPAN}_f32", 64 + FIT_CODES_SPAN, 32)
    coarse_gain = (upper - middle) / FIT_CODES_SPAN
    log(f"fit: {middle / 1e9:.5f} GHz at coarse 64, {coarse_gain / 1e6:.3f} MHz a coarse step")
    if not coarse_gain > 0:
        raise spice.SimulationError("the coarse bank does not raise the frequency")
    coarse = int(round(64 + (target - middle) / coarse_gain))
    if not 0 <= coarse <= 127:
        raise spice.SimulationError(f"target {target / 1e9} GHz lies outside the coarse bank (code {coarse})")
    low = oscillator_frequency(setup, workdir / f"c{coarse}_f0", coarse, 0)
    high = oscillator_frequency(setup, workdir / f"c{coarse}_f64", coarse, 64)
    fine_gain = (high - low) / 64
    if not fine_gain > 0:
        raise spice.SimulationError("the fine bank does not raise the frequency")
    fine = (target - low) / fine_gain
    log(f"fit: coarse {coarse}, {low / 1e9:.5f} to {high / 1e9:.5f} GHz over the fine bank, "
        f"{fine_gain / 1e3:.1f} kHz a fine unit, fine preset {fine:.3f}")
    if not 4 <= fine <= 60:
        raise spice.SimulationError(f"fine preset {fine:.2f} lies too near the bank's end")

    # Correct the preset at the nearest whole code, where the bank departs from its chord by about a unit
    # Correct the preset at the nearest whole code, where the bank departs from its chord by about a unit.
    # The chord runs share the early window, so the departure is read there; the preset is read settled.
    nearest = int(round(fine))
    reading = settled_frequency(setup, workdir / f"c{coarse}_f{nearest}", coarse, nearest)
    measured = reading["frequency"]
    departure = (reading["early"] - (low + fine_gain * nearest)) / fine_gain
    shift = (measured - reading["early"]) / fine_gain
    fine = nearest + (target - measured) / fine_gain
    log(f"fit: fine {nearest} runs {departure:+.2f} units off the chord, {shift:+.3f} units faster once "
        f"settled, corrected preset {fine:.3f}")
    return {"coarse": coarse, "fine": fine, "fine_gain_hz": fine_gain, "coarse_gain_hz": coarse_gain,
            "frequency_low": low, "frequency_high": high, "nearest": nearest, "frequency_nearest": measured,
            "chord_units": departure, "settled_shift_units": shift, "tail_gate_tau_s": reading["tail_gate_tau"]}


def presets(setup, fitted, offset=0.0):
    fine = fitted["fine"] + offset
    integer = int(math.floor(fine))
    fraction = int(round((fine - integer) * 4096)) % 4096
    return replace(setup, coarse=fitted["coarse"], fine_integer=integer, fine_fraction=fraction)


def reference_shift(waves, vdd, edges_per_feedback, target, tolerance=None, signs=(1, -1)):
    """Shift of the reference that puts the first feedback edge near the target phase error.

    The oscillator runs free of the reference, so moving the reference (and with it the divider's
    reset release) by a shift moves the release along the divider clock. The aim is the target
    times each of signs. The divider counts from
    the first clock edge that its setup time allows, which is found back from the edge that
    launched the first feedback edge, and fb follows that counted edge by a fixed delay. Shifts are
    kept to those that leave the release well clear of a clock edge.
    """
    time = waves["time"]
    release = crossings(time, waves["v(div_rst_n)"], vdd / 2, "rise")
    clock = crossings(time, waves["v(div2)"], vdd / 2, "rise")
    reference = crossings(time, waves["v(ref)"], vdd / 2, "rise")
    feedback = crossings(time, waves["v(fb)"], vdd / 2, "rise")
    if not len(release) or not len(feedback[feedback > release[0]]):
        raise spice.SimulationError("the calibration run shows no divider release or no feedback edge")
    release = release[0]
    feedback = feedback[feedback > release][0]
    launching = np.flatnonzero(clock < feedback - MINIMUM_CLOCK_TO_FEEDBACK)
    if launching.size < edges_per_feedback:
        raise spice.SimulationError("the calibration run has too few divider-clock edges")
    first = clock[launching[-1] - (edges_per_feedback - 1)]
    if first < release:
        raise spice.SimulationError("the divider counted a clock edge before its release")
    delay = feedback - first
    ahead = reference[np.argmin(np.abs(reference - feedback))]
    period = float(np.mean(np.diff(clock[-8:])))
    error = feedback - ahead
    log(f"calibration: feedback edge {error * 1e12:.1f} ps from its reference edge, "
        f"{(first - release) * 1e12:.0f} ps from release to the first counted clock edge, "
        f"clock period {period * 1e12:.2f} ps")
    best = None
    for shift in np.arange(0.0, period, 1e-12):
        wait = (first - release - shift) % period
        edge = release + shift + wait
        new_error = edge + delay - (ahead + shift)
        if not SAFE_WAIT[0] <= wait <= SAFE_WAIT[1]:
            continue
        for aim in (sign * target for sign in signs):
            distance = abs(new_error - aim)
            if best is None or distance < best[0]:
                best = (distance, shift, new_error)
    if best is None:
        raise spice.SimulationError("no reference shift keeps the release clear of the divider clock")
    if best[0] > (2 * abs(target) if tolerance is None else tolerance):
        raise spice.SimulationError(f"the nearest start error that a shift reaches is {best[2] * 1e12:.0f} ps")
    return float(best[1]), float(best[2])


def floor(setup, fitted, workdir):
    """Cycle-to-cycle frequency of the oscillator in the loop deck with its codes held, quiet and toggling."""
    vdd = float(spice.corner(setup.corner)["vdd"])
    fine = fitted["nearest"]
    expected = fitted["frequency_nearest"]
    figures = {}
    for mode in ("held", "toggling"):
        run = replace(setup, logic=mode, fine_integer=fine, fine_fraction=0,
                      stop=setup.reference_delay + (FLOOR_CYCLES + 0.5) * REFERENCE_PERIOD + FLOOR_SKIP)
        log(f"floor: codes held at coarse {run.coarse}, fine {fine}, {mode}")
        waves, cpu = simulate(run, Path(workdir) / mode, extra_saved=["v(xpll.p)", "v(xpll.n)"])
        time = waves["time"]
        steps = step_pattern(time[time > 1e-9], setup.oscillator_period / 50)
        tank = crossings(time, waves["v(p)"] - waves["v(n)"], 0.0, "rise")
        reference = crossings(time, waves["v(ref)"], vdd / 2, "rise")
        reference = reference[reference > FLOOR_SKIP]
        units = (cycle_frequencies(tank, reference) - expected) / fitted["fine_gain_hz"]
        jumps = np.diff(units)
        name = "quiet" if mode == "held" else "toggling"
        figures.update({
            f"floor_{name}_mean_step_ps": steps["mean_step"] * 1e12,
            f"floor_{name}_full_step_share": steps["full_share"],
            f"floor_{name}_offset_units": float(np.mean(units)),
            f"floor_{name}_rms_units": float(np.sqrt(np.mean(jumps ** 2))),
            f"floor_{name}_peak_units": float(np.max(np.abs(jumps))),
            f"floor_{name}_cpu_s": cpu["cpu_s"],
        })
        log(f"floor: {name}: per-cycle frequency {' '.join(f'{value:+.3f}' for value in units)} fine units "
            f"from the fit, mean step {steps['mean_step'] * 1e12:.3f} ps")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole loop on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ndiv", type=int, default=int(os.environ.get("SIGNOFF_NDIV", "32")))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--replot", help="draw the plot from the main run in this run folder, and run nothing")
    parser.add_argument("--truncation", type=int, default=7,
                        help="trtol of the loop deck under XSPICE (7 holds the block decks' 5 ps steps)")
    parser.add_argument("--sparse", action="store_true", help="solve with Sparse 1.3 in place of KLU")
    parser.add_argument("--floor", action="store_true",
                        help="fit, then measure the oscillator's numerical frequency floor in the loop deck, and stop")
    args = parser.parse_args(argv)
    if args.replot:
        return replot(Path(args.replot), args)
    workdir = Path(args.workdir or ROOT / "build" / "loop_tt" / f"{args.corner}_{args.ndiv}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(spice.corner(args.corner)["vdd"])
    if not 1 <= args.truncation <= 7:
        raise ValueError(f"truncation {args.truncation} is outside 1 to 7")
    windows = register_windows()
    dwell_code, dwell_cycles = windows["dwell"]
    lock_code, lock_cycles = windows["lock"]
    base = LoopSetup(corner=args.corner, ndiv=args.ndiv, gear=START_GEAR, dwell=dwell_code,
                     lock_window=lock_code, reference_jitter=REFERENCE_JITTER, seed=SEED,
                     truncation=args.truncation, klu=not args.sparse)
    log(f"corner {args.corner}, ndiv {args.ndiv}, run folder {workdir}")
    freeze_netlist(workdir, args.corner)

    # Fit the codes at this corner
    fitted = fit(base, workdir / "fit")
    setup = presets(base, fitted)
    print(f"fit_coarse = {fitted['coarse']}")
    print(f"fit_fine = {fitted['fine']:.4f}")
    print(f"fine_gain_khz = {fitted['fine_gain_hz'] / 1e3:.2f}")
    print(f"fit_chord_units = {fitted['chord_units']:.3f}")
    print(f"fit_settled_shift_units = {fitted['settled_shift_units']:.4f}")
    print(f"fit_cpu_s = {spice.child_cpu():.0f}")
    if fitted["tail_gate_tau_s"] is not None:
        print(f"tail_gate_tau_ns = {fitted['tail_gate_tau_s'] * 1e9:.1f}")
    if args.floor:
        for key, value in floor(setup, fitted, workdir / "floor").items():
            print(f"{key} = {value:.4f}")
        return 0

    # Calibrate the start phase and the CPU time a step on a short run of the same deck
    calibration = replace(setup, stop=setup.reference_delay + CALIBRATION_CYCLES * REFERENCE_PERIOD)
    waves, cpu = simulate(calibration, workdir / "calibrate", extra_saved=["v(xpll.div2)"])
    per_step = cpu["cpu_s"] / cpu["points"]
    log(f"calibration: {cpu['points']:.0f} steps in {cpu['cpu_s']:.1f} s, {per_step * 1e3:.2f} ms a step")
    print(f"cpu_ms_per_step = {per_step * 1e3:.3f}")
    print(f"calibration_cpu_s = {cpu['cpu_s']:.0f}")
    shift, start_error = reference_shift(waves, vdd, args.ndiv // 2, START_ERROR, START_TOLERANCE, signs=(1,))
    first, _ = first_feedback_edge(waves, vdd)
    print(f"start_error_ps = {start_error * 1e12:.1f}")

    # Start at the fitted preset; the oscillator runs at the reset codes until the release, so the
    # calibration still holds
    delay = setup.reference_delay + shift
    setup = replace(setup, reference_delay=delay)
    log(f"start: gear {START_GEAR}, integrator at the fit, {dwell_cycles}-cycle gear windows, "
        f"{lock_cycles}-cycle lock window")

    # The model's lock cycle for the same start and reference edges, printed beside the run's
    before = spice.child_cpu()
    detector = bbpd.detector_parameters(args.corner, workdir / "bbpd")
    print(f"detector_cpu_s = {spice.child_cpu() - before:.0f}")
    log(f"detector: offset {detector['offset_s'] * 1e12:+.3f} ps, history {detector['history_s'] * 1e12:.3f} ps")
    local = fitted["frequency_nearest"] - fitted["nearest"] * fitted["fine_gain_hz"]
    oscillator = {"coarse": fitted["coarse"], "frequency_hz": local,
                  "fine_gain_hz": fitted["fine_gain_hz"], "coarse_step_hz": fitted["coarse_gain_hz"]}
    parameters = model_parameters(args.ndiv, oscillator, detector, dwell_cycles, lock_cycles)
    predicted = model_run(parameters, setup, first, LOCK_LIMIT, start_error)["lock_cycle"]
    print(f"model_lock_cycle = {predicted}")

    # Run until the lock flag has been up for the held cycles, or to the count
    cycles = first + LOCK_LIMIT + HELD_CYCLES
    run = replace(setup, stop=delay + cycles * REFERENCE_PERIOD, hold_after=HELD_CYCLES, trigger="v(lock)")
    log(f"main run: up to {cycles} reference cycles, about {cycles / CALIBRATION_CYCLES * cpu['cpu_s'] / 60:.0f} "
        f"minutes, ending {HELD_CYCLES} cycles after the lock flag rises")
    waves, cpu = simulate(run, workdir / "main")
    print(f"main_cpu_s = {cpu['cpu_s']:.0f}")
    figures = analyse(waves, run, vdd, LOCK_BAND, HELD_CYCLES)
    if "phase" not in figures:
        raise spice.SimulationError(f"the main run has fewer than {HELD_CYCLES} cycles with a feedback edge")
    phase, verdict = figures["phase"], figures["verdict"]
    log(f"phase error {phase['start_error'] * 1e12:.1f} ps at the start, within {LOCK_BAND * 1e12:.0f} ps of "
        f"{phase['mean_error'] * 1e12:.1f} ps from cycle {phase['settled_cycle']} on, for {phase['settled_cycles']} cycles")
    if verdict["flag_cycle"] < 0:
        log("lock flag not up at the end of the run")
    else:
        log(f"lock flag up from cycle {verdict['flag_cycle']} to the end, {verdict['flag_cycles']} cycles")
    print(f"lock_cycle = {verdict['flag_cycle']}")
    print(f"held_cycles = {verdict['flag_cycles']}")
    print(f"settled_cycle = {phase['settled_cycle']}")
    print(f"settled_cycles = {phase['settled_cycles']}")
    print(f"locked = {verdict['locked']}")
    if phase["held"]:
        print(f"mean_error_ps = {phase['mean_error'] * 1e12:.3f}")

    # Power is that of the locked loop, so a run whose lock flag did not hold prints none
    if phase["held"] and verdict["locked"]:
        print(f"power_mw = {figures['power_w'] * 1e3:.3f}")

    # Compare the model with the run on its phase step; a step that can't be read prints no figure
    errors = figures["errors"][figures["release_index"]:]
    try:
        modelled = model_run(parameters, run, first, errors.size, float(errors[0]))["error"]
        measured, predicted_step = step_response(errors), step_response(modelled)
    except ValueError as error:
        log(f"model: no comparison, {error}")
    else:
        log(f"model: crossing after {predicted_step['crossing_cycles']:.2f} cycles against "
            f"{measured['crossing_cycles']:.2f}, slew {predicted_step['slew'] * 1e12:+.3f} against "
            f"{measured['slew'] * 1e12:+.3f} ps a cycle")
        print(f"model_error_pct = {agreement_pct(measured, predicted_step):.2f}")
    print(f"cpu_s = {spice.child_cpu():.0f}")
    if args.plot:
        from bluetank.plots import lock_transient
        lock_transient(figures, args.plot, f"whole loop on transistors, extracted divider, {args.corner}, ndiv {args.ndiv}")
        log(f"plot in {args.plot}")
    return 0


def replot(folder, args):
    """Judge and plot a finished main run again, from its waveform file."""
    from bluetank.loop import read_waves
    from bluetank.plots import lock_transient
    if not args.plot:
        raise ValueError("--replot needs --plot")
    vdd = float(spice.corner(args.corner)["vdd"])
    setup = LoopSetup(corner=args.corner, ndiv=args.ndiv)
    figures = analyse(read_waves(folder / "main" / "waves.txt"), setup, vdd, LOCK_BAND, HELD_CYCLES)
    phase, verdict = figures["phase"], figures["verdict"]
    log(f"replotted {folder}: locked {verdict['locked']}, settled from cycle {phase['settled_cycle']}, "
        f"lock flag from cycle {verdict['flag_cycle']}")
    lock_transient(figures, args.plot, f"whole loop on transistors, extracted divider, {args.corner}, ndiv {args.ndiv}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"loop_tt: {error}", file=sys.stderr)
        sys.exit(1)
