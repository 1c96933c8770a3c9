"""Loop measurements"""

import math

import numpy as np
import pytest

from bluetank.loop import LoopSetup, reference_source
from bluetank.loopmeasure import (agreement_pct, count_check, cycle_frequencies, flag_cycle, lock_index,
                                  lock_verdict, mean_power, phase_errors, phase_lock, settled_level, sign_check,
                                  step_pattern, step_response)

PERIOD = 8e-9


def edges(count, offset=0.0):
    return np.arange(count) * PERIOD + offset


def test_phase_error_sign_and_size():
    # Feedback 3 ps late must read +3 ps, and 3 ps early -3 ps
    late = phase_errors(edges(10), edges(10, 3e-12), PERIOD)
    early = phase_errors(edges(10), edges(10, -3e-12), PERIOD)
    assert np.allclose(late, 3e-12)
    assert np.allclose(early, -3e-12)


def test_phase_error_does_not_halve_or_double():
    errors = phase_errors(edges(5), edges(5, 10e-12), PERIOD)
    assert errors[2] == pytest.approx(10e-12, rel=1e-6)


def test_slipped_cycle_reads_as_missing():
    feedback = np.delete(edges(10, 1e-12), 4)
    errors = phase_errors(edges(10), feedback, PERIOD)
    assert math.isnan(errors[4])
    assert np.all(np.isfinite(np.delete(errors, 4)))


def test_doubled_edge_reads_as_missing():
    feedback = np.sort(np.append(edges(10, 1e-12), 3 * PERIOD + 2e-12))
    errors = phase_errors(edges(10), feedback, PERIOD)
    assert math.isnan(errors[3])


@pytest.mark.parametrize("bad", [[], [1e-9, np.nan], [2e-9, 1e-9]])
def test_garbled_edges_fail(bad):
    with pytest.raises(ValueError):
        phase_errors(bad if len(bad) else [], edges(3), PERIOD)


def test_lock_index_picks_first_edge_after_flag():
    assert lock_index(edges(10), 3.5 * PERIOD) == 4
    assert lock_index(edges(10), 3 * PERIOD) == 3
    assert lock_index(edges(10), 20 * PERIOD) is None
    assert lock_index(edges(10), None) is None


def test_mean_power_known_answer():
    time = np.linspace(0, 10e-9, 101)
    vdd_current = np.full_like(time, -10e-3)
    vcc_current = np.where(time < 5e-9, -2e-3, -6e-3)
    power = mean_power(time, [(vdd_current, 1.2), (vcc_current, 1.5)], 0, 10e-9)
    assert power == pytest.approx(12e-3 + 1.5 * 4e-3, rel=5e-3)


def test_mean_power_window_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        mean_power(time, [(np.zeros(11), 1.2)], 5e-9, 20e-9)
    with pytest.raises(ValueError):
        mean_power(time, [(np.zeros(10), 1.2)], 0, 10e-9)


def test_reference_jitter_is_seeded_and_sized():
    setup = LoopSetup(reference_jitter=0.45e-12, seed=3, stop=4000 * PERIOD)
    first = reference_source(setup, "1.2")
    assert first == reference_source(setup, "1.2")
    values = first.split("pwl(")[1].rstrip(")").split()
    times = np.array([float(value) for value in values[0::2]])
    rises = times[1::4]
    jitter = rises - (setup.reference_delay + np.arange(rises.size) * PERIOD)
    assert np.std(jitter) == pytest.approx(0.45e-12, rel=0.1)
    assert abs(np.mean(jitter)) < 0.05e-12


def test_reference_without_jitter_is_a_pulse():
    assert "pulse(" in reference_source(LoopSetup(), "1.2")


def settling_errors(start=50e-12, centre=-20e-12, settle=30, held=40, ripple=4e-12):
    ramp = np.linspace(start, centre, settle)
    tail = centre + ripple * np.sign(np.sin(np.arange(held) * np.pi / 3 + 0.5))
    return np.concatenate([ramp, tail])


def test_phase_lock_known_answer():
    result = phase_lock(settling_errors(), band=10e-12)
    assert result["held"] == 1
    assert result["start_error"] == pytest.approx(50e-12)
    assert result["mean_error"] == pytest.approx(-20e-12, abs=2e-12)
    assert 24 <= result["settled_cycle"] <= 30
    assert result["settled_cycles"] >= 40


