"""Loop model tests"""

import dataclasses
import math

import numpy as np
import pytest

from bluetank import loop_parameters, model

CASES = model.Path(__file__).resolve().parent / "cases"
QUIET = CASES / "model_quiet_3g.toml"
NOMINAL = CASES / "model_nominal_4g.toml"
STEP = 200e-12


def quiet():
    return model.load(QUIET)


def step_run(parameters, cycles=40):
    start = model.Start(0, parameters.needed_code, STEP)
    return model.simulate(parameters, start, cycles)


def test_quiet_case_sits_on_target_with_one_picosecond_units():
    print("quiet 3.0 GHz case")
    parameters = quiet()
    assert parameters.needed_code == pytest.approx(32.0)
    assert parameters.unit_slew_s == pytest.approx(1e-12, rel=1e-9)


def test_phase_step_waits_two_edges_then_slews_at_the_acquisition_gain():
    print("phase step of +200 ps in acquisition gear")
    run = step_run(quiet())
    error = run["error"]

    # the first decision moves the error two edges later
    assert error[1] == pytest.approx(error[0], abs=1e-15)
    assert not run["early"][0]

    # Kp 16 LSB plus Ki 1/2 LSB, at 1 ps a cycle a unit
    expected = 24 / (2.988e9 + 3.75e5 * 48) - 8e-9
    assert error[2] - error[1] == pytest.approx(expected, abs=0.1e-12)
    assert expected == pytest.approx(-15.97e-12, abs=0.01e-12)

    # slew grows by Ki each cycle, so the sum passes 200 ps after 11 steps
    assert model.first_crossing(error) in (11, 12, 13)


def test_doubled_oscillator_gain_is_caught():
    print("phase step with twice the fine gain")
    parameters = quiet()
    doubled = dataclasses.replace(parameters, fine_gain_hz=2 * parameters.fine_gain_hz,
                                  frequency_hz=parameters.frequency_hz - 32 * parameters.fine_gain_hz)
    assert doubled.needed_code == pytest.approx(32.0)
    error = step_run(doubled)["error"]
    assert error[2] - error[1] == pytest.approx(-32e-12, abs=0.2e-12)
    assert model.agreement_pct(error, step_run(parameters)["error"]) > 40


def test_swapped_detector_sign_is_caught():
    print("phase step of -200 ps turns the code down")
    parameters = quiet()
    run = model.simulate(parameters, model.Start(0, parameters.needed_code, -STEP), 40)
    assert run["early"][0]
    assert run["code"][0] < parameters.needed_code
    # the modulator truncates the fraction, so the step down is one unit larger
    expected = 24 / (2.988e9 + 3.75e5 * 15) - 8e-9
    assert run["error"][2] - run["error"][1] == pytest.approx(expected, abs=0.1e-12)
    assert expected == pytest.approx(17.03e-12, abs=0.01e-12)
    assert model.first_crossing(run["error"]) in (11, 12, 13)


def test_detector_history_moves_the_threshold_with_the_last_decision():
    print("threshold after a late decision")
    start = model.Start(model.TRACKING, 32.0, -1.5e-12)
    assert model.simulate(quiet(), start, 1)["early"][0]
    held = dataclasses.replace(quiet(), detector_history_s=4e-12)
    assert not model.simulate(held, start, 1)["early"][0]
    shifted = dataclasses.replace(quiet(), detector_offset_s=-2e-12)
    assert not model.simulate(shifted, start, 1)["early"][0]


def test_response_matches_simulate():
    parameters = quiet()
    start = model.Start(1, 30.0, 50e-12)
    assert np.array_equal(model.response(start, parameters, 64), model.simulate(parameters, start, 64)["error"])


def test_agreement_of_a_response_twice_as_fast():
    print("agreement figure of a response twice as fast")
    cycles = np.arange(30)
    slow = 100e-12 - 10e-12 * cycles
    fast = 100e-12 - 20e-12 * cycles
    assert model.agreement_pct(slow, slow) == 0
    assert model.agreement_pct(fast, slow) > 40
    assert model.agreement_pct(slow, fast) > 40


def test_agreement_needs_a_crossing():
    with pytest.raises(ValueError, match="never crosses"):
        model.agreement_pct(np.full(10, 1e-12), np.linspace(1e-12, -1e-12, 10))


