"""Sampled loop model"""

import argparse
import dataclasses
import math
import sys
import time
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from bluetank import logic_model
from bluetank.noise import time_error_sequence

REFERENCE_PERIOD = 8e-9
FINE_UNITS = 64
UNIT = logic_model.UNIT
TRACKING = logic_model.TRACKING
JITTER_BAND = (10e3, 62.5e6)

LOCK_LIMIT_CYCLES = 2048
LOCK_ERROR_CYCLES = 256
PHASE_STARTS = (-1e-9, -0.1e-9, 0.1e-9, 1e-9)
FREQUENCY_STARTS = (-0.5, 0.5)
LIMIT_CYCLE_SETTLE = 4096
LIMIT_CYCLE_CYCLES = 4096
HOLD_CYCLES = 10 ** 6
HOLD_SEGMENT = 2 ** 16
TRANSFER_CYCLES = 2 ** 18
TRANSFER_SETTLE = 4096
TRANSFER_TONES = (0.25e6, 0.5e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6, 4.0e6, 6.0e6)
TRANSFER_AMPLITUDE = 0.05e-12
REFERENCE_FLOOR_DBC = -150.0
COLD_START_CYCLES = 12500
SETTLING = logic_model.SETTLING
SETTLING_START = 25e-12
SETTLING_SEEDS = 16
SETTLING_CYCLES = 400

# White edge jitter of the loop deck's reference source, drawn on both its edges
REFERENCE_JITTER = 0.45e-12
FLOOR_CYCLES = 2 ** 18

COARSE_BITS = 7
BINARY_WEIGHTS = tuple(float(2 ** bit) for bit in range(COARSE_BITS))
# Bound the carry transient from the carry bench: its worst carry near a lock code moved the outputs
# 3.4 ps (ss in 3G, coarse bank of commit 6d5d8d5), which a lag of about 1.5 ns gives on that carry.
# The figure is typed in, not measured at the model bench's corner; the MSB carry's own hit is judged
# by the carry bench's row.
CARRY_TIME_CONSTANT = 3e-9

# Recentre case: tracking after the cold start's lock, then a ramp of the oscillator's frequency
# that turns back after two recentres up and ends after two down. The ramp needs the integrator
# to move RAMP_FRACTION of the tracking gear's Ki a cycle, which the loop follows with signs of
# three to one.
RECENTRE_SETTLE = 2048
RECENTRE_BEFORE = 256
RECENTRE_AFTER = 2048
RECENTRE_EACH_WAY = 2
RAMP_FRACTION = 0.5
RECENTRE_CYCLES = 600000


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Unmeasured:
    """A figure that the model could not measure, with the reason."""

    reason: str


@dataclass(frozen=True)
class Parameters:
    """Everything the model takes from the corner benches, in SI units.

    The oscillator runs at frequency_hz + fine_gain_hz * code, where code is the thermometer
    level 0 to 64 at the preset coarse code. Its free-running time error has the two-sided
    spectrum oscillator_white / (2 w^2) + oscillator_flicker / (w^2 f). Away from the preset,
    1/f^2 falls by coarse_weights[bit] mean coarse steps for each coarse bit set, the mean step
    being coarse_step_hz at the preset, and a coarse step's frequency error dies out over
    carry_time_constant_s.
    """

    ndiv: int
    coarse: int
    frequency_hz: float
    fine_gain_hz: float
    coarse_step_hz: float
    detector_offset_s: float
    detector_history_s: float
    detector_window_s: float
    detector_noise_s: float
    oscillator_white: float
    oscillator_flicker: float
    divider_noise_s: float
    reference_floor_dbc: float = -math.inf
    coarse_weights: tuple = BINARY_WEIGHTS
    carry_time_constant_s: float = CARRY_TIME_CONSTANT
    kp_shift: int = 5
    ki_shift: int = 11
    dwell: int = logic_model.WINDOW_LENGTHS[logic_model.DWELL_CODE_RESET]
    lock_window: int = logic_model.WINDOW_LENGTHS[logic_model.LOCK_CODE_RESET]
    seed: int = 1

    @property
    def oscillator_hz(self):
        return self.ndiv / REFERENCE_PERIOD

    @property
    def needed_code(self):
        """Fine code, in LSB, at which the oscillator sits on its target."""
        return (self.oscillator_hz - self.frequency_hz) / self.fine_gain_hz

    @property
    def unit_slew_s(self):
        """Phase that one fine unit moves a reference cycle."""
        return self.ndiv * self.fine_gain_hz / self.oscillator_hz ** 2


INTEGERS = {"ndiv", "coarse", "kp_shift", "ki_shift", "dwell", "lock_window", "seed"}
NON_NEGATIVE = {"detector_window_s", "detector_noise_s", "oscillator_white", "oscillator_flicker",
                "divider_noise_s", "carry_time_constant_s"}
LISTS = {"coarse_weights": COARSE_BITS}


