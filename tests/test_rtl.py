"""Icarus benches and Yosys synthesis of pll_ctrl"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bluetank.logic_bench import bench_result, case_results, run_cocotb, unknown_outputs

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH_FOLDER = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "logic"

BENCHES = ["tb_hand_on", "tb_tracking_step", "tb_saturation", "tb_reset",
           "tb_modulator", "tb_lock", "tb_sequencer", "tb_gain_write"]

CELLS = re.compile(r"^\s*(\d+)\s+cells\s*$", re.MULTILINE)
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def cell_count(statistics, module="pll_ctrl"):
    """Return the cell count of one module from the text of Yosys stat."""
    heading = f"=== {module} ==="
    if heading not in statistics:
        raise ValueError(f"no statistics for {module}")
    section = statistics.split(heading, 1)[1].split("===", 1)[0]
    match = CELLS.search(section)
    if match is None:
        raise ValueError(f"no cell count for {module}")
    return int(match.group(1))


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        pytest.fail("no RTL sources")
    return [str(path) for path in files]


# Benches

def test_bench_list_is_complete():
    on_disk = sorted(path.stem for path in BENCH_FOLDER.glob("tb_*.sv"))
    assert on_disk == sorted(BENCHES)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{bench}.vvp"

    print(f"compiling {bench}")
    compiled = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", bench, "-o", str(image), *sources(),
         str(BENCH_FOLDER / "harness.sv"), str(BENCH_FOLDER / f"{bench}.sv")],
        capture_output=True, text=True, check=False)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr.strip() == "", compiled.stderr

    print(f"running {bench}")
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, check=False)
    print(ran.stdout)
    assert ran.returncode == 0, ran.stderr
    passed, failed = bench_result(ran.stdout, bench)
    assert failed == 0, f"{bench}: {failed} failed checks"


# Synthesis

def test_synthesis_has_no_latch():
    yosys = tool("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    statistics = BUILD / "synth_stat.txt"
    statistics.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(sources())} --top pll_ctrl; synth -top pll_ctrl; "
              f"select -assert-none {LATCHES}; tee -o {statistics} stat")

    print("synthesising pll_ctrl")
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                            check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = cell_count(statistics.read_text())
    print(f"pll_ctrl cells = {cells}")
    assert cells > 0


# Parsers

def test_bench_result_reads_its_own_line():
    text = "tb_lock: PASS 3 FAIL 0\ntb_reset: PASS 7 FAIL 2\n"
    assert bench_result(text, "tb_reset") == (7, 2)
    assert bench_result(text, "tb_lock") == (3, 0)


@pytest.mark.parametrize("text", ["", "tb_lock: PASS 3\n", "tb_lock: PASS 0 FAIL 0\n",
                                  "tb_lock: PASS 3 FAIL 0\ntb_lock: PASS 3 FAIL 0\n",
                                  "tb_reset: PASS 3 FAIL 0\n"])
def test_bench_result_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        bench_result(text, "tb_lock")


def test_cell_count_reads_the_module():
    text = ("=== helper ===\n        12 cells\n"
            "=== pll_ctrl ===\n      1788 wires\n      1911 cells\n       123   $_ANDNOT_\n")
    assert cell_count(text) == 1911
    assert cell_count(text, "helper") == 12


@pytest.mark.parametrize("text", ["", "=== pll_ctrl ===\n  1788 wires\n", "=== other ===\n 5 cells\n"])
def test_cell_count_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        cell_count(text)


def test_unknown_outputs_reads_one_line():
    assert unknown_outputs("tb_reset: PASS 3 FAIL 0\nreset_unknown_outputs = 4\n") == 4
    assert unknown_outputs("reset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = x\n",
                                  "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"])
def test_unknown_outputs_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        unknown_outputs(text)


# cocotb bench

RESULTS = """<testsuites><testsuite name="all">
<testcase name="register_access" classname="test_pll_ctrl"/>
<testcase name="search_fails_outside_bank" classname="test_pll_ctrl"><failure message="x"/></testcase>
</testsuite></testsuites>"""


def test_case_results_reads_passes_and_failures():
    assert case_results(RESULTS) == [("register_access", True), ("search_fails_outside_bank", False)]


@pytest.mark.parametrize("text", ["", "<testsuites></testsuites>", "<testsuites><testcase/></testsuites>",
                                  "<testsuites><testcase name='a'><skipped/></testcase></testsuites>",
                                  "not xml"])
def test_case_results_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        case_results(text)


def test_cocotb_bench_runs_two_cases():
    tool("iverilog")
    print("running two cocotb cases")
    cases = run_cocotb(BUILD / "cocotb_short", cases=["register_access", "gear_shift_patterns"])
    print(cases)
    assert cases == [("register_access", True), ("gear_shift_patterns", True)] or \
        sorted(cases) == [("gear_shift_patterns", True), ("register_access", True)]
