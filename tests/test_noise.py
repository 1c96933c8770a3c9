"""Impulse sensitivity and phase-noise tests"""

import math

import numpy as np
import pytest

from bluetank import noise, spice

PERIOD = 0.25e-9
STEP = PERIOD / noise.STEPS_PER_PERIOD
PEAK = 0.04e-12 / 1e-15


def sensitivity(phase):
    return PEAK * np.sin(2 * math.pi * phase)


def kicked_wave(charge=noise.KICK_CHARGE, drift=0.0, first=1.0, slow=0.0, stop=None):
    """A sine whose phase jumps at each kick by the known sensitivity times the charge.

    With drift the period grows by that fraction over every cycle, as it does while the swing settles.
    The first rising crossing falls at first (in cycles), and slow lengthens every period by that fraction.
    """
    kicks = noise.kick_times(PERIOD, STEP)
    time = np.arange(0, stop or noise.stop_time(PERIOD), STEP)

    def cycles(at):
        elapsed = at / (PERIOD * (1 + slow))
        return elapsed - 0.5 * drift * elapsed ** 2 + 1.0 - first

    delay = np.zeros_like(time)
    shift = 0.0
    for start in kicks:
        jump = sensitivity((cycles(start) - shift / PERIOD) % 1.0) * charge
        delay[time > start] += jump
        shift += jump
    return time, np.sin(2 * math.pi * (cycles(time) - delay / PERIOD)), kicks


def test_kicks_sit_on_the_step_grid_and_walk_the_cycle():
    print("kick times on the grid")
    kicks = noise.kick_times(PERIOD, STEP)
    assert len(kicks) == noise.KICKS
    assert np.allclose(np.array(kicks) / STEP, np.round(np.array(kicks) / STEP))
    phases = sorted((k / PERIOD) % 1.0 for k in kicks)
    assert phases[0] < 0.1 and phases[-1] > 0.9
    assert np.all(np.diff(phases) > 0.5 / noise.KICKS)


