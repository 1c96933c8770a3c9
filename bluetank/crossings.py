"""Block benches at the crossing corners"""

import argparse
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from bluetank import spice

ROOT = spice.ROOT
TABLE = ROOT / "benches" / "crossings.toml"


def plan(path=TABLE):
    """Crossing corners and the shortest bench of each block, from the crossing table."""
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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, shell=True, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures = spice.parse_figures(result.stdout)
    failure = ""
    if result.returncode:
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        failure = lines[-1] if lines else f"exit code {result.returncode}"
    return result.returncode, figures, cpu, failure


def document(records, corners):
    lines = ["# Crossing corners", "",
             "Each block's shortest bench was run once at the crossing corners below, outside CI, by "
             "`make crossings` (bluetank.crossings). The figures are from the schematic.", "",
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every block's shortest bench at the crossing corners")
    parser.add_argument("--record", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--only", help="one block name")
    args = parser.parse_args(argv)
    corners, blocks = plan()
    if args.only:
        blocks = [block for block in blocks if block["name"] == args.only]
        if not blocks:
            raise ValueError(f"no block bench named {args.only}")
    records = []
    total = len(corners) * len(blocks)
    for index, (block, corner) in enumerate([(b, c) for b in blocks for c in corners], start=1):
        print(f"crossings: {index} of {total}: {block['name']} at {corner}", flush=True)
        code, figures, cpu, failure = run_one(block, corner, Path(args.workdir) / f"{block['name']}.{corner}")
        print(f"crossings:   {'ran' if code == 0 else 'failed: ' + failure} in {cpu:.0f} CPU s", flush=True)
        records.append((block, corner, code, figures, cpu, failure))
    Path(args.record).write_text(document(records, corners))
    print(f"crossings: recorded in {args.record}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, spice.SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
