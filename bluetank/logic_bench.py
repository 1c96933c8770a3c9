"""Logic bench: cocotb cases around the plant and the Icarus reset test"""

import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH_FOLDER = ROOT / "tests" / "rtl"
COCOTB_FOLDER = ROOT / "tests" / "cocotb"
COCOTB_MODULE = "test_pll_ctrl"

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


def case_results(text):
    """(name, passed) for every test case of a cocotb results file, in its order."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"results file is not XML: {error}") from None
    cases = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError("a test case has no name")
        failed = case.find("failure") is not None or case.find("error") is not None
        if case.find("skipped") is not None:
            raise ValueError(f"case {name} was skipped")
        cases.append((name, not failed))
    if not cases:
        raise ValueError("the results file holds no test case")
    return cases


def run_bench(bench, workdir):
    """Compile one Icarus bench with the RTL and run it; return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise BenchError("no RTL sources")
    workdir = Path(workdir).resolve()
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


def run_cocotb(workdir, cases=None):
    """Build pll_ctrl for cocotb on Icarus and run its cases; return (name, passed) for each."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed") from None
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on the PATH")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError("no RTL sources")
    workdir = Path(workdir).resolve() / "cocotb"
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / "results.xml"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=workdir, always=True,
                 timescale=("1ps", "1ps"), log_file=workdir / "build.log")
    # The runner passes its own sys.path to the simulator as PYTHONPATH
    for folder in (str(ROOT), str(COCOTB_FOLDER)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(hdl_toplevel="pll_ctrl", test_module=COCOTB_MODULE, build_dir=workdir, test_dir=workdir,
                    results_xml=str(results), testcase=cases, log_file=workdir / "test.log")
    except SystemExit as error:
        raise BenchError(f"cocotb stopped: {error}") from None
    except RuntimeError as error:
        if not results.exists():
            raise BenchError(f"cocotb did not run: {error}") from None
    if not results.exists():
        raise BenchError("cocotb wrote no results file")
    return case_results(results.read_text())


def case_notes(workdir):
    """The lines that the cases logged about themselves."""
    log = Path(workdir) / "cocotb" / "test.log"
    if not log.exists():
        return []
    return [line.split("cocotb.pll_ctrl", 1)[1].strip() for line in log.read_text().splitlines()
            if "cocotb.pll_ctrl" in line]


def main():
    workdir = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic_bench"
    print("logic: running the Icarus reset test", flush=True)
    text = run_bench("tb_reset", workdir)
    passed, failed = bench_result(text, "tb_reset")
    print(f"logic: tb_reset passed {passed} checks and failed {failed}", flush=True)
    unknown = unknown_outputs(text)

    print("logic: running the cocotb cases around the plant, about four CPU minutes", flush=True)
    cases = run_cocotb(workdir)
    for note in case_notes(workdir):
        print(f"logic:   {note}")
    misses = [name for name, good in cases if not good]
    for name, good in cases:
        print(f"logic: case {name} {'passed' if good else 'FAILED'}", flush=True)
    print(f"reset_unknown_outputs = {unknown}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
