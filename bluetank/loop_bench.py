"""Corner loop bench"""

import argparse
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from bluetank import bbpd, dco, loop, spice
from bluetank.loop import LoopSetup, REFERENCE_PERIOD, analyse, freeze_netlist
from bluetank.loop_parameters import REFERENCE_JITTER, SEED, inverse_square, measure, model_parameters, model_run
from bluetank.loop_tt import oscillator_frequency, register_windows
from bluetank.loopmeasure import agreement_pct, count_check, phase_errors, sign_check, step_response
from bluetank.measure import crossings

ROOT = spice.ROOT
SETTLING_LIMIT = 375
HELD_CYCLES = 16
SETUP_CYCLES = 9
SETTLING_START = 50e-12
LOCK_BAND = 10e-12
TRANSISTOR_CYCLES = 10
SIGN_OFFSET = 20e-12
SIGN_STEP_CYCLE = 5

# Reference edge that releases the divider. The bench top's writes take edges 0 to 5, and the
# sequencer leaves reset at edge 6 (moving the band in 3G) and releases the divider at edge 7 in
# both modes. The edges ahead of edge 6 come every WARM_PERIOD, since nothing in the loop runs yet,
# and the band change and the release keep whole reference cycles.
RELEASE_EDGE = 7
WARM_PERIOD = 2e-9

# Tank cycles that give the feedback period when the start is aimed
TANK_CYCLES = 6

# A moved reference cycle must begin at least this far ahead of the pause, before and after the
# move, and keep a low phase at least this long
AIM_LEAD = 0.5e-9
AIM_LOW = 1.5e-9

# Fine codes of the oscillator fit, placed so that the preset lies near the middle of the chord
FIT_FINE = (16, 48)
FIT_MOVES = 2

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


def held_control(setup, step, threshold):
    """Control lines that end the run once the lock flag has stayed up for HELD_CYCLES reference cycles.

    A flag that falls inside the count arms the stop again, so a flag that only flickers up never
    ends the run early. The last stop on time sits two steps short of the end, so that a run which
    paused on the flag closes on a time condition as every paused run must.
    """
    hold = (HELD_CYCLES + 0.5) * REFERENCE_PERIOD
    closing = setup.stop - 2 * step
    return [
        "* Pause when the lock flag rises, then count the held cycles",
        f"stop when v(lock) > {threshold:.4f}",
        f"tran {step:.4e} {setup.stop:.4e} 0 {step:.4e}",
        "let armed = time[length(time) - 1]",
        f"while armed < {closing:.6e}",
        f"  let finish = armed + {hold:.6e}",
        "  delete all",
        "  stop when time > $&finish",
        f"  stop when time > {closing:.6e}",
        "  resume",
        "  let now = time[length(time) - 1]",
        f"  let lowest = vecmin(v(lock) + 10 * (time lt armed))",
        f"  if lowest > {threshold:.4f}",
        "    break",
        "  end",
        "  delete all",
        f"  stop when v(lock) > {threshold:.4f}",
        f"  stop when time > {closing:.6e}",
        "  resume",
        "  let armed = time[length(time) - 1]",
        "end",
    ]


