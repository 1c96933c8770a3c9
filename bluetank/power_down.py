"""Power-down currents of the analog part"""

import sys
from pathlib import Path

from bluetank import spice

DECK = spice.ROOT / "benches" / "power_down.sp"
LEVELS = [spice.ROOT / "blocks" / "dco.sp", spice.ROOT / "blocks" / "pll_analog.sp"]
# Printed averages of each supply's source current, in amperes, and the figure each becomes
SUPPLIES = {"idd_mean": "idd_off_ua", "icc_mean": "icc_off_ua"}


class MeasureError(ValueError):
    pass


def bench_deck(header, cells):
    """The plain deck with the corner, the leaf blocks and the levels above them put in after its title."""
    lines = DECK.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError(f"{DECK} does not end with .end")
    includes = [f".include {path}" for path in [header, cells, *LEVELS]]
    return "\n".join([lines[0], *includes, *lines[1:]]) + "\n"


def currents(log):
    """Supply currents drawn in power-down, in microamps, from the log of one bench run."""
    problems = spice.log_problems(log)
    if problems:
        raise MeasureError(f"the run failed: {problems[0].strip()}")
    figures = {}
    for line in log.splitlines():
        match = spice.FIGURE.match(line)
        if match and match.group(1).lower() in SUPPLIES:
            name = match.group(1).lower()
            if name in figures:
                raise MeasureError(f"{name} is printed twice")
            figures[name] = float(match.group(2))
    result = {}
    for name, figure in SUPPLIES.items():
        if name not in figures:
            raise MeasureError(f"the log holds no readable {name} line")

        # Refuse a supply that takes current in: its magnitude would pass as a small draw
        drawn = -figures[name]
        if not drawn > 0:
            raise MeasureError(f"{name} = {figures[name]:.6g} A: the supply does not deliver current")
        result[figure] = drawn * 1e6
    return result


def measure(corner: str, workdir: Path) -> dict:
    """Average current of vdd and vcc with both enables low, in microamps, at one corner."""
    workdir = Path(workdir)
    header, cells = spice.context(workdir, corner)
    print(f"power-down bench at {corner} in {workdir}", flush=True)
    spice.run(bench_deck(header, cells), workdir, "power_down")
    return currents((workdir / "power_down.log").read_text())


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Supply currents of pll_analog with both enables low")
    spice.bench_arguments(parser)
    args = parser.parse_args()
    workdir = Path(args.workdir or spice.ROOT / "build" / "power_down" / args.corner)
    try:
        figures = measure(args.corner, workdir)
    except (MeasureError, OSError, spice.SimulationError) as error:
        print(f"power-down bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.child_cpu():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
