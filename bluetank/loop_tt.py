"""Whole loop on transistors at one corner"""

import argparse
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from bluetank import spice
from bluetank.loop import LoopSetup, REFERENCE_PERIOD, analyse, simulate
from bluetank.measure import crossings, frequency

ROOT = spice.ROOT
FIT_CODES_SPAN = 8
PHASE_TARGET = 50e-12
# Release at least this far ahead of the clock edge that the divider must count, and no more
SAFE_WAIT = (200e-12, 450e-12)
MINIMUM_CLOCK_TO_FEEDBACK = 100e-12
HELD_CYCLES = 32
SETTLING_CYCLES = 80
CALIBRATION_CYCLES = 10
SETUP_CYCLES = 8
LOCK_BAND = 10e-12
SEED = 1

# White edge jitter of the reference: the datasheet's -150 dBc/Hz floor over 62.5 MHz.
# ngspice's devices are silent in transient, so without it the tracking gear walks slowly
# and deterministically, and the sign-sum lock rule is judged on an artefact.
REFERENCE_JITTER = 0.45e-12


def log(message):
    print(f"loop_tt: {message}", flush=True)


def fit_deck(setup, header, netlist, coarse, fine):
    """The oscillator loaded by its buffer and the divider, at one code, for 30 cycles after start-up."""
    period = setup.oscillator_period
    step = period / 50
    stop = 12e-9
    deck = [
        f"blue-tank oscillator fit at {setup.corner}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'blocks' / 'dco.sp'}",
        "vdd vdd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        f"vband band 0 {'{vdd}' if setup.band_high else '0'}",
        "xbias vdd 0 vdd ib_dco ib_buf ib_div ib_obuf ib_pd bias",
    ]
    codes = [f"vc{k} c{k} 0 {'{vdd}' if coarse >> k & 1 else '0'}" for k in range(7)]
    codes += [f"vf{k} f{k} 0 {'{vdd}' if k < fine else '0'}" for k in range(64)]
    deck += codes
    deck += [
        f"xdco vcc vdd 0 p n ib_dco band vdd {' '.join(f'c{k}' for k in range(7))} "
        f"{' '.join(f'f{k}' for k in range(64))} dco",
        "xbuf vcc 0 p n ib_buf ckp ckn dco_buf",
        "xqdiv vdd 0 ib_div ib_obuf ckp ckn ip in qp qn div2 qdiv",
        "xwireip ip 0 cparasitic c=200f",
        "xwirein in 0 cparasitic c=200f",
        "xwireqp qp 0 cparasitic c=200f",
        "xwireqn qn 0 cparasitic c=200f",
        "xpd vdd 0 ib_pd 0 0 early bbpd",
        ".ic v(p)={vcc+0.05} v(n)={vcc-0.05}",
        ".options method=trap",
        ".save v(p) v(n)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let vd = v(p) - v(n)",
        "wrdata tank.txt vd",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def oscillator_frequency(setup, workdir, coarse, fine):
    workdir = Path(workdir)
    header, netlist = spice.context(workdir, setup.corner)
    spice.run(fit_deck(setup, header, netlist, coarse, fine), workdir, "fit")
    data = np.loadtxt(workdir / "tank.txt", skiprows=1)
    time, value = data[:, 0], data[:, 1]
    settled = time > 4e-9
    return frequency(time[settled], value[settled], 0.0)


def fit(setup, workdir):
    """Coarse and fine presets for the target frequency from four oscillator runs."""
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
    return {"coarse": coarse, "fine": fine, "fine_gain_hz": fine_gain, "coarse_gain_hz": coarse_gain,
            "frequency_low": low, "frequency_high": high}


def presets(setup, fitted):
    integer = int(math.floor(fitted["fine"]))
    fraction = int(round((fitted["fine"] - integer) * 4096)) % 4096
    return replace(setup, coarse=fitted["coarse"], fine_integer=integer, fine_fraction=fraction)


def reference_shift(waves, vdd, edges_per_feedback, target=PHASE_TARGET):
    """Shift of the reference that puts the first feedback edge near the target phase error.

    The oscillator runs free of the reference, so moving the reference (and with it the divider's
    reset release) by a shift moves the release along the divider clock. The divider counts from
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
        for aim in (target, -target):
            distance = abs(new_error - aim)
            if best is None or distance < best[0]:
                best = (distance, shift, new_error)
    if best is None:
        raise spice.SimulationError("no reference shift keeps the release clear of the divider clock")
    if best[0] > 2 * target:
        raise spice.SimulationError(f"the nearest start error that a shift reaches is {best[2] * 1e12:.0f} ps")
    return best[1], best[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole loop on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ndiv", type=int, default=int(os.environ.get("SIGNOFF_NDIV", "32")))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--replot", help="draw the plot from the main run in this run folder, and run nothing")
    args = parser.parse_args(argv)
    if args.replot:
        return replot(Path(args.replot), args)
    workdir = Path(args.workdir or ROOT / "build" / "loop_tt" / f"{args.corner}_{args.ndiv}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(spice.corner(args.corner)["vdd"])
    base = LoopSetup(corner=args.corner, ndiv=args.ndiv, gear=1, dwell=0, lock_window=0,
                     reference_jitter=REFERENCE_JITTER, seed=SEED)
    log(f"corner {args.corner}, ndiv {args.ndiv}, run folder {workdir}")

    # Fit the codes at this corner
    fitted = fit(base, workdir / "fit")
    setup = presets(base, fitted)
    print(f"fit_coarse = {fitted['coarse']}")
    print(f"fit_fine = {fitted['fine']:.4f}")
    print(f"fine_gain_khz = {fitted['fine_gain_hz'] / 1e3:.2f}")

    # Calibrate the start phase and the CPU time a step on a short run of the same deck
    calibration = replace(setup, stop=setup.reference_delay + CALIBRATION_CYCLES * REFERENCE_PERIOD)
    waves, cpu = simulate(calibration, workdir / "calibrate", extra_saved=["v(xpll.div2)"])
    per_step = cpu["cpu_s"] / cpu["points"]
    log(f"calibration: {cpu['points']:.0f} steps in {cpu['cpu_s']:.1f} s, {per_step * 1e3:.2f} ms a step")
    print(f"cpu_ms_per_step = {per_step * 1e3:.3f}")
    shift, start_error = reference_shift(waves, vdd, args.ndiv // 2)
    print(f"start_error_ps = {start_error * 1e12:.1f}")

    # Run a fixed count of cycles: settling, then the held cycles
    delay = setup.reference_delay + shift
    cycles = SETUP_CYCLES + SETTLING_CYCLES + HELD_CYCLES
    run = replace(setup, reference_delay=delay, stop=delay + cycles * REFERENCE_PERIOD)
    log(f"main run: {cycles} reference cycles, about {cycles / CALIBRATION_CYCLES * cpu['cpu_s'] / 60:.0f} minutes")
    waves, cpu = simulate(run, workdir / "main")
    print(f"cpu_s = {cpu['cpu_s']:.0f}")
    figures = analyse(waves, run, vdd, LOCK_BAND)
    if "phase" not in figures:
        raise spice.SimulationError("the main run has fewer than 32 cycles with a feedback edge")
    phase = figures["phase"]
    log(f"phase error {phase['start_error'] * 1e12:.1f} ps at the start, within {LOCK_BAND * 1e12:.0f} ps of "
        f"{phase['mean_error'] * 1e12:.1f} ps from cycle {phase['settled_cycle']} on, for {phase['settled_cycles']} cycles")
    log(f"lock flag at cycle {figures['lock_cycle']} (-1: not within the run)")
    print(f"lock_cycle = {phase['settled_cycle']}")
    print(f"held_cycles = {phase['settled_cycles']}")
    print(f"lock_flag_cycle = {figures['lock_cycle']}")
    print(f"locked = {phase['held']}")
    if phase["held"]:
        print(f"mean_error_ps = {phase['mean_error'] * 1e12:.3f}")
        print(f"power_mw = {figures['power_w'] * 1e3:.3f}")
    if args.plot:
        from bluetank.plots import lock_transient
        lock_transient(figures, args.plot, f"schematic, whole loop on transistors, {args.corner}, ndiv {args.ndiv}")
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
    figures = analyse(read_waves(folder / "main" / "waves.txt"), setup, vdd, LOCK_BAND)
    phase = figures["phase"]
    log(f"replotted {folder}: locked {phase['held']}, settled from cycle {phase['settled_cycle']}")
    lock_transient(figures, args.plot, f"schematic, whole loop on transistors, {args.corner}, ndiv {args.ndiv}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"loop_tt: {error}", file=sys.stderr)
        sys.exit(1)