def controlled_run(setup, workdir, saved, control, vdd, source=None):
    """Run the loop deck with its transient replaced by the lines that control(step) gives.

    source, if given, takes the place of the deck's reference source line. Returns the waves,
    the log and the run's CPU figures.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = loop.compile_logic(setup, workdir)
    header, netlist = spice.context(workdir, setup.corner, loop.needed_blocks(setup))
    text = loop.deck(replace(setup, hold_after=0), image, header, netlist, saved, vdd / 2)
    tran = re.findall(r"^tran .*$", text, flags=re.M)
    if len(tran) != 1:
        raise spice.SimulationError("the loop deck does not hold exactly one transient")
    text = text.replace(tran[0], "\n".join(control(float(tran[0].split()[1]))))
    if source is not None:
        text, count = re.subn(r"^vreference .*$", lambda _: source, text, flags=re.M)
        if count != 1:
            raise spice.SimulationError("the loop deck does not hold exactly one reference source")
    loop.run_paused(text, workdir, True)
    log_text = (workdir / "loop.log").read_text()
    cpu = loop.cpu_figures(log_text)
    if "cpu_s" not in cpu or "points" not in cpu:
        raise spice.SimulationError(f"the run in {workdir} printed no CPU time")
    return loop.read_waves(workdir / "waves.txt"), log_text, cpu


def settling(base, fitted, workdir, vdd):
    """Transistor detector and logic on the fitted behavioural oscillator, from a 50 ps start, to lock."""
    # Hold the divider model's phase so its first edge after release lands near the start error
    start = -0.5 - (SETTLING_START - RELEASE_DELAY) / REFERENCE_PERIOD
    parameters = behaviour(fitted, base.ndiv)
    parameters["start"] = f"{start:.6f}"
    cycles = SETUP_CYCLES + SETTLING_LIMIT + HELD_CYCLES
    setup = replace(base, oscillator="behavioural", dividers="behavioural", detector="transistor",
                    behaviour=parameters, stop=base.reference_delay + cycles * REFERENCE_PERIOD)
    log(f"settling run: behavioural oscillator and dividers, transistor detector, up to {cycles} cycles, "
        f"ends once the lock flag has held {HELD_CYCLES} cycles")
    control = lambda step: held_control(setup, step, vdd / 2)
    waves, _, cpu = controlled_run(setup, Path(workdir) / "settling", loop.SAVED, control, vdd)
    figures = analyse(waves, setup, vdd, LOCK_BAND, HELD_CYCLES)
    if "phase" not in figures:
        raise spice.SimulationError(f"the settling run has fewer than {HELD_CYCLES} cycles with a feedback edge")
    verdict, phase = figures["verdict"], figures["phase"]
    settled = int(verdict["locked"] and 0 <= verdict["flag_cycle"] <= SETTLING_LIMIT)
    log(f"settling run: start {phase['start_error'] * 1e12:+.1f} ps, lock flag from cycle {verdict['flag_cycle']} "
        f"for {verdict['flag_cycles']} cycles, phase within {LOCK_BAND * 1e12:.0f} ps from cycle "
        f"{phase['settled_cycle']}, {cpu['cpu_s']:.0f} s")
    return setup, figures, {"settled": settled, "settling_lock_cycle": verdict["flag_cycle"],
                            "settling_held_cycles": verdict["flag_cycles"],
                            "settling_start_ps": phase["start_error"] * 1e12,
                            "settling_mean_error_ps": phase["mean_error"] * 1e12}


def fit_preset(corner, band, workdir):
    """Preset coarse code, fine gain and preset fine code from the chord over the middle of the fine bank."""
    target = dco.TARGET[band]
    low_fine, high_fine = FIT_FINE
    found = measure(corner, band, [(64, 32), (96, 32)], workdir)
    low, high = found[(64, 32)]["frequency"], found[(96, 32)]["frequency"]
    slope = (inverse_square(high) - inverse_square(low)) / 32
    if not slope < 0:
        raise spice.SimulationError("the coarse bank does not raise the frequency")
    coarse = int(round(64 + (inverse_square(target) - inverse_square(low)) / slope))

    # Move the coarse code until the target sits inside the fine bank's middle
    for _ in range(FIT_MOVES + 1):
        if not 0 <= coarse <= 126:
            raise spice.SimulationError(f"the target {target / 1e9:g} GHz needs coarse code {coarse}")
        codes = [(coarse, low_fine), (coarse, high_fine)]
        found.update(measure(corner, band, [code for code in codes if code not in found], workdir))
        bottom, top = found[codes[0]]["frequency"], found[codes[1]]["frequency"]
        gain = (top - bottom) / (high_fine - low_fine)
        if not gain > 0:
            raise spice.SimulationError(f"fine gain {gain:.4g} Hz at coarse {coarse} is not positive")
        zero = bottom - low_fine * gain
        step = 1.0 / math.sqrt(inverse_square(zero + 32 * gain) + slope) - (zero + 32 * gain)
        needed = low_fine + (target - bottom) / gain
        log(f"fit: coarse {coarse}, {bottom / 1e9:.5f} GHz at fine {low_fine}, {gain / 1e3:.1f} kHz a unit, "
            f"{step / 1e6:.3f} MHz a coarse step, target at fine {needed:.2f}")
        margin = 0.5 * step / gain + 2
        if margin <= needed <= dco.FINE_UNITS - margin:
            return {"coarse": coarse, "frequency_hz": zero, "fine_gain_hz": gain, "coarse_step_hz": step,
                    "needed": needed, "runs": len(found)}
        coarse += 1 if needed > dco.FINE_UNITS / 2 else -1
    raise spice.SimulationError(f"no coarse code puts the target inside the fine bank after {FIT_MOVES} moves")


def loop_deck_preset(base, fitted, workdir):
    """Move the preset to where the oscillator of the loop deck itself meets the target.

    The loop deck's xmu damping lowers the simulated frequency by about 0.08%, some fine units at
    the same codes, so one run of the loop deck with the codes held at the nearest fine code places
    the preset, and the oscillator bench's chord keeps the fine gain.
    """
    target = dco.TARGET[dco.band_of_ndiv(base.ndiv)]
    gain = fitted["fine_gain_hz"]
    nearest = int(round(fitted["needed"]))
    measured = oscillator_frequency(base, workdir, fitted["coarse"], nearest)
    expected = fitted["frequency_hz"] + nearest * gain
    needed = nearest + (target - measured) / gain
    log(f"fit: loop deck at fine {nearest} runs {(measured - expected) / gain:+.2f} units from the oscillator "
        f"bench, preset {needed:.3f}")
    if not 2 <= needed <= dco.FINE_UNITS - 2:
        raise spice.SimulationError(f"the loop deck puts the preset at fine {needed:.2f}, at the bank's end")
    return dict(fitted, frequency_hz=measured - nearest * gain, needed=needed,
                bench_offset_units=(measured - expected) / gain)


def warm_reference(setup, vdd):
    """Source edges of the transistor run's reference: short warm-start cycles, then whole ones with jitter.

    Returns the PWL line and, for every cycle, the times of the rising and falling source edges.
    The three driver inverters make each falling source edge a rising edge at the detector.
    """
    release = RELEASE_EDGE
    half = REFERENCE_PERIOD / 2
    edge = 100e-12
    generator = np.random.default_rng(setup.seed)
    warm = release - 1
    cycles = int(np.ceil((setup.stop - warm * WARM_PERIOD) / REFERENCE_PERIOD)) + warm + 2
    rises, falls = np.zeros(cycles), np.zeros(cycles)
    for cycle in range(cycles):
        if cycle < warm:
            rises[cycle] = setup.reference_delay + cycle * WARM_PERIOD
            falls[cycle] = rises[cycle] + WARM_PERIOD / 2
            continue
        rises[cycle] = (setup.reference_delay + warm * WARM_PERIOD + (cycle - warm) * REFERENCE_PERIOD
                        + generator.normal(0, setup.reference_jitter))
        falls[cycle] = rises[cycle] + half + generator.normal(0, setup.reference_jitter)
    points = [(0.0, 0.0, -1)]
    for cycle in range(cycles):
        points += [(rises[cycle], 0.0, cycle), (rises[cycle] + edge, vdd, cycle),
                   (falls[cycle], vdd, cycle), (falls[cycle] + edge, 0.0, cycle)]
    body = " ".join(f"{time:.9e} {value:g}" for time, value, _ in points)
    return f"vreference refsource 0 pwl({body})", points, rises, falls


def aim_control(setup, points, rises, falls, vdd, step, stop):
    """Control lines that pause the run at its first feedback edge and at the end of the first half.

    At the first feedback edge after the release the reference is moved so that the next feedback
    edge, one period of the tank's present frequency later, comes SIGN_OFFSET off, on the side
    opposite to its natural error as the detector sees it (within half a reference period). The cycles before the window then leaned the other way, so the
    window's first half holds the proportional step that its start error asks for. The nearest
    reference edge moves, unless moving it earlier would cut its low phase below AIM_LOW; then the
    edge before it moves later. Every point of a moved cycle must still lie ahead of the pause,
    since a PWL point moved out of the past makes a false edge.

    At the fifth feedback edge of the window it moves again, by the error there, its change over
    the last cycle and SIGN_OFFSET, so that the second half starts SIGN_OFFSET off on the other
    side whatever the oscillator's offset from its preset.
    """
    threshold = vdd / 2
    period = REFERENCE_PERIOD
    values = " ".join(f"{time:.9e} {value:g}" for time, value, _ in points)
    # Number each PWL time by its cycle plus one, and each value 0. ngspice's compose reads "0 -1" as 0 - 1.
    owners = " ".join(f"{cycle + 1} 0" for _, _, cycle in points)
    tank_window = (TANK_CYCLES + 1.5) * setup.oscillator_period
    return [
        "* Pause at the release and at the first feedback edge after it",
        f"compose refbase values {values}",
        f"compose refcycle values {owners}",
        "compose refrise values " + " ".join(f"{time:.9e}" for time in rises),
        "compose reffall values " + " ".join(f"{time:.9e}" for time in falls),
        f"stop when v(div_rst_n) > {threshold:.4f}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "delete all",
        "let released = time[length(time) - 1]",
        f"if v(fb)[length(time) - 1] > {threshold:.4f}",
        f"  stop when v(fb) < {threshold:.4f}",
        "  resume",
        "  delete all",
        "end",
        f"stop when v(fb) > {threshold:.4f}",
        "resume",
        "delete all",
        "",
        "* Read the natural error and the tank's period",
        f"meas tran fbfirst when v(fb)={threshold:.4f} rise=last",
        f"meas tran reflast when v(ref)={threshold:.4f} rise=last",
        "let kref = mean(reffall le reflast) * length(reffall) - 1",
        "let driver = reflast - reffall[kref]",
        "let vtank = v(xpll.p) - v(xpll.n)",
        f"let tankfrom = fbfirst - {tank_window:.6e}",
        "meas tran tankfirst when vtank=0 rise=1 from=$&tankfrom",
        f"meas tran tanklast when vtank=0 rise={TANK_CYCLES + 1} from=$&tankfrom",
        "unlet vtank",
        f"let feedback = {setup.ndiv} * (tanklast - tankfirst) / {TANK_CYCLES}",
        "let now = time[length(time) - 1]",
        "",
        "* Aim the first feedback edge whose reference edge can still move",
        "let later = 0",
        "let aimed = 0",
        "while aimed < 0.5",
        "  let later = later + 1",
        "  if later > 3",
        "    echo \"Error: no reference edge can take the aimed start\"",
        "    quit",
        "  end",
        "  let predicted = fbfirst + later * feedback",
        f"  let kaim = kref + floor((predicted - reflast) / {period:.6e} + 0.5)",
        "  let natural = predicted - reffall[kaim] - driver",
        f"  let wrapped = natural - {period:.6e} * floor(natural / {period:.6e} + 0.5)",
        f"  let offset = {SIGN_OFFSET:.6e} * (1 - 2 * (wrapped gt 0))",
        "  let shift = natural - offset",
        f"  if refrise[kaim] + shift < reffall[kaim - 1] + {AIM_LOW:.6e}",
        "    let kaim = kaim - 1",
        "    let natural = predicted - reffall[kaim] - driver",
        f"    let wrapped = natural - {period:.6e} * floor(natural / {period:.6e} + 0.5)",
        f"    let offset = {SIGN_OFFSET:.6e} * (1 - 2 * (wrapped gt 0))",
        "    let shift = natural - offset",
        "  end",
        "  let aimed = 1",
        f"  if refrise[kaim] + shift < now + {AIM_LEAD:.6e}",
        "    let aimed = 0",
        "  end",
        f"  if refrise[kaim] < now + {AIM_LEAD:.6e}",
        "    let aimed = 0",
        "  end",
        "end",
        "let refnew = refbase + shift * (refcycle gt kaim)",
        "alter @vreference[pwl] = refnew",
        "echo \"aim: released $&released first $&fbfirst cycle $&kaim shift $&shift feedback $&feedback\"",
        f"let second = predicted + {SIGN_STEP_CYCLE - 1} * feedback + 1e-9",
        "stop when time > $&second",
        "resume",
        "delete all",
        "",
        "* Size the step from the error at the end of the first half",
        f"meas tran fbend when v(fb)={threshold:.4f} rise=last",
        f"let fbfrom = fbend - {1.5 * period:.6e}",
        f"meas tran fbbefore when v(fb)={threshold:.4f} rise=1 from=$&fbfrom",
        f"let reffrom = fbend - {period / 2:.6e}",
        f"meas tran refend when v(ref)={threshold:.4f} rise=1 from=$&reffrom",
        f"let reffromb = fbbefore - {period / 2:.6e}",
        f"meas tran refbefore when v(ref)={threshold:.4f} rise=1 from=$&reffromb",
        "let errorend = fbend - refend",
        "let errorbefore = fbbefore - refbefore",
        "let stepsize = 2 * errorend - errorbefore + offset",
        f"let kstep = kaim + {SIGN_STEP_CYCLE}",
        f"if refrise[kstep] + shift + stepsize * (stepsize lt 0) < time[length(time) - 1] + {AIM_LEAD:.6e}",
        "  echo \"Error: the stepped reference edge has already begun\"",
        "  quit",
        "end",
        f"let refnew = refnew + stepsize * (refcycle gt kstep)",
        "alter @vreference[pwl] = refnew",
        "echo \"step: before $&errorbefore end $&errorend step $&stepsize\"",
        f"let finish = reffall[kaim + {TRANSISTOR_CYCLES - 1}] + shift + stepsize + driver + {0.6 * period:.6e}",
        "stop when time > $&finish",
        "resume",
    ]


AIM_LINE = re.compile(r"^aim: released (\S+) first (\S+) cycle (\S+) shift (\S+) feedback (\S+)\s*$", re.M)
STEP_LINE = re.compile(r"^step: before (\S+) end (\S+) step (\S+)\s*$", re.M)


def aim_record(log_text):
    """The aimed cycle and the reference moves that the run's control block printed."""
    aims, steps = AIM_LINE.findall(log_text), STEP_LINE.findall(log_text)
    if len(aims) != 1 or len(steps) != 1:
        raise spice.SimulationError(f"the run printed {len(aims)} aim and {len(steps)} step records, not one each")
    try:
        released, first, cycle, shift, feedback = (float(value) for value in aims[0])
        before, end, step = (float(value) for value in steps[0])
    except ValueError:
        raise spice.SimulationError("the run's aim or step record holds a value that is not a number") from None
    if not cycle.is_integer() or cycle < 1:
        raise spice.SimulationError(f"the aimed cycle {cycle} is not a whole cycle of the run")
    return {"released": released, "first": first, "cycle": int(cycle), "shift": shift, "feedback": feedback,
            "error_before": before, "error_end": end, "step": step}