def test_kick_source_carries_the_charge():
    print("kick source area")
    line = noise.kick_source([1e-9], 5e-15, STEP)
    values = [float(v) for v in line[line.index("(") + 1:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert line.startswith("ikick n p ")
    assert np.trapezoid(currents, times) == pytest.approx(5e-15, rel=1e-6)


def test_known_sensitivity_is_recovered():
    print("sensitivity of a sine with known phase jumps")
    time, swing, kicks = kicked_wave()
    phases, found = noise.impulse_sensitivity(time, swing, kicks, noise.KICK_CHARGE)
    assert np.all(np.diff(phases) > 0)
    assert np.allclose(found, sensitivity(phases), atol=0.005 * PEAK)


def test_drifting_period_does_not_read_as_sensitivity():
    print("sensitivity of a sine whose period grows by 10 fs a cycle")
    time, swing, kicks = kicked_wave(drift=4e-5)
    phases, found = noise.impulse_sensitivity(time, swing, kicks, noise.KICK_CHARGE)
    assert np.allclose(found, sensitivity(phases), atol=0.005 * PEAK)
    time, swing, kicks = kicked_wave(charge=0.0, drift=4e-5)
    _, still = noise.impulse_sensitivity(time, swing, kicks, noise.KICK_CHARGE)
    assert np.max(np.abs(still)) < 0.001 * PEAK


def test_late_first_crossing_in_a_slow_run_still_reaches_the_last_kick():
    print("kick run whose first crossing falls at 0.96 of a cycle, 0.3% slow")
    time, swing, kicks = kicked_wave(first=0.96, slow=0.003)
    phases, found = noise.impulse_sensitivity(time, swing, kicks, noise.KICK_CHARGE)
    assert found.size == noise.KICKS
    assert np.allclose(found, sensitivity(phases), atol=0.005 * PEAK)


def test_kick_run_one_cycle_shorter_misses_the_last_kick():
    print("kick run one cycle short of its stop time")
    short = noise.stop_time(PERIOD) - PERIOD
    time, swing, kicks = kicked_wave(first=0.96, stop=short)
    with pytest.raises(ValueError, match="too few crossings around the kick at 14.4"):
        noise.impulse_sensitivity(time, swing, kicks, noise.KICK_CHARGE)


def test_doubled_charge_halves_the_sensitivity():
    print("sensitivity against a mis-stated charge")
    time, swing, kicks = kicked_wave(2 * noise.KICK_CHARGE)
    _, found = noise.impulse_sensitivity(time, swing, kicks, noise.KICK_CHARGE)
    _, right = noise.impulse_sensitivity(time, swing, kicks, 2 * noise.KICK_CHARGE)
    assert np.max(np.abs(found)) == pytest.approx(2 * np.max(np.abs(right)), rel=0.02)


def test_short_wave_fails():
    print("kick run that stops early")
    time, swing, kicks = kicked_wave()
    keep = time < kicks[-1]
    with pytest.raises(ValueError, match="too few crossings"):
        noise.impulse_sensitivity(time[keep], swing[keep], kicks, noise.KICK_CHARGE)


def test_flat_phase_noise_integrates_to_its_known_jitter():
    print("flat -120 dBc/Hz from 10 kHz to 62.5 MHz at 2 GHz")
    offsets = np.array([1e3, 1e9])
    jitter = noise.integrated_jitter(offsets, [-120.0, -120.0], 2e9)
    expected = math.sqrt(2 * 1e-12 * (62.5e6 - 10e3)) / (2 * math.pi * 2e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_phase_noise_table_outside_the_band_fails():
    print("phase-noise table that misses the band")
    with pytest.raises(ValueError, match="outside"):
        noise.integrated_jitter([1e5, 1e9], [-100.0, -100.0], 2e9)
    with pytest.raises(ValueError, match="rise"):
        noise.integrated_jitter([1e9, 1e3], [-100.0, -100.0], 2e9)


def test_white_terms_give_the_textbook_phase_noise():
    print("white current noise through a constant sensitivity")
    isf = {"phase": np.array([0.25, 0.75]), "sensitivity": np.array([2e4, 2e4]),
           "bias_phase": np.array([0.25, 0.75])}
    frequency = np.array([1e4, 1e8, 1e10])
    spectra = np.full((2, 3), 10e-12)
    terms = noise.oscillator_noise(isf, frequency, spectra, 4e9)
    assert terms["white"] == pytest.approx((2e4 * 10e-12) ** 2)
    assert terms["flicker"] == pytest.approx(0.0, abs=1e-40)
    level = noise.phase_noise_dbc(terms, 1e6, 4e9)
    expected = 10 * math.log10((2 * math.pi * 4e9) ** 2 * terms["white"] / 2 / (2 * math.pi * 1e6) ** 2)
    assert level == pytest.approx(expected)


def test_flicker_of_an_odd_sensitivity_cancels():
    print("low-frequency noise through an odd sensitivity")
    phase = (np.arange(16) + 0.5) / 16
    isf = {"phase": phase, "sensitivity": sensitivity(phase), "bias_phase": phase}
    frequency = np.array([1e4, 1e8, 1e10])
    spectra = np.tile([1e-9, 1e-11, 1e-11], (16, 1))
    assert noise.oscillator_noise(isf, frequency, spectra, 4e9)["flicker"] < 1e-30


def test_sampled_time_error_has_the_asked_spectrum():
    print("random walk of a white-frequency spectrum")
    white = 1e-18
    period = 8e-9
    sequence = noise.time_error_sequence(
        lambda f: noise.time_error_psd({"white": white, "flicker": 0.0}, f), 2 ** 18, period,
        np.random.default_rng(3))
    steps = np.diff(sequence)
    assert np.var(steps) == pytest.approx(white * period / 2, rel=0.05)


def test_density_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside the noise sweep"):
        noise.density_at([1e4, 1e9], np.ones((1, 2)), 1e10)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    print("waveform files that are missing or garbled")
    with pytest.raises(spice.SimulationError, match="no waveform"):
        noise.read_columns(tmp_path / "none.txt", 4)
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(p)\n0 1\n1 2\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        noise.read_columns(bad, 4)
    bad.write_text("time v(p)\n0 x\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        noise.read_columns(bad, 1)
