"""Icarus reset test of pll_ctrl as a sign-off bench"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH_FOLDER = ROOT / "tests" / "rtl"

SUMMARY = re.compile(r"^(\w+): PASS (\d+) FAIL (\d+)\s*$", re.MULTILINE)
UNKNOWN = re.compile(r"^reset_unknown_outputs = (\d+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def bench_result(text, bench):
    """Return (passed, failed) from the one summary line of a bench."""
    found = [match for match in SUMMARY.finditer(text) if match.group(1) == bench]
    if len(found) != 1:
        raise ValueError(f"{bench}: expected one summary line, found {len(found)}")
    passed, failed = int(found[0].group(2)), int(found[0].group(3))
    if passed + failed == 0:
        raise ValueError(f"{bench}: the bench ran no check")
    return passed, failed


def unknown_outputs(text):
    """The count of unknown output bits that the reset test printed, exactly once."""
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one reset_unknown_outputs line, found {len(found)}")
    return int(found[0])


def run_bench(bench, workdir):
    """Compile one Icarus bench with the RTL and run it; return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise BenchError("no RTL sources")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{bench}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(image), *sources,
         str(BENCH_FOLDER / "harness.sv"), str(BENCH_FOLDER / f"{bench}.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"{bench} did not compile cleanly:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    if ran.returncode != 0:
        raise BenchError(f"{bench} stopped with code {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def main():
    workdir = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic_bench"
    print("logic: running the Icarus reset test", flush=True)
    text = run_bench("tb_reset", workdir)
    passed, failed = bench_result(text, "tb_reset")
    print(f"logic: tb_reset passed {passed} checks and failed {failed}", flush=True)
    print(f"reset_unknown_outputs = {unknown_outputs(text)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