def aimed_window(waves, aim, falls, release, vdd):
    """Phase errors and fine codes of the ten cycles from the aimed start, with the run's release checked."""
    time = waves["time"]
    reference = crossings(time, waves["v(ref)"], vdd / 2, "rise")
    feedback = crossings(time, waves["v(fb)"], vdd / 2, "rise")
    releases = crossings(time, waves["v(div_rst_n)"], vdd / 2, "rise")
    first = aim["cycle"]
    if not release < first <= len(falls) - TRANSISTOR_CYCLES:
        raise spice.SimulationError(f"the aimed cycle {first} does not follow the release at edge {release}")
    if reference.size < first + TRANSISTOR_CYCLES:
        raise spice.SimulationError("the transistor run has fewer than ten reference cycles from the aimed start")
    if not len(releases) or not reference[release - 1] < releases[0] < reference[release] + REFERENCE_PERIOD / 2:
        raise spice.SimulationError(f"the divider was not released at reference edge {release}")
    if abs(reference[first] - falls[first] - aim["shift"]) > REFERENCE_PERIOD / 4:
        raise spice.SimulationError("the aimed cycle does not match the run's reference edges")
    window = slice(first, first + TRANSISTOR_CYCLES)
    middle = reference[window] + REFERENCE_PERIOD / 2
    if middle[-1] > time[-1]:
        raise spice.SimulationError("the transistor run ends before the logic settles in its last cycle")
    return {"errors": phase_errors(reference, feedback, REFERENCE_PERIOD)[window],
            "fine_codes": np.round(np.interp(middle, time, waves["fine_code"]) / vdd, 2),
            "reference_edges": reference[window], "feedback_edges": feedback}