def check(parameters):
    """Fault any value the loop can't run with, naming the parameter."""
    p = parameters
    if p.ndiv not in (32, 24):
        raise ParameterError(f"ndiv: must be 32 or 24, not {p.ndiv}")
    if not 0 <= p.coarse < 128:
        raise ParameterError(f"coarse: code {p.coarse} is outside 0 to 127")
    if not p.fine_gain_hz > 0:
        raise ParameterError(f"fine_gain_hz: must be positive, not {p.fine_gain_hz}")
    if not p.coarse_step_hz > 0:
        raise ParameterError(f"coarse_step_hz: must be positive, not {p.coarse_step_hz}")
    if not p.frequency_hz > 0:
        raise ParameterError(f"frequency_hz: must be positive, not {p.frequency_hz}")
    for name in NON_NEGATIVE:
        if getattr(p, name) < 0:
            raise ParameterError(f"{name}: must not be negative, not {getattr(p, name)}")
    if not 0 <= p.kp_shift <= 12 or not 0 <= p.ki_shift <= 12:
        raise ParameterError("kp_shift, ki_shift: must be 0 to 12")
    if p.dwell not in logic_model.WINDOW_LENGTHS:
        raise ParameterError(f"dwell: must be one of {sorted(set(logic_model.WINDOW_LENGTHS))}")
    if p.lock_window not in logic_model.WINDOW_LENGTHS:
        raise ParameterError(f"lock_window: must be one of {sorted(set(logic_model.WINDOW_LENGTHS))}")
    if len(p.coarse_weights) != COARSE_BITS or not all(math.isfinite(weight) and weight > 0
                                                       for weight in p.coarse_weights):
        raise ParameterError(f"coarse_weights: need {COARSE_BITS} positive weights, not {list(p.coarse_weights)}")
    margin = 0.5 * p.coarse_step_hz / p.fine_gain_hz
    if not margin <= p.needed_code <= FINE_UNITS - margin:
        raise ParameterError(f"frequency_hz: the target needs fine code {p.needed_code:.1f}, which leaves no "
                             f"room for half a coarse step ({margin:.1f} units) inside 0 to {FINE_UNITS}")
    return parameters


