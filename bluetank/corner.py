"""Corner benches of the loop"""

import argparse
import math
import sys
from pathlib import Path

from bluetank import bbpd, dco, model, noise, spice

ROOT = spice.ROOT
TARGET_CODE = 32
FIT_SPAN = 32
FIT_RETRIES = 2

# Estimates, not simulated: the detector's own input noise, and the white time error that the
# buffer, the quadrature divider and the feedback divider add at each edge.
DETECTOR_NOISE_S = 0.1e-12
DIVIDER_NOISE_S = 0.05e-12

COMMENTS = {
    "frequency_hz": "oscillator at the preset coarse code, fine 0 (dco bench runs)",
    "fine_gain_hz": "a fine unit at the preset coarse code",
    "coarse_step_hz": "mean coarse step of codes 64 to 96, taken at the preset code",
    "detector_offset_s": "detector bench",
    "detector_history_s": "detector bench",
    "detector_window_s": "detector bench",
    "detector_noise_s": "estimate, not simulated",
    "oscillator_white": "kick sensitivity and .noise, s^2/s",
    "oscillator_flicker": "kick sensitivity and .noise, s^2",
    "divider_noise_s": "estimate, not simulated",
}


def log(message):
    print(f"corner: {message}", flush=True)


def inverse_square(frequency):
    # 1/f^2 is linear in the tank capacitance, so codes interpolate in it
    return 1.0 / frequency ** 2


def measure(corner, band, codes, workdir):
    return dco.measure(corner, band, codes, workdir, dco.SHORT_RUN_TIME, dco.SHORT_MEASURE_TIME)


def fit_oscillator(corner, band, workdir):
    """Preset coarse code, frequency at fine 0, fine gain and coarse step from a handful of runs."""
    target = dco.TARGET[band]
    found = measure(corner, band, [(64, TARGET_CODE), (64 + FIT_SPAN, TARGET_CODE)], workdir)
    low, high = found[(64, TARGET_CODE)]["frequency"], found[(64 + FIT_SPAN, TARGET_CODE)]["frequency"]
    slope = (inverse_square(high) - inverse_square(low)) / FIT_SPAN
    if not slope < 0:
        raise spice.SimulationError("the coarse bank does not raise the frequency")
    coarse = int(round(64 + (inverse_square(target) - inverse_square(low)) / slope))

    # move the coarse code until the target sits inside the fine bank's middle
    for _ in range(FIT_RETRIES + 1):
        if not 0 <= coarse <= 126:
            raise spice.SimulationError(f"the target {target / 1e9:g} GHz needs coarse code {coarse}")
        codes = [(coarse, 0), (coarse, dco.FINE_UNITS)]
        found.update(measure(corner, band, [code for code in codes if code not in found], workdir))
        bottom = found[(coarse, 0)]["frequency"]
        gain = (found[(coarse, dco.FINE_UNITS)]["frequency"] - bottom) / dco.FINE_UNITS
        step = 1.0 / math.sqrt(inverse_square(bottom) + slope) - bottom
        if not gain > 0:
            raise spice.SimulationError(f"fine gain {gain:.4g} Hz at coarse {coarse} is not positive")
        needed = (target - bottom) / gain
        log(f"coarse {coarse}: {bottom / 1e9:.5f} GHz at fine 0, {gain / 1e3:.1f} kHz a unit, "
            f"{step / 1e6:.3f} MHz a coarse step, target at fine {needed:.2f}")
        margin = 0.5 * step / gain + 2
        if margin <= needed <= dco.FINE_UNITS - margin:
            return {"coarse": coarse, "frequency_hz": bottom, "fine_gain_hz": gain, "coarse_step_hz": step,
                    "needed": needed, "runs": len(found)}
        coarse += 1 if needed > dco.FINE_UNITS / 2 else -1
    raise spice.SimulationError(f"no coarse code puts the target inside the fine bank after {FIT_RETRIES} moves")