def transistor_run(base, fitted, workdir, vdd, figures):
    """Ten reference cycles on transistors from the fitted codes, with a start and a step of small phase error."""
    release = RELEASE_EDGE
    bound = (base.reference_delay + (release - 1) * WARM_PERIOD
             + (TRANSISTOR_CYCLES + 6) * REFERENCE_PERIOD)
    setup = replace(base, stop=bound)
    source, points, rises, falls = warm_reference(setup, vdd)

    # Run the loop deck on the warm-start reference, pausing to aim the start and size the step
    log(f"transistor run: {release - 1} warm-start cycles of {WARM_PERIOD * 1e9:.0f} ns, release at edge {release}, "
        f"start aimed {SIGN_OFFSET * 1e12:.1f} ps against its natural error, step sized at cycle {SIGN_STEP_CYCLE}")
    saved = loop.SAVED + START_LINES + ["v(xpll.p)", "v(xpll.n)"]
    control = lambda step: aim_control(setup, points, rises, falls, vdd, step, bound)
    waves, log_text, cpu = controlled_run(setup, workdir, saved, control, vdd, source)
    log(f"transistor run: {cpu['cpu_s']:.0f} s, {cpu['cpu_s'] / cpu['points'] * 1e3:.2f} ms a step")
    aim = aim_record(log_text)

    # Check that the operating point saw the logic's reset levels
    stepped = start_steps(waves, START_LINES, vdd)
    if stepped:
        raise spice.SimulationError("the logic stepped " + ", ".join(stepped) + " at the start of the transient")

    found = aimed_window(waves, aim, falls, release, vdd)
    errors, codes, first = found["errors"], found["fine_codes"], aim["cycle"]
    figures["transistor_start_ps"] = errors[0] * 1e12
    figures["transistor_step_ps"] = errors[SIGN_STEP_CYCLE] * 1e12
    log(f"transistor run: released at {aim['released'] * 1e9:.2f} ns, first feedback edge at "
        f"{aim['first'] * 1e9:.2f} ns, reference moved {aim['shift'] * 1e12:+.1f} ps from cycle {first}, "
        f"then {aim['step'] * 1e12:+.1f} ps after errors {aim['error_before'] * 1e12:+.1f} and "
        f"{aim['error_end'] * 1e12:+.1f} ps")
    log("transistor run: errors " + " ".join(f"{value * 1e12:+.1f}" for value in errors) + " ps")
    log("transistor run: fine codes " + " ".join(f"{value:.0f}" for value in codes))

    # Count the tank's cycles in every feedback period and the feedback edges against the reference
    time = waves["time"]
    tank = crossings(time, waves["v(p)"] - waves["v(n)"], 0.0, "rise")
    count = count_check(found["reference_edges"], found["feedback_edges"], tank, base.ndiv)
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


