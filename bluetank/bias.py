"""Bias bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bluetank import power_down, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "bias_start.sp"
BLOCKS = ["bias"]
OUTPUTS = ("dco", "buf", "div", "obuf", "pd")
COLUMNS = ("v(vdd)", "v(en)", *(f"i(va{index})" for index in range(1, 6)), "i(vdd)")

# Bench timing, as the deck's sources set it
RAMP_START = 0.0
EN_FALL = 30e-6
EN_RISE = 35e-6
STOP = 40e-6
ON_WINDOW = (28e-6, 29e-6)
OFF_WINDOW = (33e-6, 35e-6)
TOLERANCE = 0.01


def read_table(path):
    """Columns of the deck's wrdata table, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing waveform table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"empty waveform table {path}")
    header = spice.table_header(path, lines[0], COLUMNS)
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path} has too few or ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path} has a time column that does not rise")
    return {name: data[:, header.index(name)] for name in ["time", *COLUMNS]}


def window_mean(time, value, start, stop):
    """Time average of value from start to stop."""
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"the table from {time[0]:.3g} to {time[-1]:.3g} s does not cover {start:.3g} to {stop:.3g} s")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, value)))


def window_peak(time, value, start, stop):
    """Largest magnitude of value from start to stop."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError(f"no sample between {start:.3g} and {stop:.3g} s")
    return float(np.max(np.abs(value[inside])))


def settle_time(time, value, final, start, stop, tolerance=TOLERANCE):
    """Time from start at which value enters the band final*(1 +- tolerance) for good, up to stop.

    The entry is interpolated between the last sample outside the band and the next one. A value that
    is outside the band at stop has not settled, which is an error.
    """
    if not final > 0:
        raise ValueError(f"final value {final!r} is not positive")
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], value[inside]
    if len(times) < 2:
        raise ValueError(f"no samples between {start:.3g} and {stop:.3g} s")
    error = np.abs(values - final) - tolerance * final
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise ValueError(f"still {abs(values[-1] / final - 1) * 100:.2f}% from its final value at {stop:.3g} s")
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (t1 - t0) * e0 / (e0 - e1) - start)


def rising_edge(time, value, level, start, stop):
    """First rising crossing of level between start and stop, interpolated."""
    above = value >= level
    for index in range(1, len(time)):
        if start <= time[index] <= stop and above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    raise ValueError(f"no rising crossing of {level:.3g} between {start:.3g} and {stop:.3g} s")


def figures_of(wave):
    """Output currents, settling times, power and off currents from the deck's table, in SI units.

    start_s is the slowest output's settling within 1% from the start of the supply ramp, and
    restart_s the slowest one's from en's mid-supply rising crossing after the power-down pulse.
    off_a is the largest output current while en is low.
    """
    time = wave["time"]
    supply = window_mean(time, wave["v(vdd)"], *ON_WINDOW)
    figures = {}
    finals = {}
    for index, name in enumerate(OUTPUTS, start=1):
        current = wave[f"i(va{index})"]
        finals[name] = window_mean(time, current, *ON_WINDOW)
        if not finals[name] > 0:
            raise ValueError(f"output {name} gives {finals[name]:.3g} A, not a positive current")
        figures[f"i_{name}_a"] = finals[name]
    edge = rising_edge(time, wave["v(en)"], supply / 2, EN_RISE - 1e-6, STOP)
    starts = {}
    restarts = {}
    for index, name in enumerate(OUTPUTS, start=1):
        current = wave[f"i(va{index})"]
        starts[name] = settle_time(time, current, finals[name], RAMP_START, EN_FALL)
        restarts[name] = settle_time(time, current, finals[name], edge, STOP)
    figures["start_s"] = max(starts.values())
    figures["start_output"] = max(starts, key=starts.get)
    figures["restart_s"] = max(restarts.values())
    figures["restart_output"] = max(restarts, key=restarts.get)
    figures["off_a"] = max(window_peak(time, wave[f"i(va{index})"], *OFF_WINDOW)
                           for index in range(1, len(OUTPUTS) + 1))
    drawn = -window_mean(time, wave["i(vdd)"], *ON_WINDOW)
    if not drawn > 0:
        raise ValueError(f"the supply delivers {drawn:.3g} A, not a positive current")
    figures["power_w"] = drawn * supply
    figures["core_power_w"] = (drawn - sum(finals.values())) * supply
    figures["supply_off_a"] = -window_mean(time, wave["i(vdd)"], *OFF_WINDOW)
    return figures


def deck(header, cells):
    """The bench deck with the corner header and the block netlist put in after its title."""
    lines = DECK.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ValueError(f"{DECK} does not end with .end")
    return "\n".join([lines[0], f".include {header}", f".include {cells}", *lines[1:]]) + "\n"


def measure(corner, workdir):
    """Run the start-up deck at one corner and return its figures, with the power-down currents of both
    supplies (idd_off_ua, icc_off_ua) from the power-down bench in a folder of its own."""
    workdir = Path(workdir)
    header, cells = spice.context(workdir, corner, BLOCKS)
    table = workdir / "bias_start.txt"
    if table.exists():
        table.unlink()
    spice.run(deck(header, cells), workdir, "bias_start")
    figures = figures_of(read_table(table))
    off = power_down.measure(corner, workdir / "power_down")
    for name in ("idd_off_ua", "icc_off_ua"):
        if name not in off:
            raise ValueError(f"the power-down bench gave no {name}")
        figures[name] = off[name]
    return figures


PRINTED = [*((f"i_{name}_ua", f"i_{name}_a", 1e6) for name in OUTPUTS),
           ("start_us", "start_s", 1e6), ("restart_us", "restart_s", 1e6), ("off_ua", "off_a", 1e6),
           ("power_mw", "power_w", 1e3), ("core_power_mw", "core_power_w", 1e3),
           ("supply_off_ua", "supply_off_a", 1e6), ("idd_off_ua", "idd_off_ua", 1), ("icc_off_ua", "icc_off_ua", 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bias output currents, start-up, restart and power at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    try:
        workdir = spice.bench_folder("bias", args.corner, args.workdir)
        figures = measure(args.corner, workdir)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    print(f"bias: slowest start {figures['start_output']}, slowest restart {figures['restart_output']}", flush=True)
    spice.print_figures(figures, PRINTED)
    print(f"cpu_s = {spice.child_cpu():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