def test_phase_lock_needs_held_cycles():
    assert phase_lock(settling_errors(held=20), band=10e-12, held_cycles=32)["held"] == 0


def test_phase_lock_needs_pull_in():
    # A start already inside the band shows nothing of the loop
    assert phase_lock(settling_errors(start=-18e-12), band=10e-12)["held"] == 0


def test_phase_lock_refuses_slip_and_wander():
    slipped = settling_errors()
    slipped[-5] = np.nan
    assert phase_lock(slipped, band=10e-12)["held"] == 0
    wandering = settling_errors()
    wandering[-20:] += np.linspace(0, 30e-12, 20)
    assert phase_lock(wandering, band=10e-12)["held"] == 0


def test_phase_lock_sign_of_mean():
    late = phase_lock(settling_errors(start=-50e-12, centre=20e-12), band=10e-12)
    early = phase_lock(settling_errors(start=50e-12, centre=-20e-12), band=10e-12)
    assert late["mean_error"] > 15e-12 and early["mean_error"] < -15e-12


@pytest.mark.parametrize("bad", [np.zeros(5), np.full(40, np.nan), np.zeros((40, 2))])
def test_phase_lock_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        phase_lock(bad)


def test_flag_cycle_from_the_last_rise_that_holds():
    reference = edges(20)
    print("flag rises at 3.5 periods and stays up")
    assert flag_cycle(reference, [3.5 * PERIOD], []) == 4
    assert flag_cycle(reference, [], []) is None
    assert flag_cycle(reference, [3.5 * PERIOD], [6.2 * PERIOD]) is None
    assert flag_cycle(reference, [3.5 * PERIOD, 9.1 * PERIOD], [6.2 * PERIOD]) == 10


def test_flag_cycle_garbled_fails():
    with pytest.raises(ValueError):
        flag_cycle(edges(20), [5 * PERIOD, 2 * PERIOD], [])
    with pytest.raises(ValueError):
        flag_cycle(edges(20), [np.nan], [])


def test_lock_verdict_needs_phase_and_flag():
    held = {"held": 1}
    assert lock_verdict(held, 60, 100) == {"locked": 1, "flag_cycle": 60, "flag_cycles": 40}
    assert lock_verdict(held, 80, 100)["locked"] == 0
    assert lock_verdict({"held": 0}, 10, 100)["locked"] == 0
    assert lock_verdict(held, None, 100) == {"locked": 0, "flag_cycle": -1, "flag_cycles": 0}
    with pytest.raises(ValueError):
        lock_verdict(held, 120, 100)


def tank(frequency, stop=100e-9, start=0.1e-9):
    return np.arange(start, stop, 1 / frequency)


def test_cycle_frequencies_known_answer():
    values = cycle_frequencies(tank(4.0e9), edges(10, 1e-9))
    assert np.allclose(values, 4.0e9, rtol=1e-9)
    halved = cycle_frequencies(tank(2.0e9), edges(10, 1e-9))
    assert np.allclose(halved, 2.0e9, rtol=1e-9)


def test_cycle_frequencies_sees_a_step_in_its_own_cycle():
    slow = np.arange(0.1e-9, 33e-9, 1 / 4.0e9)
    fast = np.arange(slow[-1], 100e-9, 1 / 4.002e9)[1:]
    values = cycle_frequencies(np.concatenate([slow, fast]), edges(10, 1e-9))
    assert values[0] == pytest.approx(4.0e9, rel=1e-9)
    assert values[-1] == pytest.approx(4.002e9, rel=1e-9)


def test_cycle_frequencies_refuses_uncovered_cycles():
    with pytest.raises(ValueError):
        cycle_frequencies(tank(4.0e9, stop=40e-9), edges(10, 1e-9))
    with pytest.raises(ValueError):
        cycle_frequencies(tank(4.0e9), [1e-9])


def locked_edges(ndiv, cycles=10, lag=3e-12, extra=None):
    """Tank edges at ndiv times 125 MHz and feedback edges on every ndiv-th tank edge."""
    period = PERIOD / ndiv
    tank_edges = 0.2e-9 + np.arange(ndiv * (cycles + 2)) * period
    feedback = tank_edges[::ndiv] + lag
    if extra is not None:
        tank_edges = np.sort(np.append(tank_edges, extra))
    reference = feedback[1:cycles + 1] - lag - 5e-12
    return reference, feedback, tank_edges