def model_error(setup, figures, fitted, detector, windows):
    """The model on the settling run's start and reference edges, against the run's phase step response."""
    start = figures["release_index"]
    errors = figures["errors"][start:]
    parameters = model_parameters(setup.ndiv, fitted, detector, windows["dwell"][1], windows["lock"][1])
    modelled = model_run(parameters, setup, start, errors.size, float(errors[0]))["error"]

    # Read both responses about the detector's threshold, where the loop settles; at a corner where the
    # threshold sits a few picoseconds off zero the error need not cross zero at all
    threshold = detector["offset_s"]
    measured, predicted = step_response(errors - threshold), step_response(modelled - threshold)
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
    windows = register_windows()
    log(f"windows: gear {windows['dwell'][1]} cycles, lock {windows['lock'][1]} cycles, from the register defaults")

    # Fit the oscillator at this corner and mode
    setup = LoopSetup(corner=corner_name, ndiv=ndiv, gear=1, dwell=windows["dwell"][0],
                      lock_window=windows["lock"][0], reference_jitter=REFERENCE_JITTER, seed=SEED,
                      reset_high=RESET_HIGH, tank_start=TANK_START)
    fitted = loop_deck_preset(setup, fit_preset(corner_name, band, workdir / "dco"), workdir / "held")
    figures["fit_cpu_s"] = clock.lap()
    log(f"fit: {fitted['runs']} runs and one of the loop deck, preset {fitted['needed']:.3f}, "
        f"{figures['fit_cpu_s']:.0f} s")
    base = preset_codes(setup, fitted)
    figures.update({"fit_coarse": fitted["coarse"], "fit_fine": fitted["needed"],
                    "fine_gain_khz": fitted["fine_gain_hz"] / 1e3,
                    "fit_bench_offset_units": fitted["bench_offset_units"]})

    # Settle on the behavioural oscillator and compare the model with it, then run the transistors
    setup, settled_figures, found = settling(base, fitted, workdir, vdd)
    figures.update(found)
    figures["settling_cpu_s"] = clock.lap()
    detector = bbpd.detector_parameters(corner_name, workdir / "bbpd")
    figures["detector_cpu_s"] = clock.lap()
    log(f"detector: offset {detector['offset_s'] * 1e12:+.3f} ps, history {detector['history_s'] * 1e12:.3f} ps, "
        f"{figures['detector_cpu_s']:.0f} s")
    figures["model_error_pct"] = model_error(setup, settled_figures, fitted, detector, windows)
    try:
        transistor_run(base, fitted, workdir / "transistor", vdd, figures)
    finally:
        figures["transistor_cpu_s"] = clock.lap()

    # Sum the parts' CPU time
    parts = ("fit", "settling", "detector", "transistor")
    figures["bench_cpu_s"] = sum(figures[f"{part}_cpu_s"] for part in parts)
    log("CPU seconds: " + ", ".join(f"{part} {figures[part + '_cpu_s']:.0f}" for part in parts)
        + f", together {figures['bench_cpu_s']:.0f}")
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
