"""Corner benches of the loop"""

import argparse
import resource
import sys
from pathlib import Path

from bluetank import bbpd, dco, loop_bench, model, noise, spice
from bluetank.loop_parameters import COMMENTS, fit_oscillator, parameters_of

ROOT = spice.ROOT


def log(message):
    print(f"corner: {message}", flush=True)


def cpu_seconds():
    """CPU seconds so far of the finished ngspice runs and of this process."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return spice.child_cpu(), own.ru_utime + own.ru_stime


class CpuSplit:
    """CPU seconds of each part of a bench, ngspice and Python apart."""

    def __init__(self):
        self.mark = cpu_seconds()
        self.parts = []

    def lap(self, name):
        now = cpu_seconds()
        self.parts.append((name, now[0] - self.mark[0], now[1] - self.mark[1]))
        self.mark = now

    def report(self):
        for name, simulator, python in self.parts:
            log(f"cpu {name}: ngspice {simulator:.1f} s, Python {python:.1f} s")
        simulator, python = cpu_seconds()
        log(f"cpu in all: ngspice {simulator:.1f} s, Python {python:.1f} s, {simulator + python:.1f} s")


def bench_model(corner, ndiv, workdir):
    """Block runs at the corner and mode, the parameter file, then the model's rows."""
    band = dco.band_of_ndiv(ndiv)
    workdir = Path(workdir)
    log(f"model bench at {corner}, ndiv {ndiv}, in {workdir}")
    split = CpuSplit()

    # measure the oscillator, the detector and the noise
    oscillator = fit_oscillator(corner, band, workdir / "dco")
    split.lap("oscillator fit")
    detector = bbpd.detector_parameters(corner, workdir / "bbpd")
    split.lap("detector")
    log(f"detector: offset {detector['offset_s'] * 1e12:+.3f} ps, history {detector['history_s'] * 1e12:.3f} ps, "
        f"window {detector['window_s'] * 1e15:.2f} fs")
    measured = noise.measure(corner, band, oscillator["coarse"], int(round(oscillator["needed"])),
                             workdir / "noise", dco.TARGET[band], lap=split.lap)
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
    split.lap("model")
    split.report()
    missing = model.unmeasured(figures)
    if missing:
        # Print every row before the unmeasured ones end the bench
        model.print_rows(figures)
        print_cpu()
        raise RuntimeError(f"not measured: {', '.join(missing)}")
    return figures


def print_cpu():
    print(f"cpu_s = {sum(cpu_seconds()):.1f}")


def bench_loop(corner, ndiv, workdir):
    """Settling run, ten transistor cycles and the model comparison at the corner and mode."""
    figures = {}
    try:
        return loop_bench.bench(corner, ndiv, workdir, figures)
    except (spice.SimulationError, ValueError, FileNotFoundError, RuntimeError):
        # Print what the earlier runs found before the failure ends the bench
        model.print_rows(figures)
        print_cpu()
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
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
