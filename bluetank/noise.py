"""Oscillator impulse sensitivity and device noise"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from bluetank import dco, spice
from bluetank.measure import crossings

ROOT = spice.ROOT
ISF_DECK = ROOT / "benches" / "isf_dco.sp"
NOISE_DECK = ROOT / "benches" / "noise_dco.sp"
LEAVES = ["bias", "dco_core", "coarse_bank", "fine_bank", "dco_buf", "qdiv"]

STEPS_PER_PERIOD = 200
BIAS_POINTS = 16

# Size the kick run from what the sensitivity needs: one kick at each phase that .noise holds,
# and for each kick the two periods that it falls in and the clean period on either side, which
# the next kick shares. The .ic start leaves the swing within 0.5% of its final value after 12 cycles.
SETTLE_CYCLES = 12
KICKS = BIAS_POINTS
KICK_SKIP = 1
KICK_SPACING = KICK_SKIP + 2
KICK_CHARGE = 5e-15
KICK_STEPS = 3
NOISE_SWEEP = "dec 2 10k 10g"
WHITE_REFERENCE_HZ = 100e6


def kick_times(period, step, kicks=KICKS):
    """Start of each kick on the time-step grid, walking the kick through the cycle."""
    times = []
    for index in range(kicks):
        cycle = SETTLE_CYCLES + index * KICK_SPACING
        phase = (index + 0.5) / kicks
        times.append(round((cycle + phase) * period / step) * step)
    return times


def kick_source(times, charge, step):
    """A current pulse a kick, rising and falling over one step, flat for KICK_STEPS steps."""
    current = charge / ((KICK_STEPS + 1) * step)
    points = ["0 0"]
    for start in times:
        corners = [start, start + step, start + (KICK_STEPS + 1) * step, start + (KICK_STEPS + 2) * step]
        values = [0.0, current, current, 0.0]
        points += [f"{time:.6e} {value:.6e}" for time, value in zip(corners, values)]
    return "ikick n p pwl(" + " ".join(points) + ")"


def stop_time(period, kicks=KICKS):
    # The last kick needs the crossing one cycle past its spacing, which lies up to a whole cycle
    # further on by where the first crossing falls; a quarter cycle more covers a run 0.4% slow.
    return (SETTLE_CYCLES + kicks * KICK_SPACING + 1.25) * period


def build_deck(head, cells, bench, title, lines):
    """Title, corner and blocks, the generated lines, then the bench's own body."""
    body = Path(bench).read_text().splitlines()
    if not body:
        raise spice.SimulationError(f"empty deck {bench}")
    top = [title, f".include {head}", f".include {cells}", f".include {ROOT / 'blocks' / 'dco.sp'}"]
    return "\n".join(top + lines + body[1:] + [".end"]) + "\n"


def code_ties(band, coarse, fine):
    # code pins and the enable, each through its own kit resistor
    return dco.code_lines(band, coarse, fine).splitlines()