def load(path):
    """Read a parameter file: name = value figures, every one of Parameters' fields."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a TOML file ({error})") from None
    known = {field.name: field for field in fields(Parameters)}
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise ParameterError(f"{path}: unknown parameter {unknown[0]}")
    values = {}
    for name, field in known.items():
        if name not in table:
            if field.default is dataclasses.MISSING:
                raise ParameterError(f"{path}: missing parameter {name}")
            continue
        value = table[name]
        if name in LISTS:
            if not isinstance(value, list) or len(value) != LISTS[name] or any(
                    isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
                raise ParameterError(f"{path}: parameter {name} must be a list of {LISTS[name]} numbers")
            values[name] = tuple(float(item) for item in value)
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{path}: parameter {name} is not a number")
        if name in INTEGERS:
            if not float(value).is_integer():
                raise ParameterError(f"{path}: parameter {name} must be a whole number, not {value}")
            value = int(value)
        elif not math.isfinite(value) and name != "reference_floor_dbc":
            raise ParameterError(f"{path}: parameter {name} is not finite")
        values[name] = value
    try:
        return check(Parameters(**values))
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def dump(parameters, path, comments=None):
    """Write a parameter file that load() reads back."""
    comments = comments or {}
    lines = []
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if field.name == "reference_floor_dbc" and not math.isfinite(value):
            continue
        if field.name in LISTS:
            text = "[" + ", ".join(repr(float(item)) for item in value) + "]"
        else:
            text = str(value) if field.name in INTEGERS else repr(float(value))
        note = f"  # {comments[field.name]}" if field.name in comments else ""
        lines.append(f"{field.name} = {text}{note}")
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass(frozen=True)
class Start:
    """A start of the running loop: gear, integrator preset (LSB) and phase error (s)."""

    gear: int
    preset: float
    phase_error: float


@dataclass
class Noise:
    """Per-cycle noise sequences, in seconds, one sample a reference edge."""

    oscillator: np.ndarray
    detector: np.ndarray
    divider: np.ndarray
    output: np.ndarray
    reference: np.ndarray
    coin: np.ndarray

    @classmethod
    def quiet(cls, cycles):
        zero = np.zeros(cycles)
        return cls(zero, zero, zero, zero, zero, np.full(cycles, 0.5))


SOURCES = ("oscillator", "detector", "divider", "reference")


def noise_sequences(parameters, cycles, seed, sources=SOURCES):
    """Seeded noise of every chosen source: the oscillator's free-running time error at each
    feedback edge, white detector and divider time errors, and the reference floor."""
    rng = np.random.default_rng(seed)
    noise = Noise.quiet(cycles)
    noise.coin = rng.random(cycles)
    if "oscillator" in sources:
        omega = 2 * math.pi

        def spectrum(frequency):
            return (parameters.oscillator_white / 2 / (omega * frequency) ** 2
                    + parameters.oscillator_flicker / (omega * frequency) ** 2 / frequency)

        noise.oscillator = time_error_sequence(spectrum, cycles, REFERENCE_PERIOD, rng)
    if "detector" in sources:
        noise.detector = rng.normal(0.0, parameters.detector_noise_s, cycles)
    if "divider" in sources:
        noise.divider = rng.normal(0.0, parameters.divider_noise_s, cycles)
        noise.output = rng.normal(0.0, parameters.divider_noise_s, cycles)
    if "reference" in sources and math.isfinite(parameters.reference_floor_dbc):
        # white phase at 125 MHz: two-sided time-error spectrum L / w^2, sampled once a cycle
        omega = 2 * math.pi / REFERENCE_PERIOD
        sigma = math.sqrt(10 ** (parameters.reference_floor_dbc / 10) / omega ** 2 / REFERENCE_PERIOD)
        noise.reference = rng.normal(0.0, sigma, cycles)
    return noise


def simulate(parameters, start, cycles, noise=None, reference=None, stop_after_lock=None, lock_within=None):
    """Run the loop from a start, one step a reference edge.

    The phase error e is feedback minus reference edge at the detector's pins. Between edges
    k and k+1 the oscillator runs at f(c_k) = frequency_hz + fine_gain_hz c_k, so

        e[k+1] = e[k] + ndiv / f(c_k) - T + (o[k+1] - o[k]) - (r[k+1] - r[k])

    with o the oscillator's free-running time error and r the reference's (noise plus any
    applied modulation). The detector sees x = e + d + n (divider and detector noise) and
    calls early when x lies below its threshold, offset + history/2 after an early decision
    and offset - history/2 after a late one. Within window/2 of the threshold the decision
    is a coin toss. The logic captures early[k] on the falling edge and moves the code on
    edge k+1, so c[k+1] follows early[k] and e[k+2] is the first error it moves.

    The lock detector gets the slip of the feedback edge count (a whole period of e) and the
    bank-end flag as pll_ctrl gives them, so it drops lock as the logic does. Nothing restarts
    the band search after a loss: the run counts it and goes on.

    Returns per-cycle arrays: error (e), output (absolute time error of the outputs,
    e + r + output noise), early, code (the level set on the edge after the decision), gear,
    lock, and lost (the lock detector dropped lock on that edge). With stop_after_lock the run
    ends that many cycles after the lock flag rises, and with lock_within it ends once that many
    cycles have passed with no flag.
    """
    p = parameters
    noise = noise or Noise.quiet(cycles)
    for name in ("oscillator", "detector", "divider", "output", "reference", "coin"):
        if getattr(noise, name).size < cycles:
            raise ValueError(f"noise {name} holds fewer than {cycles} cycles")
    applied = np.zeros(cycles) if reference is None else np.asarray(reference, dtype=float)
    if applied.size < cycles:
        raise ValueError(f"reference modulation holds fewer than {cycles} cycles")
    reference_error = noise.reference[:cycles] + applied[:cycles]

    logic = logic_model.Logic(p.kp_shift, p.ki_shift, p.dwell, p.lock_window, sel16=p.ndiv == 32)
    logic.start(int(round(start.preset * UNIT)), start.gear)
    loop_filter, lock_detector = logic.filter, logic.detector
    periods = (p.ndiv / (p.frequency_hz + p.fine_gain_hz * np.arange(FINE_UNITS + 1)) - REFERENCE_PERIOD).tolist()
    half_history = 0.5 * p.detector_history_s
    half_window = 0.5 * p.detector_window_s
    step_noise = np.diff(noise.oscillator[:cycles], prepend=noise.oscillator[0])
    step_noise -= np.diff(reference_error, prepend=reference_error[0])
    seen = (noise.divider[:cycles] + noise.detector[:cycles]).tolist()
    coin = noise.coin[:cycles].tolist()
    step_noise = step_noise.tolist()
    threshold_after = (p.detector_offset_s - half_history, p.detector_offset_s + half_history)

    # Python lists and bound methods keep the per-cycle cost down; the arrays are built at the end
    error, early_out, code_out, gear_out, lock_out, lost_out = [], [], [], [], [], []
    floor = math.floor
    detector_step, filter_step = lock_detector.step, loop_filter.step

    phase = start.phase_error
    code = logic.code
    code_before = code
    previous = False
    edges_before = int(floor(phase / REFERENCE_PERIOD + 0.5))
    locked_at = None
    last = cycles
    give_up = cycles if lock_within is None else lock_within
    for k in range(cycles):
        if k:
            phase += periods[code_before] + step_noise[k]
        error.append(phase)

        # detector with history and a metastable window
        seen_k = phase + seen[k]
        threshold = threshold_after[previous]
        if abs(seen_k - threshold) < half_window:
            early = coin[k] < 0.5
        else:
            early = seen_k < threshold
        previous = early

        # A feedback edge gained or lost since the last cycle is a slip of the divider's state
        edges = int(floor(phase / REFERENCE_PERIOD + 0.5))
        slip = edges_before - edges
        edges_before = edges

        # logic on the next rising edge, with the lock detector fed as pll_ctrl feeds it
        gear = loop_filter.gear
        gear_out.append(gear)
        lost_out.append(detector_step(early, gear == TRACKING, code == 0 or code == FINE_UNITS, slip))
        code_before = code
        code = filter_step(early)
        early_out.append(early)
        code_out.append(code)
        locked = lock_detector.lock
        lock_out.append(locked)

        if locked_at is None and locked:
            locked_at = k
            if stop_after_lock is not None:
                last = min(cycles, k + 1 + stop_after_lock)
        if k + 1 >= last or (locked_at is None and k + 1 >= give_up):
            break
    count = k + 1
    error = np.array(error)
    output = error + reference_error[:count] + noise.output[:count]
    return {"error": error, "output": output, "early": np.array(early_out, dtype=bool),
            "code": np.array(code_out, dtype=np.int16), "gear": np.array(gear_out, dtype=np.int8),
            "lock": np.array(lock_out, dtype=bool), "lost": np.array(lost_out, dtype=bool),
            "lock_cycle": -1 if locked_at is None else locked_at}


def response(start, parameters, cycles, noise=None):
    """Per-cycle phase error (s) from a start, for comparison with a transistor run."""
    return simulate(parameters, start, cycles, noise)["error"]


def worst(values, key=abs):
    """The value whose key is largest, whatever the order of the values."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick a worst from")
    return max(values, key=key)