def test_worst_in_both_orders():
    print("worst value whatever the order")
    assert model.worst([1.0, -3.0, 2.0]) == -3.0
    assert model.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert model.worst([2.9e-6, 3.1e-6], key=lambda value: value) == 3.1e-6
    assert model.worst([3.1e-6, 2.9e-6], key=lambda value: value) == 3.1e-6
    assert model.worst([2.0, math.inf]) == math.inf


def test_bandwidth_of_a_first_order_transfer_in_both_orders():
    print("bandwidth of a 1.5 MHz first-order transfer")
    tones = np.array(model.TRANSFER_TONES)
    gains = 1 / np.sqrt(1 + (tones / 1.5e6) ** 2)
    assert model.bandwidth(tones, gains) == pytest.approx(1.5e6, rel=0.05)
    assert model.bandwidth(tones[::-1], gains[::-1]) == pytest.approx(1.5e6, rel=0.05)
    with pytest.raises(ValueError, match="stays above"):
        model.bandwidth(tones, np.ones_like(tones))


def test_white_time_error_integrates_to_its_rms():
    print("rms of white time error over the jitter band")
    samples = np.random.default_rng(5).normal(0, 1e-12, 2 ** 18)
    frequency, psd = model.spectrum(samples, model.REFERENCE_PERIOD)
    assert model.band_rms(frequency, psd) == pytest.approx(1e-12, rel=0.03)
    assert model.band_rms(frequency, 4 * psd) == pytest.approx(2e-12, rel=0.03)


def test_slip_of_two_edges_drops_lock():
    print("loss of lock once the reference runs two periods away")
    parameters = quiet()
    cycles = 2000
    drift = np.clip(np.arange(cycles) - 500, 0, None) * 20e-12
    run = model.simulate(parameters, model.Start(model.TRACKING, 32.0, 0.0), cycles, reference=drift)
    assert 0 <= run["lock_cycle"] < 500
    lost = np.nonzero(run["lost"])[0]
    assert lost.size and 500 + 1.5 * 8e-9 / 20e-12 <= lost[0] <= 500 + 2.5 * 8e-9 / 20e-12


def test_code_held_at_the_bank_end_drops_lock():
    print("loss of lock with the fine code held at 64")
    parameters = dataclasses.replace(quiet(), frequency_hz=quiet().frequency_hz - 40 * 3.75e5)
    run = model.simulate(parameters, model.Start(model.TRACKING, 64.0, 0.0), 600)
    lost = np.nonzero(run["lost"])[0]
    assert lost.size and 250 <= lost[0] <= 260


@pytest.mark.parametrize("name, fault", [
    ("nothing.toml", "no such parameter file"),
    ("model_garbled.toml", "not a TOML file"),
    ("model_missing_gain.toml", "missing parameter fine_gain_hz"),
])
def test_bad_parameter_files_fail(name, fault):
    with pytest.raises(model.ParameterError, match=fault):
        model.load(CASES / name)


def test_bad_values_fail(tmp_path):
    print("parameter values the loop can't run with")
    text = NOMINAL.read_text()
    for old, new, fault in [("ndiv = 32", "ndiv = 30", "ndiv"), ("ndiv = 32", "ndiv = \"32\"", "not a number"),
                            ("fine_gain_hz = 5.0e5", "fine_gain_hz = -5.0e5", "fine_gain_hz"),
                            ("coarse = 71", "coarse = 71\ncolour = 3", "unknown parameter colour"),
                            ("frequency_hz = 3.984e9", "frequency_hz = 3.95e9", "frequency_hz")]:
        path = tmp_path / "case.toml"
        path.write_text(text.replace(old, new))
        with pytest.raises(model.ParameterError, match=fault):
            model.load(path)


def test_dump_reads_back(tmp_path):
    parameters = model.load(NOMINAL)
    model.dump(parameters, tmp_path / "back.toml", {"ndiv": "mode"})
    assert model.load(tmp_path / "back.toml") == parameters


