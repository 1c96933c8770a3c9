"""Reference spur arithmetic tests"""

import math

import numpy as np
import pytest

from bluetank import spur

TANK = 4.0e9
REFERENCE = spur.REFERENCE


def modulated_edges(beta, cycles=4, tank=TANK, modulation=REFERENCE, offset=0.0, drift=0.0):
    """Rising zero crossings of sin(2 pi f t + beta sin(2 pi fm t)), found on a fine grid."""
    time = np.arange(0, cycles / REFERENCE + 2 / tank, 0.02 / tank)
    phase = 2 * np.pi * tank * (1 + drift) * time + beta * np.sin(2 * np.pi * modulation * time) + offset
    wave = np.sin(phase)
    edges = spur.crossings(time, wave, 0.0, "rise")
    return edges[edges < cycles / REFERENCE]


@pytest.mark.parametrize("beta", [0.02, 0.004])
def test_known_fm_gives_its_sidebands(beta):
    print(f"checking a tank with {beta} rad of 125 MHz phase modulation", flush=True)
    edges = modulated_edges(beta)
    found, half = spur.reference_spur(edges)
    assert found == pytest.approx(beta, rel=0.01)
    assert half < 0.01 * beta
    assert spur.spur_dbc(found) == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_outputs_lie_6_db_below_the_tank():
    print("checking the divide-by-2 outputs against the tank", flush=True)
    found, _ = spur.reference_spur(modulated_edges(0.02))
    tank = spur.spur_dbc(found)
    output = spur.spur_dbc(found, 2)
    assert tank == pytest.approx(-40.0, abs=0.1)
    assert output == pytest.approx(-46.02, abs=0.1)
    assert tank - output == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_a_factor_of_two_in_deviation_is_6_db():
    print("checking 0.01 against 0.02 rad", flush=True)
    small, _ = spur.reference_spur(modulated_edges(0.01))
    large, _ = spur.reference_spur(modulated_edges(0.02))
    assert large / small == pytest.approx(2.0, rel=0.01)
    assert spur.spur_dbc(large) - spur.spur_dbc(small) == pytest.approx(6.02, abs=0.1)


def test_half_reference_tone_is_told_apart():
    print("checking 62.5 MHz modulation against the 125 MHz figure", flush=True)
    found, half = spur.reference_spur(modulated_edges(0.02, modulation=REFERENCE / 2))
    assert half == pytest.approx(0.02, rel=0.01)
    assert found < 0.0005


@pytest.mark.parametrize("drift, offset", [(1e-3, 0.0), (-2e-3, 1.0)])
def test_frequency_offset_and_start_phase_give_no_spur(drift, offset):
    print(f"checking an unmodulated tank {drift * 100:+.1f} percent off with start phase {offset}", flush=True)
    found, half = spur.reference_spur(modulated_edges(0.0, drift=drift, offset=offset))
    assert found < 1e-5 and half < 1e-5


def test_a_late_edge_is_a_phase_lag():
    print("checking the sign of the phase of one late edge", flush=True)
    edges = np.arange(20) / TANK
    edges[10] += 1e-12
    phase = spur.phase_deviation(edges)
    assert phase[10] < 0
    assert phase[10] == pytest.approx(-2 * np.pi * 1e-12 * TANK, rel=0.1)


@pytest.mark.parametrize("edges", [np.arange(5) / TANK, np.array([0.0, 1.0, 0.5, 2.0, 3.0, 4.0, 5.0, 6.0]),
                                   np.array([0.0, 1.0, np.nan, 3.0, 4.0, 5.0, 6.0, 7.0])])
def test_garbled_edges_raise(edges):
    print(f"checking {edges.size} edges that are too few, unordered or not finite", flush=True)
    with pytest.raises(ValueError):
        spur.phase_deviation(edges)


def test_a_window_of_part_periods_raises():
    print("checking a window of 3.5 reference cycles", flush=True)
    edges = modulated_edges(0.02, cycles=4)
    edges = edges[edges < 3.5 / REFERENCE]
    with pytest.raises(ValueError):
        spur.reference_spur(edges)