def lock_starts(parameters):
    """The grid of starts: acquisition gear, each phase error and frequency error."""
    starts = []
    for offset in FREQUENCY_STARTS:
        preset = parameters.needed_code + offset * parameters.coarse_step_hz / parameters.fine_gain_hz
        for phase in PHASE_STARTS:
            starts.append(Start(0, preset, phase))
    return starts


def lock_figures(parameters, noisy=True, report=print):
    """Worst lock time (s) and worst mean error after the flag (s) over the grid of starts."""
    times, errors = [], []
    cycles = LOCK_LIMIT_CYCLES + LOCK_ERROR_CYCLES
    for index, start in enumerate(lock_starts(parameters)):
        noise = noise_sequences(parameters, cycles, parameters.seed + index) if noisy else None
        run = simulate(parameters, start, cycles, noise, stop_after_lock=LOCK_ERROR_CYCLES,
                       lock_within=LOCK_LIMIT_CYCLES)
        cycle = run["lock_cycle"]
        if cycle < 0 or cycle + LOCK_ERROR_CYCLES >= run["error"].size:
            report(f"start {start.phase_error * 1e9:+.1f} ns, {start.preset:.2f} LSB: no lock flag "
                   f"within {LOCK_LIMIT_CYCLES} cycles")
            times.append(math.inf)
            continue
        mean = float(np.mean(run["error"][cycle + 1:cycle + 1 + LOCK_ERROR_CYCLES]))
        hand_ons = (np.nonzero(np.diff(run["gear"]))[0] + 1).tolist()
        report(f"start {start.phase_error * 1e9:+.1f} ns, {start.preset:.2f} LSB: hand-ons at {hand_ons}, "
               f"lock at cycle {cycle} ({cycle * REFERENCE_PERIOD * 1e6:.2f} us), mean error {mean * 1e12:+.2f} ps")
        times.append(cycle * REFERENCE_PERIOD)
        errors.append(mean)
    return worst(times), (worst(errors) if errors else math.nan)


def reference_edges(seed, cycles):
    """Reference edge times (s) against the first, two draws of REFERENCE_JITTER a cycle.

    The loop deck's reference driver adds a jitter to its rising and to its falling edge, so each
    cycle carries the sum of two draws.
    """
    generator = np.random.default_rng(seed)
    reference = generator.normal(0, REFERENCE_JITTER, cycles) + generator.normal(0, REFERENCE_JITTER, cycles)
    return reference - reference[0]


def settling_starts(parameters, seeds=SETTLING_SEEDS, report=print):
    """Lock cycles from a start SETTLING_START late and early in settling gear with the preset on target.

    Each seed draws the reference's two edge jitters a cycle, as the loop deck's source does, and
    both signs of the start share it. A run with no lock flag reads as SETTLING_CYCLES.
    """
    cycles = []
    for seed in range(1, seeds + 1):
        reference = reference_edges(seed, SETTLING_CYCLES)
        for sign in (1, -1):
            start = Start(SETTLING, parameters.needed_code, sign * SETTLING_START)
            run = simulate(parameters, start, SETTLING_CYCLES, reference=reference, stop_after_lock=0)
            cycles.append(run["lock_cycle"] if run["lock_cycle"] >= 0 else SETTLING_CYCLES)
    unlocked = cycles.count(SETTLING_CYCLES)
    report(f"  lock cycles {sorted(cycles)}" + (f", {unlocked} with no flag within {SETTLING_CYCLES}" if unlocked else ""))
    return cycles


def tracking_start(parameters, phase_error=0.0):
    return Start(TRACKING, parameters.needed_code, phase_error)


def limit_cycle(parameters):
    """Peak-to-peak output time error of the noiseless loop in tracking gear, after it settles."""
    cycles = LIMIT_CYCLE_SETTLE + LIMIT_CYCLE_CYCLES
    run = simulate(parameters, tracking_start(parameters, parameters.detector_offset_s), cycles)
    tail = run["output"][LIMIT_CYCLE_SETTLE:]
    return float(np.ptp(tail))


