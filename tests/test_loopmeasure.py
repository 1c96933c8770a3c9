"""Loop measurements"""

import math

import numpy as np
import pytest

from bluetank.loop import LoopSetup, reference_source
from bluetank.loopmeasure import lock_index, mean_power, phase_errors, phase_lock, summary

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


def test_summary_held_and_mean():
    errors = np.concatenate([np.linspace(50e-12, 0, 20), np.full(40, 2e-12)])
    result = summary(errors, 20, False)
    assert result["held"] == 1
    assert result["held_cycles"] == 40
    assert result["mean_error"] == pytest.approx(2e-12)


def test_summary_not_held_when_short_fallen_or_slipped():
    errors = np.full(50, 1e-12)
    assert summary(errors, 30, False)["held"] == 0
    assert summary(errors, 10, True)["held"] == 0
    slipped = errors.copy()
    slipped[40] = np.nan
    assert summary(slipped, 10, False)["held"] == 0
    wide = errors.copy()
    wide[45] = 40e-12
    assert summary(wide, 10, False)["held"] == 0


def test_summary_without_lock():
    result = summary(np.zeros(10), None, False)
    assert result["held"] == 0 and result["lock_cycle"] == -1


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
