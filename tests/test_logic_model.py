"""Logic model against the RTL, and its own rules"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bluetank.logic_model import (FINISHED, FULL_SCALE, LOOP, STEP_LIMIT, UNIT, CarrySteps, Controller, JohnsonPhase, Logic,
                                  LoopFilter, fine_step, johnson_position, johnson_state, saturated_step,
                                  trailing_ones, window_length)
from logic_sweeps import ALIGN, FAILED, ClosedLoop, search
from plant import TT_4G_WEIGHTS_MHZ, Plant, PlantError, carries, weights_ps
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


@pytest.mark.parametrize("windows", [0b0001, 0b0000, 0b1010])
def test_model_matches_rtl_over_runs_of_every_length(windows):
    # Runs of 1 to 14 equal signs from a settling start restart, hold and hand on in every gear
    generator = np.random.default_rng(11)
    signs, sign = [], 1
    while len(signs) < 3000:
        signs += [sign] * int(generator.integers(1, 15 if len(signs) < 1500 else 4))
        sign ^= 1
    signs = signs[:3000]
    path = BUILD / f"runs_{windows}.txt"
    BUILD.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(str(value) for value in signs) + "\n")
    start = {"integer": 40, "fraction": 123, "gear": 1, "windows": windows}
    print(f"running the RTL on 3000 signs with windows code {windows:04b}")
    rtl = rtl_trace(path, BUILD / f"trace_runs_{windows}.txt", **start)
    model = model_trace(signs, **start)
    assert len(rtl) == len(model) == 3000
    mismatches = [n for n, (left, right) in enumerate(zip(rtl, model)) if left != right]
    assert not mismatches, f"first difference at cycle {mismatches[0]}: rtl {rtl[mismatches[0]]}, model {model[mismatches[0]]}"
    assert {row[1] for row in rtl} >= {1, 2, 3}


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


def test_acquisition_integrator_holds_through_a_long_run():
    loop = LoopFilter()
    loop.start(32 * UNIT, 0)
    for _ in range(20):
        loop.step(True)
    assert loop.integrator == 32 * UNIT - 12 * (UNIT // 2)
    loop.step(False)
    assert loop.integrator == 32 * UNIT - 11 * (UNIT // 2)

    # Check that settling keeps integrating
    loop.start(32 * UNIT, 1)
    for _ in range(20):
        loop.step(True)
    assert loop.integrator == 32 * UNIT - 20 * (UNIT // 16)


@pytest.mark.parametrize("dwell", [16, 32])
def test_hand_on_loads_the_window_mean(dwell):
    # Alternate signs around 32.0 in acquisition: the proportional path reads 32 - 0.5 - 16 and
    # 32 + 16 in turn, so the window's mean is 32 less a quarter of an LSB
    loop = LoopFilter(dwell=dwell)
    loop.start(32 * UNIT, 0)
    for cycle in range(dwell - 1):
        loop.step(cycle % 2 == 0)
    assert loop.gear == 0 and loop.integrator == 32 * UNIT - UNIT // 2
    loop.step(False)
    assert loop.gear == 1
    assert loop.integrator == 32 * UNIT - UNIT // 4


@pytest.mark.parametrize("gear, run", [(0, 8), (1, 5), (2, 8)])
def test_a_long_run_restarts_the_window(gear, run):
    loop = LoopFilter(dwell=32)
    window = loop.window(gear)
    signs = "+-" * 2 + "+" * run + "-+" * (window // 2 - 2) + "-"
    loop.start(32 * UNIT, gear)
    for sign in signs:
        loop.step(sign == "+")
    assert loop.gear == gear + 1, f"a run of {run} in a {window}-cycle window hands on"

    longer = "+-" * 2 + "+" * (run + 1) + "-+" * (window // 2)
    loop.start(32 * UNIT, gear)
    for sign in longer[:-1]:
        loop.step(sign == "+")
    assert loop.gear == gear, f"the window restarted on sign {run + 1} of the run"
    loop.step(longer[-1] == "+")
    assert loop.gear == gear + 1, f"the {window} cycles after the run hand on"


def test_tracking_kp_halves_in_3g():
    assert LoopFilter(kp_shift=5).gains(3)[0] == UNIT >> 5
    assert LoopFilter(kp_shift=5, sel16=False).gains(3)[0] == UNIT >> 6
    assert LoopFilter(kp_shift=5, sel16=False).gains(2)[0] == UNIT // 4


def test_tracking_ki_doubles_in_3g():
    assert LoopFilter(ki_shift=11).gains(3)[1] == UNIT >> 11
    assert LoopFilter(ki_shift=11, sel16=False).gains(3)[1] == UNIT >> 10
    assert LoopFilter(ki_shift=0, sel16=False).gains(3)[1] == 2 * UNIT


def test_narrowing_window_is_half_the_dwell_and_never_under_16():
    for dwell, narrowing in ((16, 16), (32, 16), (64, 32)):
        loop = LoopFilter(dwell=dwell)
        assert loop.window(0) == loop.window(1) == dwell
        assert loop.window(2) == narrowing


def test_tracking_starts_with_four_times_its_gains_for_64_cycles():
    loop = LoopFilter(kp_shift=5, ki_shift=11)
    loop.start(32 * UNIT, 2)
    for cycle in range(16):
        loop.step(cycle % 2 == 0)
    assert loop.gear == 3 and loop.integrator == 32 * UNIT
    assert loop.gains() == (4 * (UNIT >> 5), 4 * (UNIT >> 11))
    for cycle in range(63):
        loop.step(cycle % 2 == 0)
    assert loop.gains() == (4 * (UNIT >> 5), 4 * (UNIT >> 11))
    loop.step(False)
    assert loop.gains() == (UNIT >> 5, UNIT >> 11)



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


# Hand-on and lock rules with detector hysteresis

def lock_cycle(hysteresis, seed, lead, dwell, limit=400):
    """Cycles from a settling-gear start to the lock flag in the sampled loop, or None."""
    logic = Logic(dwell=dwell, lock_window=dwell)
    target = 27.3 + 0.1 * seed
    logic.start(27 * UNIT, 1)
    loop = SampledLoop(logic, target=target, lead=lead, jitter=0.45, hysteresis=hysteresis, seed=seed)
    for cycle in range(limit):
        loop.step()
        if logic.lock:
            return cycle
    return None


@pytest.mark.parametrize("dwell", [16, 32])
@pytest.mark.parametrize("hysteresis", [0.0, 0.5, 1.0])
def test_lock_within_3us_with_hysteresis(hysteresis, dwell):
    cycles = [lock_cycle(hysteresis, seed, lead, dwell) for seed in range(12) for lead in (50.0, -50.0)]
    locked = [cycle for cycle in cycles if cycle is not None]
    print(f"hysteresis {hysteresis} ps, {dwell}-cycle windows: {len(locked)} of {len(cycles)} locked, "
          f"latest at cycle {max(locked) if locked else None}")
    assert len(locked) == len(cycles), "a start did not lock within 400 cycles (3.2 us)"


def test_equal_signs_never_drop_lock():
    logic = Controller()
    for address, value in ((1, 3), (0, 0b11101)):
        logic.step(write=(address, value))
    for cycle in range(40):
        logic.step(cycle % 2, johnson_state(0, True))
    assert logic.lock
    for _ in range(2000):
        logic.step(True, johnson_state(0, True))
    assert logic.lock and logic.sequence_state == LOOP


@pytest.mark.parametrize("direction, expected", [(1, 34), (-1, -19)])
def test_lock_drops_on_two_feedback_edges(direction, expected):
    # Locked with the state at position 0, two more feedback edges take 32 states and one fewer
    # takes 17, and the synchroniser adds two cycles
    logic = Controller()
    for address, value in ((1, 3), (0, 0b11101)):
        logic.step(write=(address, value))
    for cycle in range(40):
        logic.step(cycle % 2, johnson_state(0, True))
    assert logic.lock
    position, dropped = 0, None
    for cycle in range(60):
        position += direction
        logic.step(cycle % 2, johnson_state(position, True))
        if not logic.lock:
            dropped = position
            break
    print(f"lock dropped after the divider ran {dropped} states off")
    assert dropped == expected


# Divider state

@pytest.mark.parametrize("sel16", [True, False])
def test_johnson_positions_round_trip(sel16):
    period = 16 if sel16 else 12
    states = [johnson_state(position, sel16) for position in range(period)]
    assert len(set(states)) == period
    assert [johnson_position(state, sel16) for state in states] == list(range(period))
    for left, right in zip(states, states[1:] + states[:1]):
        assert sum(a != b for a, b in zip(left, right)) == 1


def test_johnson_states_match_the_counter():
    from bluetank.tspc import legal_states
    for sel16 in (True, False):
        assert [johnson_state(k, sel16) for k in range(16 if sel16 else 12)] == legal_states(sel16)


def test_phase_change_and_slip():
    phase = JohnsonPhase()
    position, changes, slips = 0, [], []
    for _ in range(40):
        change, slip, _ = phase.outputs(True)
        changes.append(change)
        slips.append(slip)
        position += 17
        phase.clock(johnson_state(position, True), True)
    assert changes[3:] == [1] * 37
    assert sum(slips[3:]) in (2, 3)


def test_register_address_out_of_range():
    with pytest.raises(ValueError):
        Controller().read(8)


# Band search on the model

@pytest.mark.parametrize("mode", [0, 1])
def test_band_search_keeps_the_nearest_code(mode):
    misses = []
    for number, (centre, offset, phase) in enumerate(
            (centre, offset, phase) for centre in (8, 16, 32, 64, 96) for offset in (-4.0, -0.45, 0.3, 3.6)
            for phase in (0.0, 4000.0)):
        logic = search(centre + offset, mode, phase, seed=number)
        if logic.search_fail or abs(logic.coarse - (centre + offset)) > 0.65:
            misses.append((centre + offset, phase, logic.coarse, logic.search_fail))
    print(f"mode {mode}: {len(misses)} searches off the nearest code: {misses}")
    assert not misses


@pytest.mark.parametrize("target, expected_fail", [(-3.0, True), (130.5, True), (0.4, False), (127.3, False)])
def test_band_search_fails_only_outside_the_bank(target, expected_fail):
    logic = search(target, 0, 0.0, seed=3)
    step, gain = logic.read(7) & 0xFF, logic.read(7) >> 8
    print(f"target {target}: code {logic.coarse}, search_fail {logic.search_fail}, step {step}, gain {gain}")
    assert logic.search_fail == expected_fail
    assert step in (25, 26, 27)
    assert abs(gain - 65.5) <= 3


# Carry steps and the fine gain

def test_trailing_ones_names_the_carry():
    assert [trailing_ones(code) for code in (0, 1, 2, 3, 59, 60, 61, 63, 64, 126, 127)] == \
        [0, 1, 0, 2, 2, 0, 1, 6, 0, 0, 7]
    assert trailing_ones(-1) == 7


def test_fine_step_divides_by_the_gain():
    # 26 counts a step over 66 counts for 32 units is 12.606 units
    assert fine_step(26, 66) == 26 * (1 << 17) // 66
    assert abs(fine_step(26, 66) / UNIT - 12.606) < 0.001
    assert fine_step(26, 132) == fine_step(26, 66) // 2
    assert fine_step(52, 66) in (2 * fine_step(26, 66), 2 * fine_step(26, 66) + 1)
    assert fine_step(300, 66) == fine_step(255, 66)
    assert fine_step(26, 0) == STEP_LIMIT and fine_step(26, -5) == STEP_LIMIT


@pytest.mark.parametrize("best, up_carry, down_carry, second_carry", [(60, 0, 2, 1), (61, 1, 0, 2)])
@pytest.mark.parametrize("up_fine, down_fine", [(11 * UNIT, 16 * UNIT), (16 * UNIT, 11 * UNIT)])
def test_carry_steps_load_from_the_search(best, up_carry, down_carry, second_carry, up_fine, down_fine):
    carries_now = CarrySteps()
    second_fine = 8 * UNIT + 5
    carries_now.clock(True, best, (up_fine, down_fine, second_fine), False, False, False, False, False, best, 0)
    lowest = up_fine if up_carry == 0 else down_fine
    expected = [lowest] * 7
    expected[up_carry], expected[down_carry], expected[second_carry] = up_fine, down_fine, second_fine
    assert CarrySteps.second_carry(best) == second_carry
    assert carries_now.steps == expected
    assert carries_now.step(best, True) == up_fine
    assert carries_now.step(best, False) == down_fine


def test_carry_steps_at_the_bank_ends():
    carries_now = CarrySteps()
    carries_now.clock(True, 127, (0, 13 * UNIT, 13 * UNIT), False, False, False, False, False, 127, 0)
    assert carries_now.steps == [13 * UNIT] * 7 and carries_now.step(127, True) == 0
    carries_now.clock(True, 0, (12 * UNIT, 0, 12 * UNIT), False, False, False, False, False, 0, 0)
    assert carries_now.steps == [12 * UNIT] * 7 and carries_now.step(0, False) == 0
    # next to the ends the second count has no carry of its own
    assert CarrySteps.second_carry(1) == 7 and CarrySteps.second_carry(126) == 7


@pytest.mark.parametrize("up", [True, False])
def test_carry_steps_learn_the_move_of_a_recentre(up):
    carries_now = CarrySteps()
    carries_now.clock(True, 60, (11 * UNIT, 16 * UNIT, 10 * UNIT), False, False, False, False, False, 60, 0)
    start, end = (56 * UNIT + 5, 45 * UNIT) if up else (8 * UNIT - 7, 19 * UNIT)
    coarse = 61 if up else 62
    carries_now.clock(False, 0, (0, 0, 0), True, False, up, not up, True, coarse, start)
    carry = 1
    carries_now.clock(False, 0, (0, 0, 0), True, False, False, False, False, coarse + (1 if up else -1), 30 * UNIT)
    assert carries_now.steps[carry] == 10 * UNIT
    carries_now.clock(False, 0, (0, 0, 0), True, False, False, False, True, coarse + (1 if up else -1), end)
    assert carries_now.steps[carry] == abs(start - end)
    assert carries_now.steps[0] == 11 * UNIT and carries_now.steps[2] == 16 * UNIT


def test_carry_steps_keep_a_move_of_the_wrong_sign_or_a_stall():
    carries_now = CarrySteps()
    carries_now.clock(True, 60, (11 * UNIT, 16 * UNIT, 10 * UNIT), False, False, False, False, False, 60, 0)
    carries_now.clock(False, 0, (0, 0, 0), True, False, True, False, True, 60, 56 * UNIT)
    carries_now.clock(False, 0, (0, 0, 0), True, False, False, False, True, 61, 57 * UNIT)
    assert carries_now.steps[0] == 11 * UNIT and not carries_now.pending
    carries_now.clock(False, 0, (0, 0, 0), True, False, True, False, True, 60, 56 * UNIT)
    carries_now.clock(False, 0, (0, 0, 0), True, True, False, False, False, 61, 40 * UNIT)
    carries_now.clock(False, 0, (0, 0, 0), True, False, False, False, True, 61, 40 * UNIT)
    assert carries_now.steps[0] == 11 * UNIT


def searched(target, fine_ps, seed=5):
    loop = ClosedLoop(Plant(target_coarse=target, seed=seed, fine_ps=fine_ps, weights=weights_ps(TT_4G_WEIGHTS_MHZ)))
    loop.step((0, 1))
    loop.run(8000, lambda logic: logic.sequence_state in (ALIGN, FAILED))
    # The three divisions take 75 edges from the end of the search, the first of which enters ALIGN,
    # and the carry steps load on the edge after the last
    assert loop.run(100, lambda logic: logic.search.phase == FINISHED) == 74
    loop.step()
    return loop.logic


@pytest.mark.parametrize("fine_ps", [0.88, 1.17])
@pytest.mark.parametrize("target, up_mhz, down_mhz", [(60.2, 6.6, 9.6), (61.2, 6.4, 6.6), (62.7, 4.7, 6.6)])
def test_search_measures_both_carries_with_the_fitted_gain(fine_ps, target, up_mhz, down_mhz):
    steps = carries(TT_4G_WEIGHTS_MHZ)
    code = round(target)
    assert abs(steps[code] - up_mhz) < 0.05 and abs(steps[code - 1] - down_mhz) < 0.05
    logic = searched(target, fine_ps)
    unit_mhz = fine_ps / 2.0
    up, down = logic.recentre_step(True) / UNIT, logic.recentre_step(False) / UNIT
    gain = logic.read(7) >> 8
    print(f"{fine_ps} ps a unit, target {target}: code {logic.coarse}, up {up:.2f} units against "
          f"{up_mhz / unit_mhz:.2f}, down {down:.2f} against {down_mhz / unit_mhz:.2f}, gain count {gain}")
    assert logic.coarse == code and not logic.search_fail
    assert abs(gain - 32 * fine_ps * 16384 / 8000) <= 3
    assert abs(up - up_mhz / unit_mhz) < 1.2
    assert abs(down - down_mhz / unit_mhz) < 1.2


def test_plant_refuses_garbled_weights():
    with pytest.raises(PlantError):
        Plant(weights=(1.0, 2.0, 4.0))
    with pytest.raises(PlantError):
        Plant(settle_ps=-1.0)
    with pytest.raises(PlantError):
        Plant(target_coarse=127.5, weights=weights_ps(TT_4G_WEIGHTS_MHZ))


def test_plant_carries_and_transient():
    steps = carries(TT_4G_WEIGHTS_MHZ)
    assert abs(min(steps) - 4.7) < 0.05 and steps.index(min(steps)) == 63
    assert abs(max(steps) - 9.6) < 0.05 and steps.index(max(steps)) % 8 == 3
    assert abs(sum(steps) / len(steps) - 6.84) < 0.01
    plant = Plant(target_coarse=60.0, weights=weights_ps(TT_4G_WEIGHTS_MHZ), fine_ps=1.17, settle_ps=3000.0)
    assert plant.coarse_transient(60) == 0.0
    share, remaining = plant.settled_part()
    first = plant.coarse_transient(61)
    # code 61 adds bit 0, 13.2 ps a cycle, and the cycle sees 3/8 (1 - e^-8/3) of it still missing
    assert abs(first + 13.2 * 3 / 8 * (1 - np.exp(-8 / 3))) < 1e-9
    assert abs(plant.coarse_transient(61) - first * remaining) < 1e-9
    assert Plant(settle_ps=0.0).settled_part() == (0.0, 0.0)