def spectrum(samples, period, segment=HOLD_SEGMENT):
    """One-sided PSD (s^2/Hz) of a sampled time error, Welch with a Hann window and half overlap."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < segment:
        raise ValueError(f"{samples.size} samples, fewer than one segment of {segment}")
    window = np.hanning(segment)
    scale = 1.0 / (np.sum(window ** 2) / period)
    total = np.zeros(segment // 2 + 1)
    count = 0
    for first in range(0, samples.size - segment + 1, segment // 2):
        chunk = samples[first:first + segment]
        chunk = (chunk - chunk.mean()) * window
        total += np.abs(np.fft.rfft(chunk)) ** 2
        count += 1
    psd = 2 * scale * total / count
    psd[0] /= 2
    psd[-1] /= 2
    return np.fft.rfftfreq(segment, period), psd


def band_rms(frequency, psd, low=JITTER_BAND[0], high=JITTER_BAND[1]):
    """rms (s) of a one-sided PSD over a band, summing the bins inside it."""
    frequency = np.asarray(frequency, dtype=float)
    if low < frequency[1] or high > frequency[-1] * 1.0000001:
        raise ValueError("the band lies outside the spectrum")
    inside = (frequency >= low) & (frequency <= high * 1.0000001)
    return math.sqrt(float(np.sum(np.asarray(psd)[inside])) * (frequency[1] - frequency[0]))


def hold(parameters, sources=SOURCES, cycles=HOLD_CYCLES, seed_offset=100, report=print):
    """Tracking run with noise: losses of lock after the flag and the output's random jitter.

    A run whose lock flag never rises counts as one loss. The jitter is taken from the
    cycles after the first settling stretch, whether or not the flag rose.
    """
    noise = noise_sequences(parameters, cycles, parameters.seed + seed_offset, sources)
    run = simulate(parameters, tracking_start(parameters, parameters.detector_offset_s), cycles, noise)
    cycle = run["lock_cycle"]
    if cycle < 0:
        report(f"the lock flag never rose in {cycles} tracking cycles, which counts as one loss")
        events = 1
    else:
        events = int(np.count_nonzero(run["lost"][cycle:]))
    frequency, psd = spectrum(run["output"][TRANSFER_SETTLE:], REFERENCE_PERIOD)
    return {"false_unlocks": events, "frequency": frequency, "psd": psd, "rms": band_rms(frequency, psd),
            "lock_cycle": cycle, "run": run}


def transfer(parameters, tones=TRANSFER_TONES, cycles=TRANSFER_CYCLES, amplitude=TRANSFER_AMPLITUDE):
    """Jitter transfer |output / reference| at each tone, one tone a run with every noise source.

    Each tone has its own run, so the probe adds little to the detector's input jitter, which
    sets the bang-bang gain.
    """
    k = np.arange(cycles)
    kept = slice(TRANSFER_SETTLE, cycles)
    gains = []
    for index, tone in enumerate(tones):
        angle = 2 * math.pi * tone * k * REFERENCE_PERIOD
        noise = noise_sequences(parameters, cycles, parameters.seed + 200 + index)
        run = simulate(parameters, tracking_start(parameters, parameters.detector_offset_s), cycles, noise,
                       reference=amplitude * np.sin(angle))
        output = run["output"][kept] - run["output"][kept].mean()
        gains.append(abs(np.mean(output * np.exp(-1j * angle[kept]))) / (amplitude / 2))
    return np.asarray(tones, dtype=float), np.asarray(gains)


def bandwidth(tones, gains):
    """Lowest tone above the transfer's peak at which |H| falls to -3 dB, by log interpolation."""
    tones = np.asarray(tones, dtype=float)
    gains = np.asarray(gains, dtype=float)
    order = np.argsort(tones)
    tones, gains = tones[order], gains[order]
    level = 1 / math.sqrt(2)
    peak = int(np.argmax(gains))
    for index in range(peak, tones.size - 1):
        if gains[index] >= level > gains[index + 1]:
            fraction = (gains[index] - level) / (gains[index] - gains[index + 1])
            return float(np.exp(np.log(tones[index]) + fraction * np.log(tones[index + 1] / tones[index])))
    if gains[peak] < level:
        raise ValueError("the jitter transfer lies below -3 dB at every tone")
    raise ValueError(f"the jitter transfer stays above -3 dB up to {tones[-1] / 1e6:g} MHz")


def first_crossing(error):
    """Index of the first cycle whose error has the other sign from the first cycle's."""
    error = np.asarray(error, dtype=float)
    if error.size < 2 or error[0] == 0:
        raise ValueError("need a non-zero starting error and two or more cycles")
    flipped = np.nonzero(np.sign(error) != np.sign(error[0]))[0]
    if flipped.size == 0:
        raise ValueError("the error never crosses zero")
    return int(flipped[0])


def step_features(error):
    """Cycles from the step to the first zero crossing, and the mean slew (s a cycle) until then."""
    cycle = first_crossing(error)
    return cycle, abs(float(error[0]) - float(error[cycle])) / cycle


def agreement_pct(model_error, transistor_error):
    """Larger relative error of the model's crossing time and mean slew against a transistor run."""
    model_cycle, model_slew = step_features(model_error)
    run_cycle, run_slew = step_features(transistor_error)
    return 100 * max(abs(model_cycle - run_cycle) / run_cycle, abs(model_slew - run_slew) / run_slew)


def coarse_sums(weights):
    """Fall of 1/f^2 from code 0, in mean coarse steps, at every coarse code: the bits add."""
    codes = np.arange(2 ** COARSE_BITS)
    bits = (codes[:, None] >> np.arange(COARSE_BITS)) & 1
    return bits @ np.asarray(weights, dtype=float)


def bank_frequency(parameters, coarse, code):
    """Oscillator at any coarse and fine code, anchored at the preset code: 1/f^2 falls by the
    weights of the coarse bits set and by equal steps for each fine unit."""
    anchor = 1.0 / parameters.frequency_hz ** 2
    coarse_unit = 1.0 / (parameters.frequency_hz + parameters.coarse_step_hz) ** 2 - anchor
    fine_unit = 1.0 / (parameters.frequency_hz + parameters.fine_gain_hz) ** 2 - anchor
    sums = coarse_sums(parameters.coarse_weights)
    return 1.0 / math.sqrt(anchor + (sums[coarse] - sums[parameters.coarse]) * coarse_unit + code * fine_unit)


