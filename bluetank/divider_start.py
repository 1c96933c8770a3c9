"""Divider start from balance at the band edges"""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bluetank import crossings, qdiv, spice

ROOT = spice.ROOT
CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot"]
MODES = [32, 24]
# The loop pulls the tank at most 1% off its target, and eight coarse steps of 0.13 to 0.18% from the
# lock code reach past that on either side
EDGE_PCT = 1.0
EDGE_STEPS = 8
SECTION = "## Band edges"


def edge_codes(corner, ndiv):
    """Coarse codes below and above the lock code that the divider bench starts from."""
    lock = qdiv.FIRST_CODE[(corner, ndiv)]
    codes = [lock - EDGE_STEPS, lock + EDGE_STEPS]
    if not all(0 <= code < qdiv.COARSE_CODES for code in codes):
        raise ValueError(f"the edges of lock code {lock} leave the bank at {corner}, ndiv {ndiv}")
    return codes


def covers(tank_frequencies, ndiv):
    """Whether the tank frequencies reach the target less and plus EDGE_PCT."""
    values = [float(value) for value in tank_frequencies]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"no finite tank frequencies in {values}")
    target = qdiv.tank_frequency(ndiv)
    return min(values) <= target * (1 - EDGE_PCT / 100) and max(values) >= target * (1 + EDGE_PCT / 100)


def reached(records, corner, ndiv):
    """Whether the runs of one corner and mode reach both band edges with a measured tank."""
    tanks = [figures["tank_freq_hz"] for c, n, _, _, figures, *_ in records
             if (c, n) == (corner, ndiv) and "tank_freq_hz" in figures]
    return bool(tanks) and covers(tanks, ndiv)


def plan(corners=CORNERS, modes=MODES):
    """One bench run a corner, mode and edge code, as a block entry that crossings.run_one takes."""
    runs = []
    for corner in corners:
        for ndiv in modes:
            for code in edge_codes(corner, ndiv):
                runs.append(({"name": f"{corner} {ndiv} {code}",
                              "command": f"python3 -m bluetank.qdiv --corner {{corner}} --ndiv {ndiv} "
                                         f"--coarse {code} --workdir {{workdir}}"},
                             corner, ndiv, code))
    return runs


def source_tree():
    """The commit that the runs simulated, and whether the tree held changes beyond it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def document(records, source):
    """The generated section of the guide: one row a run, then whether each corner and mode covers the band."""
    lines = [SECTION, "",
             "This section is written by `make divider-start` (bluetank.divider_start), which ran the divider "
             f"bench from balance at the coarse codes below, outside CI, on {source}, with the divider's merged "
             "extraction.", "",
             "| corner | mode | coarse | tank | off target | result | division from | I swing | CPU s |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, ndiv, code, status, figures, cpu, failure in records:
        if "tank_freq_hz" in figures:
            tank = f"{figures['tank_freq_hz'] / 1e9:.4f} GHz"
            offset = f"{figures['tank_error_pct']:+.2f}%"
        else:
            tank = offset = ""
        if status == 0:
            result, start = "divides", f"{figures['division_start_ns']:.2f} ns"
        else:
            result, start = f"failed: {failure}", ""
        swing = f"{figures['swing_i_vpp']:.3f} Vpp" if "swing_i_vpp" in figures else ""
        lines.append(f"| {corner} | {ndiv} | {code} | {tank} | {offset} | {result} | {start} | {swing} | {cpu:.0f} |")
    lines += ["", "| corner | mode | target ±1% reached by the codes |", "|---|---|---|"]
    for corner, ndiv in dict.fromkeys((corner, ndiv) for corner, ndiv, *_ in records):
        lines.append(f"| {corner} | {ndiv} | {'yes' if reached(records, corner, ndiv) else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start the divider from balance at the band edges")
    parser.add_argument("--record", default=str(ROOT / "doc" / "divider_start.md"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "divider_start"))
    parser.add_argument("--jobs", type=int, default=1, help="bench runs side by side, each one ngspice thread")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise ValueError(f"--jobs must be 1 or more, not {args.jobs}")
    runs = plan()

    # Check the guide before the runs, so that a missing heading does not waste them
    crossings.written_part(args.record, SECTION)

    # Run each code in its own folder
    def one(indexed):
        index, (block, corner, ndiv, code) = indexed
        print(f"divider start: {index} of {len(runs)}: {corner}, ndiv {ndiv}, coarse {code}", flush=True)
        folder = Path(args.workdir) / f"{corner}.{ndiv}.{code}"
        status, figures, cpu, failure = crossings.run_one(block, corner, folder)
        print(f"divider start: {corner}, ndiv {ndiv}, coarse {code} "
              f"{'divides' if status == 0 else 'failed: ' + failure} in {cpu:.0f} CPU s", flush=True)
        return corner, ndiv, code, status, figures, cpu, failure

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(one, enumerate(runs, start=1)))
    crossings.record(args.record, document(records, source_tree()), SECTION)
    print(f"divider start: recorded in {args.record}")

    # Fail after recording, so that every miss is in the guide
    failed = [f"{corner} {ndiv} coarse {code}" for corner, ndiv, code, status, *_ in records if status]
    short = [f"{corner} {ndiv}" for corner, ndiv in dict.fromkeys((c, n) for c, n, *_ in records)
             if not reached(records, corner, ndiv)]
    if failed or short:
        print(f"divider start: no division at {', '.join(failed) or 'no code'}; "
              f"band edges not reached at {', '.join(short) or 'no corner'}", file=sys.stderr)
        return 1
    print(f"divider start: {len(records)} runs, every one divides from balance")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, spice.SimulationError) as error:
        print(f"divider start: {error}", file=sys.stderr)
        sys.exit(1)
