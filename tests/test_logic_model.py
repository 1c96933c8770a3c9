"""Logic model against the RTL, and its own rules"""

import shutil
import subprocess
from pathlib import Path

import pytest

from bluetank.logic_model import FULL_SCALE, UNIT, Logic, LoopFilter, saturated_step, window_length
from sampled_loop import SampledLoop

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
SIGNS = ROOT / "tests" / "cases" / "logic_signs.txt"
START = {"integer": 2, "fraction": 1000, "gear": 0, "windows": 5}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def rtl_trace(signs_file, trace_file, **plusargs):
    """Run the trace bench on a sign file and return (code, gear, lock, integrator) per cycle."""
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "trace_loop.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    benches = [str(ROOT / "tests" / "rtl" / name) for name in ("harness.sv", "trace_loop.sv")]
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "trace_loop", "-o", str(image),
                               *sources, *benches], capture_output=True, text=True, check=False)
    assert compiled.returncode == 0 and not compiled.stderr.strip(), compiled.stderr
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    ran = subprocess.run([tool("vvp"), "-n", str(image), f"+signs={signs_file}", f"+trace={trace_file}",
                          *arguments], capture_output=True, text=True, check=False)
    assert ran.returncode == 0 and "trace_loop: PASS" in ran.stdout, ran.stdout + ran.stderr
    return [tuple(int(field) for field in line.split()) for line in Path(trace_file).read_text().splitlines()]


def model_trace(signs, integer, fraction, gear, windows):
    logic = Logic(dwell=window_length(windows & 3), lock_window=window_length(windows >> 2 & 3))
    logic.start(integer * UNIT + fraction, gear)
    rows = []
    for sign in signs:
        logic.step(sign)
        rows.append((logic.code, logic.gear, int(logic.lock), logic.integrator))
    return rows


# Model against the RTL

def test_model_matches_rtl_over_recorded_signs():
    signs = [int(line) for line in SIGNS.read_text().split()]
    assert len(signs) == 10000
    print("running the RTL on 10000 recorded signs")
    rtl = rtl_trace(SIGNS, BUILD / "trace_recorded.txt", **START)
    model = model_trace(signs, **START)
    assert len(rtl) == len(model) == 10000
    mismatches = [n for n, (left, right) in enumerate(zip(rtl, model)) if left != right]
    print(f"{len(mismatches)} cycles differ")
    assert not mismatches, f"first difference at cycle {mismatches[0]}: rtl {rtl[mismatches[0]]}, model {model[mismatches[0]]}"

    # The record must reach every gear, the lock flag and both bank ends
    assert {row[1] for row in rtl} == {0, 1, 2, 3}
    assert any(row[2] for row in rtl)
    assert min(row[0] for row in rtl) == 0


def test_comparison_sees_a_changed_sign():
    signs = [int(line) for line in SIGNS.read_text().split()][:400]
    changed = list(signs)
    changed[150] ^= 1
    assert model_trace(signs, **START) != model_trace(changed, **START)


# Model rules

def test_saturated_step_stops_at_both_ends():
    assert saturated_step(100, 300, True) == 0
    assert saturated_step(300, 100, True) == 200
    assert saturated_step(FULL_SCALE - 10, 300, False) == FULL_SCALE
    assert saturated_step(1000, 300, False) == 1300


def test_tracking_decision_moves_by_two():
    loop = LoopFilter()
    loop.start(30 * UNIT + 1000, 3)
    loop.step(True)
    assert loop.integrator == 30 * UNIT + 998
    loop.step(False)
    assert loop.integrator == 30 * UNIT + 1000


def test_window_codes():
    assert [window_length(code) for code in range(4)] == [16, 32, 64, 64]
    with pytest.raises(ValueError):
        window_length(4)


def test_sampled_loop_slews_toward_the_reference():
    logic = Logic()
    logic.start(20 * UNIT, 1)
    loop = SampledLoop(logic, target=20.0, lead=50.0, jitter=0.0)
    loop.run(20)
    assert 0 < loop.lead < 50.0