def carry_phase(step_hz, time_constant, frequency, cycles):
    """Time error (s) at each reference edge after a coarse step at edge 0 of step_hz, whose
    frequency error dies out over time_constant, against an instant step. A step up leaves the
    feedback edges late (positive)."""
    oscillator = Oscillator([[frequency - step_hz], [frequency]], time_constant)
    oscillator.cycles(0, 0)
    extra = [oscillator.cycles(1, 0) - frequency * REFERENCE_PERIOD for _ in range(cycles)]
    return -np.cumsum(extra) / frequency


class Oscillator:
    """A frequency table [coarse][fine] with the carry transient and a relative drift.

    cycles() gives the oscillator cycles over one reference cycle after the edge that set the
    codes. A coarse code that changed on that edge leaves the frequency error of the old code
    at the new fine code, which dies out over the time constant.
    """

    def __init__(self, table, time_constant):
        self.table = table
        self.coarse = None
        self.error_hz = 0.0
        self.decay = math.exp(-REFERENCE_PERIOD / time_constant) if time_constant > 0 else 0.0
        self.spread = time_constant * (1 - self.decay) if time_constant > 0 else 0.0

    @classmethod
    def of(cls, parameters):
        """The model's bank at every coarse and fine code, as bank_frequency() gives it."""
        p = parameters
        anchor = 1.0 / p.frequency_hz ** 2
        coarse_unit = 1.0 / (p.frequency_hz + p.coarse_step_hz) ** 2 - anchor
        fine_unit = 1.0 / (p.frequency_hz + p.fine_gain_hz) ** 2 - anchor
        sums = coarse_sums(p.coarse_weights)
        u = (anchor + (sums[:, None] - sums[p.coarse]) * coarse_unit
             + np.arange(FINE_UNITS + 1)[None, :] * fine_unit)
        if not np.all(u > 0):
            raise ValueError("the bank's 1/f^2 falls to zero within the codes")
        return cls((1.0 / np.sqrt(u)).tolist(), p.carry_time_constant_s)

    def at(self, coarse, code):
        return self.table[coarse][code]

    def cycles(self, coarse, code, drift=0.0):
        frequency = self.at(coarse, code)
        if self.coarse is not None and coarse != self.coarse:
            self.error_hz += self.at(self.coarse, code) - frequency
        self.coarse = coarse
        extra = self.error_hz * self.spread
        self.error_hz *= self.decay
        return (frequency * REFERENCE_PERIOD + extra) * (1 + drift)


class Plant:
    """Oscillator, feedback divider and detector around the twin's whole controller.

    edge(k, drift) is reference edge k. The feedback divider counts oscillator cycles in pairs
    from the edge that releases its reset, and its Johnson state at each reference edge goes to
    the controller. The phase error is the feedback edge nearest the reference edge, which the
    detector decides on as in simulate(). The oscillator runs over each cycle at the codes that
    the controller set on the edge before it, so a decision moves the error two edges later.
    """

    def __init__(self, parameters, noise):
        self.parameters = parameters
        self.noise = noise
        self.controller = logic_model.Controller()
        self.oscillator = Oscillator.of(parameters)
        self.sel16 = parameters.ndiv == 32
        self.stages = 16 if self.sel16 else 12
        self.mode = 0 if self.sel16 else 1
        self.phase = 0.0
        self.released = 0.0
        self.early = self.previous = False

    def edge(self, k, drift=0.0):
        """One reference edge; returns the phase error (s) at it."""
        p, noise, controller = self.parameters, self.noise, self.controller

        # divider state at the edge, held at zero in reset
        if controller.div_rst_n:
            counted = self.phase - self.released
            state = logic_model.johnson_state(int(math.floor(counted / 2)) % self.stages, self.sel16)
            positions = 2 * self.stages
            error = -(counted - positions * round(counted / positions)) / p.oscillator_hz + noise.oscillator[k]
        else:
            state = (0,) * 8
            self.released = self.phase
            error = 0.0

        # edge: the controller takes the decision of the falling edge before it
        controller.step(self.early, state, (0, 1 | self.mode << 1) if k == 0 else None)

        # detector decision for the next edge
        seen = error + noise.divider[k] + noise.detector[k]
        threshold = p.detector_offset_s + 0.5 * p.detector_history_s * (1 if self.previous else -1)
        if abs(seen - threshold) < 0.5 * p.detector_window_s:
            self.early = noise.coin[k] < 0.5
        else:
            self.early = seen < threshold
        self.previous = self.early

        # oscillator over the cycle at the codes of this edge
        if controller.en_dco:
            self.phase += self.oscillator.cycles(controller.coarse, controller.code, drift)
        return error


def cold_start(parameters, cycles=COLD_START_CYCLES, noisy=True):
    """From reset, the whole controller of the twin: bias, oscillator, band search and loop.

    Returns the lock cycle (-1 if none), search_fail and the per-cycle error and coarse code.
    """
    noise = noise_sequences(parameters, cycles, parameters.seed + 300) if noisy else Noise.quiet(cycles)
    plant = Plant(parameters, noise)
    controller = plant.controller
    error = np.zeros(cycles)
    coarse = np.zeros(cycles, dtype=np.int16)
    lock_cycle = -1
    for k in range(cycles):
        coarse[k] = controller.coarse
        error[k] = plant.edge(k)
        if controller.lock:
            lock_cycle = k
            break
    return {"lock_cycle": lock_cycle, "search_fail": controller.search_fail, "error": error[:k + 1],
            "coarse": coarse[:k + 1], "state": controller.sequence_state}