def parameters_of(ndiv, oscillator, detector, terms):
    return model.check(model.Parameters(
        ndiv=ndiv,
        coarse=oscillator["coarse"],
        frequency_hz=oscillator["frequency_hz"],
        fine_gain_hz=oscillator["fine_gain_hz"],
        coarse_step_hz=oscillator["coarse_step_hz"],
        detector_offset_s=detector["offset_s"],
        detector_history_s=detector["history_s"],
        detector_window_s=detector["window_s"],
        detector_noise_s=DETECTOR_NOISE_S,
        oscillator_white=terms["white"],
        oscillator_flicker=terms["flicker"],
        divider_noise_s=DIVIDER_NOISE_S,
    ))


def bench_model(corner, ndiv, workdir):
    """Block runs at the corner and mode, the parameter file, then the model's rows."""
    band = dco.band_of_ndiv(ndiv)
    workdir = Path(workdir)
    log(f"model bench at {corner}, ndiv {ndiv}, in {workdir}")

    # measure the oscillator, the detector and the noise
    oscillator = fit_oscillator(corner, band, workdir / "dco")
    detector = bbpd.detector_parameters(corner, workdir / "bbpd")
    log(f"detector: offset {detector['offset_s'] * 1e12:+.3f} ps, history {detector['history_s'] * 1e12:.3f} ps, "
        f"window {detector['window_s'] * 1e15:.2f} fs")
    measured = noise.measure(corner, band, oscillator["coarse"], int(round(oscillator["needed"])),
                             workdir / "noise", dco.TARGET[band])
    offsets = [1e5, 1e6, 1e7]
    levels = noise.phase_noise_dbc(measured, offsets, measured["carrier"])
    log("free-running phase noise (estimate from device noise and simulated sensitivities): "
        + ", ".join(f"{level:.1f} dBc/Hz at {offset / 1e6:g} MHz" for offset, level in zip(offsets, levels)))

    # write the parameter file and run the model on it
    parameters = parameters_of(ndiv, oscillator, detector, measured)
    path = workdir / f"model_{corner}_{ndiv}.toml"
    model.dump(parameters, path, COMMENTS)
    log(f"parameters in {path}")
    figures = model.rows(model.load(path), report=lambda line: print(line, flush=True))
    return figures


def bench_loop(corner, ndiv, workdir):
    """Settling run, ten transistor cycles and the model comparison at the corner and mode."""
    # loop_bench imports this module, so it is imported here
    from bluetank import loop_bench
    figures = {}
    try:
        return loop_bench.bench(corner, ndiv, workdir, figures)
    except (spice.SimulationError, ValueError, FileNotFoundError, RuntimeError):
        # Print what the earlier runs found before the failure ends the bench
        model.print_rows(figures)
        print(f"cpu_s = {spice.child_cpu():.1f}")
        raise


SUBCOMMANDS = {"model": bench_model, "loop": bench_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Corner benches of the loop")
    parser.add_argument("bench", help=", ".join(SUBCOMMANDS))
    spice.bench_arguments(parser)
    args = parser.parse_args(argv)
    if args.bench not in SUBCOMMANDS:
        print(f"corner: unknown bench {args.bench!r}; known: {', '.join(SUBCOMMANDS)}", file=sys.stderr)
        return 2
    try:
        # signoff may pass the mode as 24.0
        ndiv = float(args.ndiv)
        if not ndiv.is_integer():
            raise ValueError(f"ndiv {args.ndiv} is not a whole number")
        ndiv = int(ndiv)
        dco.band_of_ndiv(ndiv)
        spice.corner(args.corner)
    except (ValueError, spice.SimulationError) as error:
        print(f"corner: {error}", file=sys.stderr)
        return 2
    workdir = Path(args.workdir or ROOT / "build" / "model" / f"{args.bench}_{args.corner}_{ndiv}")
    try:
        figures = SUBCOMMANDS[args.bench](args.corner, ndiv, workdir)
    except (spice.SimulationError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"corner: {error}", file=sys.stderr)
        return 1
    model.print_rows(figures)
    print(f"cpu_s = {spice.child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