@pytest.mark.parametrize("ndiv", [32, 24])
def test_count_check_known_answer(ndiv):
    reference, feedback, tank_edges = locked_edges(ndiv)
    result = count_check(reference, feedback, tank_edges, ndiv)
    assert result["ok"] == 1
    assert set(result["tank_counts"]) == {ndiv}


def test_count_check_refuses_the_other_ratio_and_an_extra_cycle():
    reference, feedback, tank_edges = locked_edges(32)
    assert count_check(reference, feedback, tank_edges, 24)["ok"] == 0
    reference, feedback, tank_edges = locked_edges(32, extra=[3 * PERIOD + 1e-9])
    assert count_check(reference, feedback, tank_edges, 32)["ok"] == 0


def test_count_check_refuses_a_missing_feedback_edge():
    reference, feedback, tank_edges = locked_edges(32)
    assert count_check(reference, np.delete(feedback, 5), tank_edges, 32)["ok"] == 0


def test_count_check_garbled_fails():
    reference, feedback, tank_edges = locked_edges(32)
    with pytest.raises(ValueError):
        count_check(reference, feedback, tank_edges, 16)
    with pytest.raises(ValueError):
        count_check(reference, feedback[::-1], tank_edges, 32)


def test_sign_check_known_answers():
    falling = np.array([20, 18, 16, 14, 12]) * 1e-12
    print("late start, code rising with a positive gain")
    assert sign_check(falling, [30, 32, 34, 35, 36], 5e5)["ok"] == 1
    assert sign_check(falling, [30, 28, 26, 25, 24], 5e5)["ok"] == 0
    assert sign_check(falling, [30, 28, 26, 25, 24], -5e5)["ok"] == 1
    assert sign_check(-falling, [30, 28, 26, 25, 24], 5e5)["ok"] == 1
    assert sign_check(-falling, [30, 32, 34, 35, 36], 5e5)["ok"] == 0


def test_sign_check_needs_more_than_the_modulator_dither():
    falling = np.array([20, 18, 16, 14, 12]) * 1e-12
    assert sign_check(falling, [30, 30, 30, 30, 30], 5e5)["ok"] == 0
    assert sign_check(falling, [30, 31, 30, 31, 30], 5e5)["ok"] == 0
    assert sign_check(falling, [30, 31, 30, 31, 31], 5e5)["ok"] == 1
    assert sign_check(falling, [30, 31, 30, 31, 31], 5e5, least_motion=2)["ok"] == 0


def test_sign_check_garbled_fails():
    with pytest.raises(ValueError):
        sign_check([20e-12, np.nan, 10e-12], [30, 31, 32], 5e5)
    with pytest.raises(ValueError):
        sign_check([20e-12, 18e-12], [30, 31], 5e5)
    with pytest.raises(ValueError):
        sign_check([1e-12, 0.5e-12, 0.2e-12], [30, 31, 32], 5e5)
    with pytest.raises(ValueError):
        sign_check([20e-12, 18e-12, 16e-12], [30, 31, 32], 0.0)


def test_step_response_known_answer():
    ramp = 50e-12 - 2e-12 * np.arange(40)
    result = step_response(ramp)
    assert result["crossing_cycles"] == pytest.approx(25.0)
    assert result["slew"] == pytest.approx(-2e-12)
    fast = step_response(50e-12 - 4e-12 * np.arange(40))
    assert fast["crossing_cycles"] == pytest.approx(12.5)
    assert fast["slew"] == pytest.approx(-4e-12)


def test_step_response_from_below():
    result = step_response(-30e-12 + 3e-12 * np.arange(20))
    assert result["crossing_cycles"] == pytest.approx(10.0)
    assert result["slew"] == pytest.approx(3e-12)


@pytest.mark.parametrize("bad", [np.full(20, 10e-12), np.array([5e-12, np.nan, -5e-12]), np.zeros(20), [1e-12]])
def test_step_response_garbled_fails(bad):
    with pytest.raises(ValueError):
        step_response(bad)


def test_agreement_takes_the_larger_error_in_both_orders():
    measured = {"crossing_cycles": 20.0, "slew": -2e-12}
    assert agreement_pct(measured, {"crossing_cycles": 22.0, "slew": -2.1e-12}) == pytest.approx(10.0)
    assert agreement_pct(measured, {"crossing_cycles": 21.0, "slew": -2.5e-12}) == pytest.approx(25.0)
    assert agreement_pct(measured, {"crossing_cycles": 10.0, "slew": -2e-12}) == pytest.approx(50.0)