def ramp_units(parameters, fraction=RAMP_FRACTION):
    """Fine units a cycle of a ramp that needs fraction of the tracking gear's Ki."""
    loop_filter = logic_model.LoopFilter(parameters.kp_shift, parameters.ki_shift, sel16=parameters.ndiv == 32)
    return fraction * loop_filter.gains(TRACKING, boosted=False)[1] / UNIT


def recentre_case(parameters, cycles=RECENTRE_CYCLES, noisy=True, units=None):
    """Cold start, lock, then a ramp of the oscillator that drives recentres up, then down.

    From RECENTRE_SETTLE cycles after the lock flag the ramp lowers the oscillator's frequency
    by units fine units a cycle (ramp_units() unless given), which drives the fine code up. It
    turns back once RECENTRE_EACH_WAY recentres up have each had RECENTRE_AFTER cycles, and the
    run ends as many cycles after the last recentre down, after cycles edges, or with no lock
    flag within COLD_START_CYCLES. A recentre is a coarse code that moves while the sequencer
    runs the loop. Returns the per-cycle error, coarse code and lock flag, the lock cycle, the
    recentres as (cycle, +1 or -1) and the drift at each cycle.
    """
    noise = noise_sequences(parameters, cycles, parameters.seed + 400) if noisy else Noise.quiet(cycles)
    plant = Plant(parameters, noise)
    controller = plant.controller
    units = ramp_units(parameters) if units is None else units
    rate = units * parameters.fine_gain_hz / parameters.oscillator_hz
    error, coarse, lock, drifts, recentres = [], [], [], [], []
    lock_cycle = end = -1
    direction = drift = 0.0
    ramp_start = turn = stop = cycles
    before = controller.coarse
    ups = downs = 0
    edge, running = plant.edge, logic_model.LOOP
    for k in range(cycles):
        looping = controller.sequence_state == running
        error.append(edge(k, drift))
        now = controller.coarse
        if now != before and looping and controller.sequence_state == running:
            recentres.append((k, 1 if now > before else -1))
            if now > before:
                ups += 1
                if ups == RECENTRE_EACH_WAY:
                    turn = k + RECENTRE_AFTER
            else:
                downs += 1
                if downs == RECENTRE_EACH_WAY:
                    stop = k + RECENTRE_AFTER
        before = now
        coarse.append(now)
        lock.append(controller.lock)
        drifts.append(drift)
        if lock_cycle < 0:
            if controller.lock:
                lock_cycle = k
                ramp_start = k + RECENTRE_SETTLE
            elif k + 1 >= COLD_START_CYCLES:
                break
            continue

        # ramp down, back up after the recentres up, and stop after the recentres down
        if k == ramp_start:
            direction = -1.0
        if k == turn and direction < 0:
            direction = 1.0
        if k + 1 >= stop:
            end = k
            break
        drift += direction * rate
    return {"error": np.array(error), "coarse": np.array(coarse, dtype=np.int16), "lock": np.array(lock, dtype=bool),
            "lock_cycle": lock_cycle, "recentres": recentres, "drift": np.array(drifts), "ended": end >= 0}


def recentre_excursion(error, recentres, before=RECENTRE_BEFORE, after=RECENTRE_AFTER):
    """Largest distance (s) of the error from its mean over the cycles before a recentre, within
    the cycles after it, over every recentre; with the signed excursion of each."""
    error = np.asarray(error, dtype=float)
    if not len(recentres):
        raise ValueError("no recentre to measure")
    excursions = []
    for cycle, _ in recentres:
        if cycle < before or cycle + after > error.size:
            raise ValueError(f"the recentre at cycle {cycle} lacks {before} cycles before it or {after} after it")
        if not np.all(np.isfinite(error[cycle - before:cycle + after])):
            raise ValueError(f"the error around the recentre at cycle {cycle} is not finite")
        level = float(np.mean(error[cycle - before:cycle]))
        excursions.append(worst(error[cycle:cycle + after] - level))
    return abs(worst(excursions)), excursions


def recentre_figures(parameters, report=print, **keywords):
    """Excursion (ps) and lock held (0 or 1) of the recentre case, or Unmeasured with the reason."""
    run = recentre_case(parameters, **keywords)
    recentres = run["recentres"]
    ups = sum(1 for _, sign in recentres if sign > 0)
    downs = len(recentres) - ups
    cycle = run["lock_cycle"]
    report(f"  lock flag at cycle {cycle}, recentres " + ", ".join(
        f"{'up' if sign > 0 else 'down'} at {k} to coarse {int(run['coarse'][k])}" for k, sign in recentres)
        + f", drift down to {run['drift'].min() * 1e6:+.1f} ppm, {run['error'].size} cycles")
    if cycle < 0:
        reason = f"no lock flag within {run['error'].size} cycles from reset"
        return {"recentre_excursion_ps": Unmeasured(reason), "recentre_lock_held": Unmeasured(reason)}
    held = int(bool(np.all(run["lock"][cycle:])))
    if ups < RECENTRE_EACH_WAY or downs < RECENTRE_EACH_WAY or not run["ended"]:
        reason = (f"the ramp drove {ups} recentres up and {downs} down within {run['error'].size} cycles, "
                  f"not {RECENTRE_EACH_WAY} each way")
        return {"recentre_excursion_ps": Unmeasured(reason), "recentre_lock_held": held}
    excursion, each = recentre_excursion(run["error"], recentres)
    report("  excursions " + ", ".join(f"{value * 1e12:+.1f}" for value in each) + f" ps, lock held {held}")
    return {"recentre_excursion_ps": excursion * 1e12, "recentre_lock_held": held}


