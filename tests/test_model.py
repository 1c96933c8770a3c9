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
