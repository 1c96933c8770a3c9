"""CPU time of the sign-off benches"""

import argparse
import os
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
# A plain deck bench has no script to print cpu_s, so ngspice's own closing line stands in
ANALYSIS_LINE = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class ReportError(ValueError):
    pass


def bench_cpu(text, name, line=CPU_LINE):
    """CPU seconds that one bench run printed as its last cpu_s line (or ngspice's analysis time)."""
    values = line.findall(text)
    if not values:
        raise ReportError(f"{name}: no {'cpu_s' if line is CPU_LINE else 'analysis time'} line")
    try:
        seconds = float(values[-1])
    except ValueError:
        raise ReportError(f"{name}: cpu_s is not a number ({values[-1]!r})") from None
    if not seconds >= 0:
        raise ReportError(f"{name}: cpu_s is negative ({seconds})")
    return seconds


def collect(folder):
    """One row a bench run under a sign-off output folder: (bench, run, seconds or None)."""
    folder = Path(folder)
    logs = sorted((folder / "spec").glob("*/**/command.log"))
    logs += sorted(log for log in (folder / "spec").glob("*/**/run.log") if not (log.parent / "command.log").exists())
    if not logs:
        raise ReportError(f"no bench logs under {folder / 'spec'}")
    rows = []
    for log in logs:
        relative = log.parent.relative_to(folder / "spec")
        bench, run = relative.parts[0], "/".join(relative.parts[1:]) or "-"
        line = CPU_LINE if log.name == "command.log" else ANALYSIS_LINE
        try:
            rows.append((bench, run, bench_cpu(log.read_text(errors="replace"), f"{bench} {run}", line)))
        except ReportError:
            rows.append((bench, run, None))
    return rows


def faults_wall(folder):
    """Wall seconds of the planted faults, from the first to the last file time under the fault folder."""
    folder = Path(folder) / "faults"
    if not folder.is_dir():
        raise ReportError(f"no fault folder {folder}")
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ReportError(f"no files under {folder}")
    return max(times) - min(times)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bluetank.cpu_report",
                                     description="CPU time of every bench run under sign-off output folders")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    parser.add_argument("--faults", required=True, help="the folder whose planted faults are timed")
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    try:
        rows = [(Path(folder).name, *row) for folder in args.folders for row in collect(folder)]
        faults = faults_wall(args.faults)
    except ReportError as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1

    # Print each run, then the sums
    print(f"cores on this machine: {os.cpu_count()}")
    print(f"{'configuration':<14} {'bench':<12} {'run':<24} {'CPU min':>8}")
    sums = {}
    for configuration, bench, run, seconds in rows:
        shown = "not printed" if seconds is None else f"{seconds / 60:8.1f}"
        print(f"{configuration:<14} {bench:<12} {run:<24} {shown:>8}")
        if seconds is not None:
            sums[configuration, bench] = sums.get((configuration, bench), 0.0) + seconds
    for (configuration, bench), seconds in sums.items():
        print(f"{configuration:<14} {bench:<12} {'all runs':<24} {seconds / 60:8.1f}")
    total = sum(sums.values())
    print(f"{'total':<14} {'':<12} {'':<24} {total / 60:8.1f}")
    print(f"on 2 cores at least {total / 120:.0f} minutes of bench time")
    print(f"planted faults: {faults / 60:.1f} minutes of wall time, from their folders' file times")
    # A run that stopped prints no CPU time, so the sums leave it out; sign-off judges the run itself
    missing = [f"{configuration} {bench} {run}" for configuration, bench, run, seconds in rows if seconds is None]
    if missing:
        print(f"no cpu_s figure, so not in the sums: {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