def rows(parameters, report=print):
    """Every figure of the model rows, in the units the rows use."""
    started = time.process_time()
    report(f"model: ndiv {parameters.ndiv}, fine code {parameters.needed_code:.2f} on target, "
           f"{parameters.unit_slew_s * 1e12:.3f} ps a cycle a fine unit")
    lock_time, lock_error = lock_figures(parameters, report=report)
    report(f"model: {SETTLING_START * 1e12:.0f} ps starts in settling gear at the preset on target, "
           f"{SETTLING_SEEDS} reference seeds")
    settled = np.sort(settling_starts(parameters, report=report))
    report("model: noiseless limit cycle in tracking gear")
    dj = limit_cycle(parameters)
    report(f"model: {HOLD_CYCLES} tracking cycles with every noise source")
    held = hold(parameters, report=report)
    report(f"model: {FLOOR_CYCLES} tracking cycles with a reference floor of {REFERENCE_FLOOR_DBC:g} dBc/Hz")
    floor = dataclasses.replace(parameters, reference_floor_dbc=REFERENCE_FLOOR_DBC)
    floored = hold(floor, cycles=FLOOR_CYCLES, report=report)
    report(f"model: jitter transfer at {len(TRANSFER_TONES)} tones")
    tones, gains = transfer(parameters)
    for tone, gain in zip(tones, gains):
        report(f"  {tone / 1e6:5.2f} MHz: {20 * math.log10(gain):+6.2f} dB")
    figures = {
        "lock_us": lock_time * 1e6,
        "lock_error_ps": (lock_error * 1e12 if math.isfinite(lock_error) else
                          Unmeasured(f"no start of the grid raised the lock flag within {LOCK_LIMIT_CYCLES} cycles")),
        "rj_ps": held["rms"] * 1e12,
        "dj_pp_ps": dj * 1e12,
        "bandwidth_mhz": measured(lambda: bandwidth(tones, gains) / 1e6),
        "false_unlocks": held["false_unlocks"],
        "rj_reference_floor_ps": floored["rms"] * 1e12,
        "settling_lock_median_cycles": float(np.median(settled)),
        "settling_lock_worst_cycles": int(settled[-1]),
    }
    report("model: cold start from reset")
    started_cold = cold_start(parameters)
    cycle = started_cold["lock_cycle"]
    report(f"  final coarse code {int(started_cold['coarse'][-1])} (preset {parameters.coarse}), search_fail "
           f"{int(started_cold['search_fail'])}, lock flag at cycle {cycle}")
    figures["cold_start_ok"] = int(cycle >= 0 and not started_cold["search_fail"])
    figures["cold_start_us"] = (cycle * REFERENCE_PERIOD * 1e6 if cycle >= 0 else
                                Unmeasured(f"no lock flag within {COLD_START_CYCLES} cycles from reset"))
    report(f"model: recentre case, a ramp of {ramp_units(parameters) * UNIT:g}/{UNIT} fine unit a cycle after the "
           "cold start's lock")
    figures.update(recentre_figures(parameters, report=report))
    for name in unmeasured(figures):
        report(f"model: {name} not measured, {reason_of(figures[name])}")
    report(f"model: {time.process_time() - started:.1f} s of CPU time")
    return figures


def measured(action):
    """The figure that action returns, or Unmeasured with the reason it could not be taken."""
    try:
        return action()
    except ValueError as error:
        return Unmeasured(str(error))


def unmeasured(figures):
    """Names of the figures that could not be measured, a figure that is not a number among them."""
    return [name for name, value in figures.items()
            if isinstance(value, Unmeasured) or (isinstance(value, float) and math.isnan(value))]


def reason_of(value):
    return value.reason if isinstance(value, Unmeasured) else "not a number"


def print_rows(figures):
    """One line a figure. A figure that could not be measured is printed with its reason and no
    value, so that its row fails rather than reads a number."""
    missing = unmeasured(figures)
    for name, value in figures.items():
        if name in missing:
            print(f"{name} not measured ({reason_of(value)})")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        elif math.isinf(value):
            # A start that never locks reads as the whole run, so the row fails on its length
            print(f"{name} = {LOCK_LIMIT_CYCLES * REFERENCE_PERIOD * 1e6:.6g}")
        else:
            print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the loop model on a parameter file and print its rows")
    parser.add_argument("parameters", help="TOML file of name = value figures")
    args = parser.parse_args(argv)
    try:
        parameters = load(args.parameters)
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    figures = rows(parameters, report=lambda line: print(line, flush=True))
    print_rows(figures)
    return 1 if unmeasured(figures) else 0


if __name__ == "__main__":
    sys.exit(main())