@pytest.mark.parametrize("beta, division", [(0.0, 1), (-0.01, 2), (float("nan"), 1), (0.01, 4), (1.0, 1)])
def test_bad_deviation_raises(beta, division):
    print(f"checking a deviation of {beta} rad divided by {division}", flush=True)
    with pytest.raises(ValueError):
        spur.spur_dbc(beta, division)


def test_tank_edges_need_a_running_tank():
    print("checking a tank that stops", flush=True)
    time = np.linspace(0, 40e-9, 40001)
    swing = np.where(time < 10e-9, np.sin(2 * np.pi * TANK * time), 1e-3)
    with pytest.raises(ValueError):
        spur.tank_edges(time, swing, 4e-9, 4)


def test_cycle_frequencies_see_a_fine_step():
    print("checking a tank 500 kHz faster in every other reference cycle", flush=True)
    step = 500e3
    period = 1 / REFERENCE
    edges = []
    time = 0.0
    for cycle in range(4):
        frequency = TANK + step * (cycle % 2)
        while time < (cycle + 1) * period:
            edges.append(time)
            time += 1 / frequency
    rates = spur.cycle_frequencies(np.array(edges), 0.0, 4)
    assert rates[1] - rates[0] == pytest.approx(step, rel=0.02)
    assert rates[3] - rates[2] == pytest.approx(step, rel=0.02)


def test_tank_parameters_follow_the_fitted_gain():
    print("checking a 4 GHz tank with 0.4 fF units at 500 kHz each", flush=True)
    tank = spur.tank_parameters(4e9, 500e3, 0.4e-15, 50e-15, 0.4)
    total = tank["ctank"] + 50e-15
    assert total == pytest.approx(1.6e-12, rel=1e-9)
    assert 1 / (2 * np.pi * np.sqrt(tank["ltank"] * total)) == pytest.approx(4e9, rel=1e-9)
    # The gain that the same unit gives on this tank
    assert 4e9 * 0.4e-15 / (2 * total) == pytest.approx(500e3, rel=1e-9)
    assert 4 / np.pi * tank["ilim"] * tank["rtank"] == pytest.approx(0.4, rel=1e-9)
    doubled = spur.tank_parameters(4e9, 1e6, 0.4e-15, 50e-15, 0.4)
    assert doubled["ctank"] + 50e-15 == pytest.approx(0.8e-12, rel=1e-9)


@pytest.mark.parametrize("values", [(4e9, 0.0, 0.4e-15, 50e-15, 0.4), (4e9, 500e3, -0.4e-15, 50e-15, 0.4),
                                    (4e9, 500e3, 0.4e-15, 2e-12, 0.4), (4e9, float("nan"), 0.4e-15, 50e-15, 0.4)])
def test_bad_tank_inputs_raise(values):
    print(f"checking tank inputs {values}", flush=True)
    with pytest.raises(ValueError):
        spur.tank_parameters(*values)


@pytest.mark.parametrize("capacitance", [50e-15, 25e-15])
def test_fundamental_capacitance_of_a_known_capacitor(capacitance):
    print(f"checking {capacitance * 1e15:.0f} fF driven at 0.6 V differential", flush=True)
    frequency, swing = 4e9, 0.6
    time = np.linspace(0, 8 / frequency, 4001)
    # The supply's branch current is the negative of the current into p
    branch = -capacitance * swing * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
    # A resistive part in phase with the drive must not count
    branch -= 1e-3 * np.sin(2 * np.pi * frequency * time)
    found = spur.fundamental_capacitance(time, branch, frequency, swing, 4)
    assert found == pytest.approx(capacitance, rel=1e-3)


def test_fundamental_capacitance_needs_whole_cycles():
    print("checking a run shorter than the window", flush=True)
    time = np.linspace(0, 2e-10, 101)
    with pytest.raises(ValueError):
        spur.fundamental_capacitance(time, np.zeros_like(time), 4e9, 0.6, 4)
