"""Waveform measurement tests"""

import numpy as np
import pytest

from bluetank.measure import crossings, frequency


def sine(freq, cycles=10.3, points=4001, phase=0.0):
    time = np.linspace(0, cycles / freq, points)
    return time, np.sin(2 * np.pi * freq * time + phase)


def test_frequency_of_a_known_sine():
    print("checking a 4 GHz sine")
    time, value = sine(4.0e9)
    assert frequency(time, value, 0.0) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_tells_a_factor_of_two():
    print("checking 3 GHz against 1.5 GHz")
    fast = frequency(*sine(3.0e9), 0.0)
    slow = frequency(*sine(1.5e9, cycles=5.3), 0.0)
    assert fast / slow == pytest.approx(2.0, rel=1e-3)


def test_rising_and_falling_edges_differ():
    print("checking rising and falling crossings of a sine")
    time, value = sine(1.0e9, cycles=3.0, points=30001)
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    assert rise[:2] == pytest.approx([1.0e-9, 2.0e-9], rel=1e-4)
    assert fall[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], rel=1e-4)


def test_crossing_interpolates_between_samples():
    print("checking interpolation on a coarse ramp")
    edges = crossings([0.0, 1.0, 2.0], [-1.0, 3.0, -1.0], 0.0, "rise")
    assert edges == pytest.approx([0.25])
    edges = crossings([0.0, 1.0, 2.0], [-1.0, 3.0, -1.0], 0.0, "fall")
    assert edges == pytest.approx([1.75])


def test_level_moves_the_crossing():
    print("checking a crossing level above zero")
    edges = crossings([0.0, 1.0], [0.0, 2.0], 1.5, "rise")
    assert edges == pytest.approx([0.75])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_garbled_input_raises(time, value):
    print(f"checking garbled input of {len(time)} points")
    with pytest.raises(ValueError):
        crossings(time, value, 0.0, "rise")
    with pytest.raises(ValueError):
        frequency(time, value, 0.0)


def test_unknown_edge_raises():
    print("checking an unknown edge name")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_fewer_than_two_periods_raises():
    print("checking a waveform of one and a half periods")
    with pytest.raises(ValueError):
        frequency(*sine(1.0e9, cycles=1.5), 0.0)