def test_agreement_garbled_fails():
    with pytest.raises(ValueError):
        agreement_pct({"crossing_cycles": 0.0, "slew": -2e-12}, {"crossing_cycles": 1.0, "slew": -2e-12})
    with pytest.raises(ValueError):
        agreement_pct({"crossing_cycles": 20.0, "slew": -2e-12}, {"crossing_cycles": np.nan, "slew": -2e-12})


def test_step_pattern_known_answer():
    uniform = np.arange(0, 1e-9, 5e-12)
    assert step_pattern(uniform, 5e-12)["full_share"] == pytest.approx(1.0)
    assert step_pattern(uniform, 5e-12)["mean_step"] == pytest.approx(5e-12)
    cut = np.concatenate([np.arange(0, 0.5e-9, 5e-12), 0.5e-9 + np.arange(1, 101) * 2.5e-12])
    result = step_pattern(cut, 5e-12)
    assert result["full_share"] == pytest.approx(100 / 200, abs=0.01)


def test_step_pattern_refuses_a_step_over_the_limit():
    with pytest.raises(ValueError):
        step_pattern(np.arange(0, 1e-9, 10e-12), 5e-12)
    with pytest.raises(ValueError):
        step_pattern([0.0], 5e-12)


def test_reference_offsets_follow_the_edges_that_reach_the_detector():
    # The driver's three inverters turn the source's falling edges into the detector's rising edges
    from bluetank.loop import reference_offsets
    setup = LoopSetup(reference_jitter=0.45e-12, seed=3, stop=100 * PERIOD,
                      reference_steps=((40, 20e-12), (70, -50e-12)))
    values = reference_source(setup, "1.2").split("pwl(")[1].rstrip(")").split()
    falls = np.array([float(value) for value in values[0::2]])[3::4]
    ideal = setup.reference_delay + PERIOD / 2 + np.arange(falls.size) * PERIOD
    offsets = reference_offsets(setup)[:falls.size]
    assert np.allclose(falls - ideal, offsets, rtol=0, atol=2e-16)
    assert np.mean(offsets[40:70]) - np.mean(offsets[:40]) == pytest.approx(20e-12, abs=0.5e-12)
    assert np.mean(offsets[70:]) - np.mean(offsets[:40]) == pytest.approx(-30e-12, abs=0.5e-12)


def settling_node(level=0.63136, step=-4.17e-3, tau=26e-9, stop=48e-9, ripple=20e-3):
    # A node with the tail's ripple at twice 4 GHz on top of its settling
    time = np.arange(0, stop, 5e-12)
    return time, level + step * (1 - np.exp(-time / tau)) + ripple * np.sin(2 * np.pi * 8e9 * time)


def test_settled_level_known_answer():
    time, values = settling_node()
    result = settled_level(time, values, 8e-9)
    assert result["level"] == pytest.approx(0.63136 - 4.17e-3, abs=20e-6)
    assert result["tau"] == pytest.approx(26e-9, rel=0.05)
    print("half the time constant, and a rise in place of a fall")
    time, values = settling_node(tau=13e-9, step=2e-3)
    result = settled_level(time, values, 8e-9)
    assert result["level"] == pytest.approx(0.63136 + 2e-3, abs=20e-6)
    assert result["tau"] == pytest.approx(13e-9, rel=0.05)
    assert result["step"] > 0


def test_settled_level_refuses_a_node_that_has_not_settled():
    time, values = settling_node(tau=400e-9)
    with pytest.raises(ValueError, match="too slowly"):
        settled_level(time, values, 8e-9)


@pytest.mark.parametrize("stop", [20e-9, 30e-9])
def test_settled_level_refuses_a_short_run(stop):
    time, values = settling_node(stop=stop)
    with pytest.raises(ValueError, match="fewer than 6"):
        settled_level(time, values, 8e-9)


def test_settled_level_garbled_input_fails():
    time, values = settling_node()
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        settled_level(time, broken, 8e-9)
    with pytest.raises(ValueError):
        settled_level(time, values[:-1], 8e-9)
    with pytest.raises(ValueError):
        settled_level(time[::-1], values, 8e-9)
