"""Start-phase calibration of the whole-loop run"""

import numpy as np
import pytest

from bluetank.loop_tt import reference_shift

PERIOD = 8e-9
CLOCK = 0.5e-9


def square(time, edges, width):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = 1.2
    return value


def waves(release=58.04e-9, clock_phase=0.21e-9, delay=7.7e-9, reference_phase=2.0e-9, setup=0.0):
    """A calibration run: the divider counts the first clock edge at least setup after its release."""
    time = np.arange(0, 80e-9, 2e-12)
    clock_edges = np.arange(clock_phase, 80e-9, CLOCK)
    first = clock_edges[clock_edges > release + setup][0]
    reference_edges = np.arange(reference_phase, 80e-9, PERIOD)
    return {
        "time": time,
        "v(div_rst_n)": np.where(time >= release, 1.2, 0.0),
        "v(div2)": square(time, clock_edges, CLOCK / 2),
        "v(ref)": square(time, reference_edges, PERIOD / 2),
        "v(fb)": square(time, [first + delay], PERIOD / 2),
    }, first, reference_edges


def predicted_error(shift, release, clock_phase, delay, reference_phase):
    clock_edges = np.arange(clock_phase, 200e-9, CLOCK)
    first = clock_edges[clock_edges > release + shift][0]
    feedback = first + delay
    references = np.arange(reference_phase, 200e-9, PERIOD) + shift
    return feedback - references[np.argmin(np.abs(references - feedback))]


@pytest.mark.parametrize("clock_phase", [0.05e-9, 0.21e-9, 0.30e-9, 0.44e-9])
def test_shift_lands_near_the_target(clock_phase):
    data, _, _ = waves(clock_phase=clock_phase)
    shift, error = reference_shift(data, 1.2, 16)
    assert 0 <= shift < CLOCK
    assert abs(abs(error) - 50e-12) < 5e-12
    assert predicted_error(shift, 58.04e-9, clock_phase, 7.7e-9, 2.0e-9) == pytest.approx(error, abs=3e-12)


def test_missing_feedback_edge_fails():
    data, _, _ = waves()
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(Exception):
        reference_shift(data, 1.2, 16)


def test_unreachable_start_fails():
    # A release far from any reference edge cannot give a start near 50 ps
    data, _, _ = waves(release=62.03e-9)
    with pytest.raises(Exception):
        reference_shift(data, 1.2, 16)


def test_edge_inside_the_setup_time_is_not_taken_as_counted():
    # The first clock edge comes 34 ps after the release and the divider counts the next one;
    # the shift must still land the start near 50 ps and keep the release 200 ps clear
    release = 58.04e-9
    clock_phase = (release + 34e-12) % CLOCK
    data, first, _ = waves(release=release, clock_phase=clock_phase, setup=120e-12)
    assert first - release == pytest.approx(534e-12, abs=2e-12)
    shift, error = reference_shift(data, 1.2, 16)
    wait = (first - release - shift) % CLOCK
    assert wait >= 200e-12 - 1e-15
    assert abs(abs(error) - 50e-12) < 5e-12