def impulse_sensitivity(time, swing, kicks, charge):
    """Phase of each kick in the cycle and the delay it leaves a coulomb (s/C).

    The delay is the length of the 1 + KICK_SKIP periods from the last rising crossing before
    the kick, less as many clean periods, each the mean of the period just before and the
    period just after. A period that drifts linearly, as it does while the swing settles,
    then does not read as sensitivity.
    """
    edges = crossings(time, swing, 0.0, "rise")
    if charge == 0:
        raise ValueError("kick charge must not be zero")
    phases, sensitivity = [], []
    spanned = 1 + KICK_SKIP
    for start in kicks:
        first = int(np.searchsorted(edges, start)) - 1
        last = first + spanned
        if first < 1 or last + 1 >= edges.size:
            raise ValueError(f"too few crossings around the kick at {start * 1e9:.3f} ns")
        clean = 0.5 * ((edges[first] - edges[first - 1]) + (edges[last + 1] - edges[last]))
        shift = float(edges[last] - edges[first] - spanned * clean)
        phases.append(((start - edges[first]) / clean) % 1.0)
        sensitivity.append(shift / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(sensitivity)[order]


def read_columns(path, count):
    """Time and count vectors of a wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no waveform written at {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise spice.SimulationError(f"garbled waveform in {path}") from None
    if data.shape[0] < 2 or data.shape[1] != count + 1:
        raise spice.SimulationError(f"garbled waveform in {path}")
    return data[:, 0], [data[:, index + 1] for index in range(count)]


def bias_points(time, waves, period, start, points=BIAS_POINTS):
    """Node voltages at evenly spaced phases of one quiet cycle that begins on a rising crossing."""
    swing = waves[0] - waves[1]
    edges = crossings(time, swing, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise ValueError("no whole quiet cycle for the bias points")
    phases = (np.arange(points) + 0.5) / points
    instants = edges[0] + phases * (edges[1] - edges[0])
    return phases, np.array([np.interp(instants, time, wave) for wave in waves]).T


def measure_isf(corner, band, coarse, fine, workdir, frequency=None):
    """One transient with every kick; returns the sensitivity and the bias points of a quiet cycle.

    The kicks are placed from the expected frequency (the band's target unless given), and
    their phases are then read from the run itself.
    """
    workdir = Path(workdir)
    head, cells = spice.context(workdir, corner, LEAVES)
    period = 1.0 / (frequency or dco.TARGET[band])
    step = period / STEPS_PER_PERIOD
    kicks = kick_times(period, step)
    stop = stop_time(period)
    probes = ["v(p)", "v(n)", "v(xdco.xcore.b1)", "v(xdco.xcore.b2)"]
    # Keep the kick corners on the fixed step grid, so the step pattern matches a quiet run
    lines = code_ties(band, coarse, fine) + [kick_source(kicks, KICK_CHARGE, step)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              f"wrdata isf.txt {' '.join(probes)}", "quit", ".endc"]
    wave = workdir / "isf.txt"
    if wave.exists():
        wave.unlink()
    print(f"isf: {corner} band {band} coarse {coarse} fine {fine}, {KICKS} kicks of "
          f"{KICK_CHARGE * 1e15:.1f} fC, {STEPS_PER_PERIOD} steps a cycle", flush=True)
    spice.run(build_deck(head, cells, ISF_DECK, f"blue-tank impulse sensitivity at {corner}", lines),
              workdir, "isf")
    return analyse_isf(wave, period)


def analyse_isf(wave, period):
    """Sensitivity, period, swing and quiet-cycle bias points from the kick run's waveform."""
    step = period / STEPS_PER_PERIOD
    kicks = kick_times(period, step)
    time, waves = read_columns(wave, 4)
    swing = waves[0] - waves[1]
    phases, sensitivity = impulse_sensitivity(time, swing, kicks, KICK_CHARGE)
    quiet = (time > (SETTLE_CYCLES - 3) * period) & (time < kicks[0])
    amplitude = 0.5 * float(np.ptp(swing[quiet]))
    edges = crossings(time[quiet], swing[quiet], 0.0, "rise")
    measured = (edges[-1] - edges[0]) / (edges.size - 1)
    bias_phases, voltages = bias_points(time, waves, measured, (SETTLE_CYCLES - 2) * period)
    print(f"isf: {1e-9 / measured:.5f} GHz, amplitude {amplitude:.3f} V, rms sensitivity "
          f"{np.sqrt(np.mean(sensitivity ** 2)) * 1e-3:.3f} ps/fC", flush=True)
    return {"phase": phases, "sensitivity": sensitivity, "period": measured, "amplitude": amplitude,
            "bias_phase": bias_phases, "bias_voltages": voltages}


def noise_control(voltages):
    """One .noise a bias point, each spectrum written to its own file."""
    lines = [".control", "set wr_singlescale"]
    for index, (vp, vn, vb1, vb2) in enumerate(voltages):
        lines += [f"alter vholdp dc = {vp:.6f}", f"alter vholdn dc = {vn:.6f}",
                  f"alter vholdb1 dc = {vb1:.6f}", f"alter vholdb2 dc = {vb2:.6f}",
                  f"noise v(p,n) itest {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata point{index:02d}.txt inoise_spectrum"]
    lines += ["quit", ".endc"]
    return lines


def read_spectrum(path):
    time, columns = read_columns(path, 1)
    return time, columns[0]


def measure_device_noise(corner, band, coarse, fine, voltages, workdir):
    """Noise current density across the tank (A/rtHz) at each bias point, against frequency."""
    workdir = Path(workdir)
    head, cells = spice.context(workdir, corner, LEAVES)
    for old in workdir.glob("point*.txt"):
        old.unlink()
    print(f"noise: {len(voltages)} bias points, sparse solver", flush=True)
    # Go straight to gmin stepping. The direct solve of a held point failed at ss and took about 190
    # iterations at ff, and skipping it cut the run at ff in 4G from 9.8 to 5.1 s (tt rose from 3.8
    # to 4.7 s) with every spectrum the same to 5e-5.
    lines = code_ties(band, coarse, fine) + [".options noopiter"] + noise_control(voltages)
    spice.run(build_deck(head, cells, NOISE_DECK, f"blue-tank oscillator noise at {corner}", lines),
              workdir, "noise")
    spectra = []
    frequency = None
    for index in range(len(voltages)):
        frequency, density = read_spectrum(workdir / f"point{index:02d}.txt")
        spectra.append(density)
    return frequency, np.array(spectra)


def density_at(frequency, spectra, at):
    """Log-log interpolation of each bias point's spectrum."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.3g} Hz lies outside the noise sweep")
    return np.exp(np.array([np.interp(np.log(at), np.log(frequency), np.log(row)) for row in spectra]))


def sensitivity_at(phase, sensitivity, points):
    """Periodic interpolation of the kick sensitivity at the bias-point phases."""
    return np.interp(points, phase, sensitivity, period=1.0)


def oscillator_noise(isf, frequency, spectra, carrier):
    """White and flicker terms of the oscillator's free-running time error.

    white is the cycle mean of the squared sensitivity times the one-sided noise density across
    the tank at the carrier (s^2/s). flicker is the coefficient (s^2) of 1/(w^2 f) in the
    two-sided time-error spectrum, from the cycle mean of the signed sensitivity times the
    low-frequency excess density at each point. The symmetric tank makes that mean small,
    and the tail's amplitude-to-phase path is not in it.
    """
    sensitivity = sensitivity_at(isf["phase"], isf["sensitivity"], isf["bias_phase"])
    white_density = density_at(frequency, spectra, carrier) ** 2
    white = float(np.mean(sensitivity ** 2 * white_density))
    floor = density_at(frequency, spectra, WHITE_REFERENCE_HZ) ** 2
    low = density_at(frequency, spectra, frequency[0]) ** 2
    excess = np.clip(low - floor, 0.0, None) * frequency[0]
    flicker = float(np.mean(sensitivity * np.sqrt(excess)) ** 2) / 2
    return {"white": white, "flicker": flicker}


def time_error_psd(terms, offset):
    """Two-sided PSD (s^2/Hz) of the free-running time error at an offset frequency."""
    offset = np.asarray(offset, dtype=float)
    omega = 2 * math.pi * offset
    return terms["white"] / 2 / omega ** 2 + terms["flicker"] / omega ** 2 / offset


def phase_noise_dbc(terms, offset, carrier):
    """Single-sideband phase noise of the free-running oscillator at a carrier."""
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * time_error_psd(terms, offset))


def integrated_jitter(offset, psd_dbc, carrier, low=10e3, high=62.5e6):
    """rms jitter (s) of a single-sideband phase-noise table, trapezoidal in log frequency."""
    offset = np.asarray(offset, dtype=float)
    psd_dbc = np.asarray(psd_dbc, dtype=float)
    if offset.size != psd_dbc.size or offset.size < 2:
        raise ValueError("need two or more offsets, each with one phase-noise value")
    if np.any(np.diff(offset) <= 0):
        raise ValueError("offsets must rise")
    if low < offset[0] or high > offset[-1]:
        raise ValueError("the band lies outside the phase-noise table")
    grid = np.geomspace(low, high, 2000)
    level = 10 ** (np.interp(np.log(grid), np.log(offset), psd_dbc) / 10)
    variance = 2 * np.trapezoid(level, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def time_error_sequence(psd, cycles, period, rng):
    """Sampled time error with a two-sided PSD (s^2/Hz) given as a function of frequency."""
    white = rng.standard_normal(cycles)
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(cycles, period)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(psd(frequency[1:]) / period)
    return np.fft.irfft(spectrum * shape, cycles)


def measure(corner, band, coarse, fine, workdir, frequency=None, lap=None):
    """The sensitivity and the device noise at one code, each in its own run.

    lap, when given, is called with the name of each run as it ends.
    """
    workdir = Path(workdir)
    lap = lap or (lambda name: None)
    isf = measure_isf(corner, band, coarse, fine, workdir / "isf", frequency)
    lap("kick run")
    frequency, spectra = measure_device_noise(corner, band, coarse, fine, isf["bias_voltages"],
                                              workdir / "noise")
    lap("noise run")
    carrier = 1.0 / isf["period"]
    terms = oscillator_noise(isf, frequency, spectra, carrier)
    return {"isf": isf, "frequency": frequency, "spectra": spectra, "carrier": carrier, **terms}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Oscillator impulse sensitivity and device noise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--coarse", type=int, default=64)
    parser.add_argument("--fine", type=int, default=32)
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    try:
        spice.corner(args.corner)
        dco.check_codes(args.band, args.coarse, args.fine)
    except (ValueError, spice.SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    workdir = Path(args.workdir or ROOT / "build" / "model" / f"noise_{args.corner}_band{args.band}")
    try:
        result = measure(args.corner, args.band, args.coarse, args.fine, workdir)
    except (ValueError, spice.SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    offsets = np.array([1e4, 1e5, 1e6, 1e7])
    for offset, level in zip(offsets, phase_noise_dbc(result, offsets, result["carrier"])):
        print(f"oscillator phase noise at {offset / 1e6:g} MHz: {level:.1f} dBc/Hz (estimate)")
    print(f"white_s2_per_s = {result['white']:.6g}")
    print(f"flicker_s2 = {result['flicker']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
