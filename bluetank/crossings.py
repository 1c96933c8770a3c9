"""Block benches at the crossing corners"""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bluetank import spice

ROOT = spice.ROOT
TABLE = ROOT / "benches" / "crossings.toml"


def plan(path=TABLE):
    """Passive crossings and the shortest bench of each block, from the crossing table."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = [corner["name"] for corner in table.get("corner", [])]
    blocks = table.get("block", [])
    if not corners or not blocks:
        raise ValueError(f"{path} lists no crossing corner or no block bench")
    for block in blocks:
        if "{corner}" not in block.get("command", ""):
            raise ValueError(f"{path}: the command of {block.get('name')} takes no {{corner}}")
    return corners, blocks


def run_one(block, corner, folder):
    """Run one block bench at one corner; return its exit code, figures and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    command = block["command"].format(corner=corner, workdir=folder)

    # Wait on the child directly, so that its CPU time is its own while other runs go on beside it
    with open(folder / "bench.out", "w") as out, open(folder / "bench.err", "w") as err:
        child = subprocess.Popen(command, shell=True, cwd=ROOT, stdout=out, stderr=err)
        _, status, usage = os.wait4(child.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    result = subprocess.CompletedProcess(command, code, (folder / "bench.out").read_text(),
                                         (folder / "bench.err").read_text())
    figures = spice.parse_figures(result.stdout)
    return result.returncode, figures, cpu, failure_of(result)


def failure_of(result):
    """The line that says why a bench failed: its last error line, else its last line that is no figure."""
    if not result.returncode:
        return ""
    errors = [line.strip() for line in result.stderr.splitlines() if line.strip()]
    if errors:
        return errors[-1]
    said = [line.strip() for line in result.stdout.splitlines()
            if line.strip() and not spice.FIGURE.match(line)]
    return said[-1] if said else f"exit code {result.returncode}"


SECTION = "## Passive crossings"


def document(records, corners):
    """The section of the crossing guide that this script writes."""
    lines = [SECTION, "",
             "This section is written by `make crossings` (bluetank.crossings), which ran each block's shortest "
             "bench once at the corners below, outside CI. The divider is its merged extraction, and every other "
             "block a schematic.", "",
             "| corner | process | temperature | vdd | vcc | passives and HBT |", "|---|---|---|---|---|---|"]
    for name in corners:
        corner = spice.corner(name)
        lines.append(f"| {name} | {corner['process']} | {corner['temp']} °C | {corner['vdd']} V | "
                     f"{corner['params']['vcc']} V | {corner.get('res', 'typ')} |")
    lines += ["", "| block | corner | result | figures | CPU s |", "|---|---|---|---|---|"]
    for block, corner, code, figures, cpu, failure in records:
        shown = ", ".join(f"{key} = {value:.4g}" for key, value in figures.items()
                          if key in block.get("figures", figures))
        result = "ran" if code == 0 else f"failed: {failure}"
        lines.append(f"| {block['name']} | {corner} | {result} | {shown} | {cpu:.0f} |")
    return "\n".join(lines) + "\n"


def written_part(path, heading=SECTION):
    """The text of the guide above its generated section, which opens with heading."""
    path = Path(path)
    kept = path.read_text() if path.exists() else ""
    if heading in kept:
        return kept[:kept.index(heading)]
    if kept:
        raise ValueError(f"{path} has no line {heading!r} to write under")
    return kept


def record(path, section, heading=SECTION):
    """Replace the generated section of the guide and keep the written text above it."""
    Path(path).write_text(written_part(path, heading) + section)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every block's shortest bench at the passive crossings")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--record", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--only", help="one block name")
    parser.add_argument("--jobs", type=int, default=1, help="bench runs side by side, each one ngspice thread")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise ValueError(f"--jobs must be 1 or more, not {args.jobs}")
    corners, blocks = plan(args.table)
    if args.only:
        blocks = [block for block in blocks if block["name"] == args.only]
        if not blocks:
            raise ValueError(f"no block bench named {args.only}")
    runs = [(block, corner) for block in blocks for corner in corners]

    # Check the guide before the runs, so that a missing heading does not waste them
    written_part(args.record)

    # Run the benches, each in its own folder
    def one(indexed):
        index, (block, corner) = indexed
        print(f"crossings: {index} of {len(runs)}: {block['name']} at {corner}", flush=True)
        folder = Path(args.workdir) / f"{block['name'].replace(' ', '_')}.{corner}"
        code, figures, cpu, failure = run_one(block, corner, folder)
        print(f"crossings: {block['name']} at {corner} {'ran' if code == 0 else 'failed: ' + failure} "
              f"in {cpu:.0f} CPU s", flush=True)
        return block, corner, code, figures, cpu, failure

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(one, enumerate(runs, start=1)))
    record(args.record, document(records, corners))
    print(f"crossings: recorded in {args.record}")

    # Fail the target after recording, so that every failed run is in the guide
    failed = [f"{block['name']} at {corner}" for block, corner, code, *_ in records if code]
    if failed:
        print(f"crossings: {len(failed)} of {len(records)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"crossings: {len(records)} runs, every one ran")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, spice.SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