def test_command_line_names_a_bad_input_in_one_line(capsys):
    assert model.main([str(CASES / "model_garbled.toml")]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "model_garbled.toml" in lines[0]


def test_command_line_prints_every_row(capsys):
    print("every row of the nominal case, whose 3.1 ps history keeps the lock flag down")
    assert model.main([str(NOMINAL)]) == 1
    out = capsys.readouterr().out
    for name in ("lock_us", "rj_ps", "dj_pp_ps", "bandwidth_mhz", "false_unlocks"):
        assert f"\n{name} = " in out
    assert "\nlock_error_ps not measured (no start of the grid raised the lock flag within 2048 cycles)\n" in out


@pytest.fixture(scope="module")
def quiet_rows():
    print("every row of the quiet 3.0 GHz case")
    return model.rows(quiet(), report=lambda line: None)


def test_quiet_case_names_its_unmeasurable_bandwidth(quiet_rows, capsys):
    print("quiet case: the transfer never falls to -3 dB")
    assert model.unmeasured(quiet_rows) == ["bandwidth_mhz"]
    assert "stays above -3 dB up to 6 MHz" in quiet_rows["bandwidth_mhz"].reason
    model.print_rows(quiet_rows)
    out = capsys.readouterr().out
    assert "\nbandwidth_mhz not measured (the jitter transfer stays above -3 dB up to 6 MHz)\n" in out
    assert "bandwidth_mhz =" not in out
    for name in ("lock_us", "lock_error_ps", "rj_ps", "dj_pp_ps", "false_unlocks", "cold_start_ok"):
        assert f"\n{name} = " in "\n" + out


def test_quiet_case_fails_the_command_line_and_the_bench(quiet_rows, capsys, monkeypatch, tmp_path):
    print("quiet case: non-zero result from both commands")
    from bluetank import corner
    monkeypatch.setattr(model, "rows", lambda parameters, report=print: quiet_rows)
    assert model.main([str(QUIET)]) == 1
    assert "bandwidth_mhz not measured" in capsys.readouterr().out

    monkeypatch.setattr(corner, "fit_oscillator", lambda *args: {"coarse": 64, "needed": 32.0})
    monkeypatch.setattr(corner.bbpd, "detector_parameters",
                        lambda *args: {"offset_s": 0.0, "history_s": 0.0, "window_s": 0.0})
    monkeypatch.setattr(corner.noise, "measure",
                        lambda *args, **keywords: {"carrier": 3e9, "white": 0.0, "flicker": 1e-30})
    monkeypatch.setattr(corner, "parameters_of", lambda *args: quiet())
    assert corner.main(["model", "--corner", "tt", "--ndiv", "24", "--workdir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "bandwidth_mhz not measured" in captured.out and "\nlock_us = " in captured.out
    assert "cpu_s = " in captured.out
    assert "not measured: bandwidth_mhz" in captured.err


def test_grid_with_no_lock_leaves_the_lock_error_unmeasured(capsys):
    print("lock error of a grid where no start locks")
    figures = {"lock_us": math.inf, "lock_error_ps": model.Unmeasured("no start locked"), "rj_ps": math.nan}
    assert model.unmeasured(figures) == ["lock_error_ps", "rj_ps"]
    capsys.readouterr()
    model.print_rows(figures)
    out = capsys.readouterr().out.splitlines()
    assert out == ["lock_us = 16.384", "lock_error_ps not measured (no start locked)", "rj_ps not measured (not a number)"]


def test_history_beyond_the_tracking_step_stops_the_lock_flag():
    print("lock grid with the detector's former 3.1 ps history and with none")
    parameters = model.load(NOMINAL)
    assert parameters.detector_history_s == pytest.approx(3.1e-12)
    slow, _ = model.lock_figures(parameters, report=lambda line: None)
    assert slow == math.inf
    fast, error = model.lock_figures(dataclasses.replace(parameters, detector_history_s=0.0),
                                     report=lambda line: None)
    assert fast < 5e-6
    assert error == pytest.approx(parameters.detector_offset_s, abs=1e-12)


def test_cold_start_finds_the_band_and_locks():
    print("cold start of the quiet 3.0 GHz case")
    parameters = quiet()
    started = model.cold_start(parameters, noisy=False)
    assert not started["search_fail"]
    assert abs(int(started["coarse"][-1]) - parameters.coarse) <= 1
    assert 0 < started["lock_cycle"] * model.REFERENCE_PERIOD < 50e-6


def test_cold_start_with_the_target_outside_the_bank_fails_the_search():
    print("cold start with the target 70 coarse steps below the bank")
    parameters = quiet()
    outside = model.Parameters(**{**dataclasses.asdict(parameters),
                                  "frequency_hz": parameters.frequency_hz + 70 * parameters.coarse_step_hz})
    started = model.cold_start(outside, noisy=False)
    assert started["search_fail"]
    assert started["lock_cycle"] < 0


@pytest.mark.parametrize("argv, fault", [
    (["nokit"], "unknown bench"),
    (["model", "--ndiv", "30"], "ndiv must be 32 or 24"),
    (["model", "--ndiv", "24.5"], "not a whole number"),
    (["model", "--corner", "nokit"], "unknown corner nokit"),
])
def test_corner_bench_names_a_bad_input_in_one_line(argv, fault, capsys):
    from bluetank import corner
    assert corner.main(argv) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and fault in lines[0]


def test_corner_bench_parameters_from_block_figures():
    oscillator = {"coarse": 73, "frequency_hz": 3.984e9, "fine_gain_hz": 5e5, "coarse_step_hz": 6.4e6}
    detector = {"offset_s": 1e-12, "history_s": 1e-14, "window_s": 0.0}
    parameters = loop_parameters.parameters_of(32, oscillator, detector, {"white": 1e-18, "flicker": 1e-15})
    assert parameters.needed_code == pytest.approx(32.0)
    assert parameters.detector_offset_s == 1e-12
    with pytest.raises(model.ParameterError, match="frequency_hz"):
        loop_parameters.parameters_of(32, {**oscillator, "frequency_hz": 3.9e9}, detector, {"white": 0, "flicker": 0})


def test_cpu_split_keeps_ngspice_and_python_apart(monkeypatch, capsys):
    print("CPU split of two parts from known totals")
    from bluetank import corner
    totals = iter([(10.0, 1.0), (40.0, 1.5), (42.0, 11.5), (42.0, 11.5)])
    monkeypatch.setattr(corner, "cpu_seconds", lambda: next(totals))
    split = corner.CpuSplit()
    split.lap("kick run")
    split.lap("model")
    assert split.parts == [("kick run", 30.0, 0.5), ("model", 2.0, 10.0)]
    capsys.readouterr()
    split.report()
    out = capsys.readouterr().out.splitlines()
    assert out == ["corner: cpu kick run: ngspice 30.0 s, Python 0.5 s", "corner: cpu model: ngspice 2.0 s, Python 10.0 s",
                   "corner: cpu in all: ngspice 42.0 s, Python 11.5 s, 53.5 s"]


def test_lock_search_stops_at_its_limit_and_keeps_a_late_lock():
    print("lock grid start cut at 2048 cycles without a flag, and one that locks")
    parameters = model.load(NOMINAL)
    start = model.lock_starts(parameters)[0]
    cycles = model.LOCK_LIMIT_CYCLES + model.LOCK_ERROR_CYCLES
    noise = model.noise_sequences(parameters, cycles, parameters.seed)
    stopped = model.simulate(parameters, start, cycles, noise, stop_after_lock=model.LOCK_ERROR_CYCLES,
                             lock_within=model.LOCK_LIMIT_CYCLES)
    assert stopped["lock_cycle"] == -1 and stopped["error"].size == model.LOCK_LIMIT_CYCLES
    whole = model.simulate(parameters, start, cycles, noise)
    assert np.array_equal(stopped["error"], whole["error"][:model.LOCK_LIMIT_CYCLES])

    locking = dataclasses.replace(parameters, detector_history_s=0.0)
    held = model.simulate(locking, start, cycles, noise, stop_after_lock=model.LOCK_ERROR_CYCLES,
                          lock_within=model.LOCK_LIMIT_CYCLES)
    free = model.simulate(locking, start, cycles, noise, stop_after_lock=model.LOCK_ERROR_CYCLES)
    assert 0 < held["lock_cycle"] == free["lock_cycle"]
    assert held["error"].size == held["lock_cycle"] + 1 + model.LOCK_ERROR_CYCLES
    assert np.array_equal(held["error"], free["error"])


def test_settling_starts_lock_within_the_design_counts():
    print("lock cycles from 25 ps settling starts, 16 seeds, both signs")
    parameters = dataclasses.replace(model.load(NOMINAL), detector_history_s=0.0)
    cycles = sorted(model.settling_starts(parameters, report=print))
    assert len(cycles) == 2 * model.SETTLING_SEEDS
    assert cycles[len(cycles) // 2] <= 100 and cycles[-1] <= 200


def test_settling_start_without_a_flag_reads_the_whole_run():
    print("settling starts with the detector's former 3.1 ps history, which keeps the flag down")
    parameters = model.load(NOMINAL)
    assert parameters.detector_history_s == pytest.approx(3.1e-12)
    cycles = model.settling_starts(parameters, seeds=2, report=print)
    assert cycles == [model.SETTLING_CYCLES] * 4


def old_bank(parameters, coarse, code):
    anchor = 1.0 / parameters.frequency_hz ** 2
    coarse_unit = 1.0 / (parameters.frequency_hz + parameters.coarse_step_hz) ** 2 - anchor
    fine_unit = 1.0 / (parameters.frequency_hz + parameters.fine_gain_hz) ** 2 - anchor
    return 1.0 / math.sqrt(anchor + (coarse - parameters.coarse) * coarse_unit + code * fine_unit)


def test_binary_weights_give_the_equal_step_bank():
    print("bank of binary weights against equal steps in 1/f^2")
    parameters = quiet()
    assert parameters.coarse_weights == model.BINARY_WEIGHTS
    for coarse, code in [(0, 0), (63, 64), (64, 0), (65, 32), (127, 64)]:
        assert model.bank_frequency(parameters, coarse, code) == pytest.approx(old_bank(parameters, coarse, code),
                                                                               rel=1e-12)
    step = model.bank_frequency(parameters, parameters.coarse + 1, 0) - parameters.frequency_hz
    assert step == pytest.approx(parameters.coarse_step_hz, rel=1e-9)


def carry_bank(preset, extra):
    """The quiet case with its MSB extra mean steps heavier than binary, preset at a coarse code."""
    weights = list(model.BINARY_WEIGHTS)
    weights[6] += extra
    return dataclasses.replace(quiet(), coarse=preset, coarse_weights=tuple(weights))


@pytest.mark.parametrize("preset", [63, 64])
def test_carry_of_known_size_gives_that_step_both_ways(preset):
    print(f"MSB carry of 2.5 mean steps, preset at {preset}")
    parameters = carry_bank(preset, 1.5)
    anchor = 1.0 / parameters.frequency_hz ** 2
    unit = 1.0 / (parameters.frequency_hz + parameters.coarse_step_hz) ** 2 - anchor
    low, high = model.bank_frequency(parameters, 63, 0), model.bank_frequency(parameters, 64, 0)
    assert 1 / high ** 2 - 1 / low ** 2 == pytest.approx(2.5 * unit, rel=1e-6)
    assert high - low == pytest.approx(2.5 * parameters.coarse_step_hz, rel=0.01)
    assert model.bank_frequency(parameters, preset, 0) == parameters.frequency_hz
    # the carries on either side stay one mean step
    assert 1 / model.bank_frequency(parameters, 65, 0) ** 2 - 1 / high ** 2 == pytest.approx(unit, rel=1e-6)
    assert 1 / low ** 2 - 1 / model.bank_frequency(parameters, 62, 0) ** 2 == pytest.approx(unit, rel=1e-6)


def test_carry_transient_of_known_step_and_time_constant():
    print("phase left by a 6.4 MHz step whose error dies out over 4 ns at 4 GHz")
    up = model.carry_phase(6.4e6, 4e-9, 4e9, 200)
    assert up[0] == pytest.approx(6.4e6 * 4e-9 * (1 - math.exp(-2)) / 4e9, rel=1e-9)
    assert up[-1] == pytest.approx(6.4e-12, rel=1e-6)
    assert np.all(np.diff(up) >= 0)
    assert model.carry_phase(-6.4e6, 4e-9, 4e9, 200)[-1] == pytest.approx(-6.4e-12, rel=1e-6)
    assert model.carry_phase(6.4e6, 8e-9, 4e9, 400)[-1] == pytest.approx(12.8e-12, rel=1e-6)
    assert np.all(model.carry_phase(6.4e6, 0.0, 4e9, 10) == 0)


def test_oscillator_carries_the_transient_across_a_recentre():
    print("oscillator cycles after coarse 64 to 65 at fine 32, 3 ns against an instant step")
    parameters = dataclasses.replace(quiet(), carry_time_constant_s=3e-9)
    oscillator = model.Oscillator.of(parameters)
    before, after = oscillator.at(64, 32), oscillator.at(65, 32)
    oscillator.cycles(64, 32)
    total = sum(oscillator.cycles(65, 32) for _ in range(100))
    assert total - 100 * after * model.REFERENCE_PERIOD == pytest.approx(-(after - before) * 3e-9, rel=1e-6)
    instant = model.Oscillator.of(dataclasses.replace(parameters, carry_time_constant_s=0.0))
    instant.cycles(64, 32)
    assert instant.cycles(65, 32) == pytest.approx(after * model.REFERENCE_PERIOD, rel=1e-15)
    assert oscillator.cycles(65, 32, drift=-1e-3) == pytest.approx(after * model.REFERENCE_PERIOD * 0.999, rel=1e-9)


def bumps(first, second, offset=0.0):
    error = np.full(8000, offset)
    error[1010] = first
    error[4020] = second
    return error


@pytest.mark.parametrize("first, second", [(30e-12, -45e-12), (-45e-12, 30e-12), (45e-12, -30e-12)])
def test_recentre_excursion_picks_the_worst_in_both_orders(first, second):
    print(f"excursions of {first * 1e12:+.0f} and {second * 1e12:+.0f} ps")
    recentres = [(1000, 1), (4000, -1)]
    excursion, each = model.recentre_excursion(bumps(first, second), recentres)
    assert excursion == pytest.approx(45e-12)
    assert each == pytest.approx([first, second])
    assert model.recentre_excursion(bumps(first, second), recentres[::-1])[0] == pytest.approx(45e-12)


def test_recentre_excursion_is_taken_from_the_mean_before():
    print("a 10 ps step at a recentre on a 2 ps offset")
    error = np.full(6000, 2e-12)
    error[3000:] = 12e-12
    assert model.recentre_excursion(error, [(3000, 1)])[0] == pytest.approx(10e-12)


def test_recentre_excursion_rejects_missing_and_garbled_traces():
    print("no recentre, a recentre too near the end and a trace that is not finite")
    with pytest.raises(ValueError, match="no recentre"):
        model.recentre_excursion(np.zeros(6000), [])
    with pytest.raises(ValueError, match="lacks"):
        model.recentre_excursion(np.zeros(6000), [(5000, 1)])
    error = bumps(30e-12, 0.0)
    error[1500] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        model.recentre_excursion(error, [(1000, 1)])


def test_recentre_case_of_the_quiet_case_holds_lock(quiet_rows):
    print("quiet case: two recentres each way with lock held")
    assert quiet_rows["recentre_lock_held"] == 1
    assert 0 < quiet_rows["recentre_excursion_ps"] < 20


def test_recentre_case_too_short_for_the_recentres_is_unmeasured():
    print("recentre case cut at 20000 cycles, before the ramp reaches a recentre")
    figures = model.recentre_figures(quiet(), report=print, cycles=20000)
    assert figures["recentre_lock_held"] == 1
    assert "drove 0 recentres up and 0 down within 20000 cycles" in figures["recentre_excursion_ps"].reason


def test_recentre_case_without_lock_is_unmeasured(capsys):
    print("recentre case of the nominal case, whose history keeps the lock flag down")
    figures = model.recentre_figures(model.load(NOMINAL), report=print)
    assert model.unmeasured(figures) == ["recentre_excursion_ps", "recentre_lock_held"]
    capsys.readouterr()
    model.print_rows(figures)
    out = capsys.readouterr().out
    assert "recentre_excursion_ps not measured (no lock flag within 12500 cycles from reset)" in out


def test_recentre_ramp_follows_the_tracking_gain():
    print("ramp of half the tracking Ki in both modes")
    assert model.ramp_units(model.load(NOMINAL)) == pytest.approx(2 ** -12)
    assert model.ramp_units(quiet()) == pytest.approx(2 ** -11)


@pytest.mark.parametrize("text, fault", [
    ("coarse_weights = [1, 2, 4, 8, 16, 32]", "coarse_weights must be a list of 7 numbers"),
    ("coarse_weights = [1, 2, 4, 8, 16, 32, \"64\"]", "coarse_weights must be a list of 7 numbers"),
    ("coarse_weights = 64", "coarse_weights must be a list of 7 numbers"),
    ("coarse_weights = [1, 2, 4, 8, 0, 32, 64]", "coarse_weights: need 7 positive weights"),
    ("carry_time_constant_s = -3e-9", "carry_time_constant_s"),
])
def test_bad_bank_parameters_fail(tmp_path, text, fault):
    print(f"bank parameter {text}")
    path = tmp_path / "case.toml"
    path.write_text(QUIET.read_text() + text + "\n")
    with pytest.raises(model.ParameterError, match=fault):
        model.load(path)


def test_garbled_weights_case_fails():
    with pytest.raises(model.ParameterError, match="coarse_weights must be a list of 7 numbers"):
        model.load(CASES / "model_weights_garbled.toml")


def test_weights_case_reads_back(tmp_path):
    print("parameter file with measured weights and a carry time constant")
    parameters = model.load(CASES / "model_weights_4g.toml")
    assert parameters.coarse_weights[2] == pytest.approx(4.3)
    assert parameters.carry_time_constant_s == pytest.approx(3e-9)
    model.dump(parameters, tmp_path / "back.toml")
    assert model.load(tmp_path / "back.toml") == parameters


def fake_bank(weights, fine_steps=5.0):
    """dco.measure of an ideal tank whose 1/f^2 falls by each bit's weight, fine units equal."""
    u_bottom = 1 / 3.6e9 ** 2
    lsb = (u_bottom - 1 / 4.4e9 ** 2) / 127
    calls = []

    def measure(corner, band, codes, workdir, run_time=None, measure_time=None):
        calls.append(list(codes))
        result = {}
        for coarse, fine in codes:
            u = u_bottom - lsb * (sum(weights[bit] for bit in range(7) if coarse >> bit & 1) + fine_steps * fine / 64)
            result[(coarse, fine)] = {"frequency": 1 / math.sqrt(u)}
        return result

    return measure, calls


def test_fit_takes_the_bit_weights_of_the_bank(monkeypatch):
    print("fit of a bank with uneven weights")
    weights = [1.0, 2.1, 3.9, 8.2, 15.7, 32.3, 62.0]
    measure, calls = fake_bank(weights)
    monkeypatch.setattr(loop_parameters.dco, "measure", measure)
    fitted = loop_parameters.fit_oscillator("tt", 1, "unused")
    assert calls[0] == loop_parameters.dco.BIT_CODES
    assert fitted["runs"] == 9 and (0, 0) not in sum(calls, [])
    mean = sum(weights) / 127
    assert fitted["coarse_weights"] == pytest.approx([weight / mean for weight in weights], rel=1e-6)
    assert 20 <= fitted["needed"] <= 44
    parameters = loop_parameters.parameters_of(32, fitted, {"offset_s": 0, "history_s": 0, "window_s": 0},
                                               {"white": 0, "flicker": 0})
    for coarse in (0, fitted["coarse"] - 1, fitted["coarse"] + 1, 127):
        expected = measure("tt", 1, [(coarse, 0)], "unused")[(coarse, 0)]["frequency"]
        assert model.bank_frequency(parameters, coarse, 0) == pytest.approx(expected, rel=1e-9)


def test_fit_runs_code_zero_for_an_anchor_of_one_bit(monkeypatch):
    print("fit whose preset lands on code 64, a single bit")
    measure, calls = fake_bank([2.0 ** bit for bit in range(7)], fine_steps=5.0)
    monkeypatch.setattr(loop_parameters.dco, "TARGET", {1: measure("tt", 1, [(64, 32)], "")[(64, 32)]["frequency"]})
    monkeypatch.setattr(loop_parameters.dco, "measure", measure)
    calls.clear()
    fitted = loop_parameters.fit_oscillator("tt", 1, "unused")
    assert fitted["coarse"] == 64 and (0, 0) in calls[1]
    assert fitted["coarse_weights"] == pytest.approx(model.BINARY_WEIGHTS, rel=1e-6)


def test_fit_rejects_a_bit_that_lowers_the_frequency(monkeypatch):
    print("fit of a bank whose bit 3 lowers the frequency")
    measure, _ = fake_bank([1.0, 2.0, 4.0, -8.0, 16.0, 32.0, 64.0])
    monkeypatch.setattr(loop_parameters.dco, "measure", measure)
    with pytest.raises(loop_parameters.spice.SimulationError, match="raise the frequency"):
        loop_parameters.fit_oscillator("tt", 1, "unused")
