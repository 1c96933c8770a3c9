"""Corner loop bench"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bluetank import loop, loop_bench, spice
from bluetank.loop import LoopSetup, first_feedback_edge
from bluetank.loopmeasure import phase_errors
from bluetank.measure import crossings
from bluetank.loop_bench import (RESET_HIGH, aim_record, aimed_window, behaviour, fit_preset, held_control, main,
                                 loop_deck_preset,
                                 preset_codes, start_steps, warm_reference)
from bluetank.spice import SimulationError

CASES = Path(__file__).parent / "cases"

FITTED = {"coarse": 71, "frequency_hz": 3.9832e9, "fine_gain_hz": 572.5e3, "coarse_step_hz": 6.8e6,
          "needed": 29.34}


def test_behaviour_takes_the_mode_and_the_middle_of_the_bank():
    high = behaviour(FITTED, 32)
    assert float(high["f4g"]) == pytest.approx(3.9832e9 + 32 * 572.5e3)
    assert float(high["kf4"]) == pytest.approx(572.5e3)
    assert high["cref"] == 71
    low = behaviour(FITTED, 24)
    assert "f3g" in low and "kf3" in low and "f4g" not in low


def test_presets_split_the_fine_code():
    setup = preset_codes(LoopSetup(), FITTED)
    assert (setup.coarse, setup.fine_integer) == (71, 29)
    assert setup.fine_fraction == round(0.34 * 4096)


@pytest.mark.parametrize("argv, fault", [(["--corner", "nokit"], "nokit"), (["--ndiv", "16"], "16"),
                                         (["--ndiv", "thirty"], "thirty")])
def test_bad_input_ends_with_one_line(argv, fault, capsys):
    print(f"loop bench with {argv}")
    assert main(argv) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and fault in error[0]


def test_command_line_refuses_an_unknown_corner():
    result = subprocess.run([sys.executable, "-m", "bluetank.loop_bench", "--corner", "nokit"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr and "nokit" in result.stderr


def edge_waves(release, feedback):
    time = np.linspace(0, 40e-9, 40001)
    reference = np.where((time - 2e-9) % 8e-9 < 4e-9, 1.2, 0.0)
    reference[time < 2e-9] = 0.0
    waves = {"time": time, "v(ref)": reference, "v(div_rst_n)": np.where(time > release, 1.2, 0.0)}
    waves["v(fb)"] = np.where((time > feedback) & (time < feedback + 2e-9), 1.2, 0.0)
    return waves


@pytest.mark.parametrize("feedback, first, error", [(26.25e-9, 3, 0.25e-9), (25.6e-9, 3, -0.4e-9),
                                                    (33.9e-9, 4, -0.1e-9)])
def test_start_error_pairs_the_first_feedback_edge_with_its_reference_edge(feedback, first, error):
    print(f"feedback edge at {feedback * 1e9:.2f} ns")
    found = first_feedback_edge(edge_waves(19e-9, feedback), 1.2)
    assert found[0] == first
    assert found[1] == pytest.approx(error, abs=2e-12)


def test_start_error_skips_feedback_edges_ahead_of_the_release():
    waves = edge_waves(19e-9, 26.25e-9)
    waves["v(fb)"] = waves["v(fb)"] + np.where((waves["time"] > 10e-9) & (waves["time"] < 12e-9), 1.2, 0.0)
    assert first_feedback_edge(waves, 1.2)[0] == 3


@pytest.mark.parametrize("garble", ["no release", "no feedback", "feedback far from the reference", "no reference"])
def test_start_error_fails_on_garbled_runs(garble):
    print(f"garbled run: {garble}")
    waves = edge_waves(19e-9, 26.25e-9)
    if garble == "no release":
        waves["v(div_rst_n)"] = np.zeros_like(waves["time"])
    elif garble == "no feedback":
        waves = edge_waves(19e-9, 60e-9)
    elif garble == "feedback far from the reference":
        waves["v(ref)"] = np.where(waves["time"] < 2.5e-9, 1.2, 0.0) * (waves["time"] > 2e-9)
    else:
        waves["v(ref)"] = np.zeros_like(waves["time"])
    with pytest.raises(SimulationError):
        first_feedback_edge(waves, 1.2)


def start_waves(steps):
    time = np.linspace(0, 2e-9, 401)
    waves = {"time": time, "v(band)": np.full(time.size, 1.2), "v(c0)": np.zeros(time.size),
             "fine_code": np.full(time.size, 32 * 1.2)}
    for name, (before, after) in steps.items():
        waves[name] = np.where(time < 50e-12, before, after)
    return waves


@pytest.mark.parametrize("steps, stepped", [
    ({}, []),
    ({"v(band)": (0.0, 1.2)}, ["v(band)"]),
    ({"v(band)": (1.2, 0.0)}, ["v(band)"]),
    ({"v(c0)": (1.2, 0.0), "v(band)": (0.0, 1.2)}, ["v(band)", "v(c0)"]),
    ({"fine_code": (0.0, 32 * 1.2)}, ["fine_code"]),
    ({"fine_code": (32 * 1.2, 31 * 1.2)}, ["fine_code"]),
    ({"v(band)": (0.55, 0.65)}, []),
])
def test_start_steps_names_every_line_that_moved(steps, stepped):
    print(f"steps {steps}")
    assert start_steps(start_waves(steps), ["v(band)", "v(c0)", "fine_code"], 1.2) == stepped


def test_start_steps_keeps_the_order_of_the_names():
    waves = start_waves({"v(c0)": (1.2, 0.0), "v(band)": (0.0, 1.2)})
    assert start_steps(waves, ["v(c0)", "v(band)"], 1.2) == ["v(c0)", "v(band)"]


@pytest.mark.parametrize("garble", ["no time", "short", "late start", "missing line", "not a number"])
def test_start_steps_fails_on_garbled_runs(garble):
    print(f"garbled run: {garble}")
    waves = start_waves({})
    if garble == "no time":
        del waves["time"]
    elif garble == "short":
        waves = {name: value[:20] for name, value in waves.items()}
    elif garble == "late start":
        waves["time"] = waves["time"] + 1e-9
    elif garble == "missing line":
        del waves["v(c0)"]
    else:
        waves["v(band)"][0] = np.nan
    with pytest.raises(SimulationError):
        start_steps(waves, ["v(band)", "v(c0)", "fine_code"], 1.2)


def test_deck_holds_the_reset_levels_through_the_operating_point():
    paths = ("/run/loop.vvp", "/run/h.spice", "/run/n.spice")
    text = loop.deck(LoopSetup(reset_high=RESET_HIGH, tank_start=0.02), *paths)
    print("deck with reset levels written")
    assert "aresetband [band_l reset_d] band_d reset_or" in text
    assert "aresetf31 [f31_l reset_d] f31_d reset_or" in text
    assert "aresetf32 [f32_l resetlow_d] f32_d reset_or" in text
    assert ".ic v(xpll.p)={vcc+0.02} v(xpll.n)={vcc-0.02}" in text
    plain = loop.deck(LoopSetup(), *paths)
    assert "reset_or" not in plain and "{vcc+0.05}" in plain
    with pytest.raises(ValueError):
        loop.deck(LoopSetup(reset_high=("bands",)), *paths)


# Warm-start reference

def pwl_pairs(line):
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return np.array([float(value) for value in body]).reshape(-1, 2)


def test_warm_reference_runs_short_cycles_up_to_the_sequencer():
    setup = LoopSetup(stop=60e-9, reference_jitter=0.0)
    line, points, rises, falls = warm_reference(setup, 1.2)
    print(f"source rises {np.round(rises[:9] * 1e9, 3)} ns")
    assert rises[:6] == pytest.approx(np.arange(6) * 2e-9 + 2e-9, abs=1e-15)
    assert falls[:6] == pytest.approx(rises[:6] + 1e-9, abs=1e-15)
    assert rises[6:9] == pytest.approx([14e-9, 22e-9, 30e-9], abs=1e-15)
    assert falls[6:9] == pytest.approx([18e-9, 26e-9, 34e-9], abs=1e-15)
    assert rises[-1] > setup.stop
    assert line.startswith("vreference refsource 0 pwl(")


def test_warm_reference_line_holds_every_point_in_order():
    setup = LoopSetup(stop=60e-9, reference_jitter=0.45e-12, seed=3)
    line, points, rises, falls = warm_reference(setup, 1.2)
    pairs = pwl_pairs(line)
    print(f"{len(pairs)} PWL points")
    assert len(pairs) == len(points) == 1 + 4 * len(rises)
    assert np.all(np.diff(pairs[:, 0]) > 0)
    assert set(pairs[:, 1]) == {0.0, 1.2}
    assert pairs[1::4, 0] == pytest.approx(rises, abs=1e-17)
    assert pairs[3::4, 0] == pytest.approx(falls, abs=1e-17)
    assert [cycle for _, _, cycle in points[1:5]] == [0] * 4 and points[0][2] == -1


def test_warm_reference_jitters_only_the_whole_cycles():
    quiet = warm_reference(LoopSetup(stop=200e-9, reference_jitter=0.0), 1.2)
    noisy = warm_reference(LoopSetup(stop=200e-9, reference_jitter=1e-12, seed=1), 1.2)
    again = warm_reference(LoopSetup(stop=200e-9, reference_jitter=1e-12, seed=1), 1.2)
    other = warm_reference(LoopSetup(stop=200e-9, reference_jitter=1e-12, seed=2), 1.2)
    drift = noisy[2] - quiet[2]
    print(f"rms jitter of the whole cycles {np.std(drift[6:]) * 1e12:.2f} ps")
    assert np.all(drift[:6] == 0)
    assert 0.5e-12 < np.std(drift[6:]) < 2e-12
    assert np.array_equal(noisy[2], again[2]) and not np.array_equal(noisy[2], other[2])


def test_warm_reference_releases_at_the_same_edge_in_both_modes():
    for ndiv in (32, 24):
        rises = warm_reference(LoopSetup(ndiv=ndiv, stop=40e-9), 1.2)[2]
        print(f"ndiv {ndiv}: edge 7 at {rises[7] * 1e9:.1f} ns")
        assert rises[7] == pytest.approx(22e-9, abs=1e-15)


# Aim and step records

AIM_LOG = (CASES / "loop_bench_aim.log").read_text()


def test_aim_record_reads_both_lines():
    record = aim_record(AIM_LOG)
    print(f"aim record {record}")
    assert record["cycle"] == 9 and isinstance(record["cycle"], int)
    assert record["released"] == pytest.approx(26.1234e-9)
    assert record["first"] == pytest.approx(34.321e-9)
    assert record["shift"] == pytest.approx(-123.456e-12)
    assert record["feedback"] == pytest.approx(8.00123e-9)
    assert (record["error_before"], record["error_end"], record["step"]) == pytest.approx((18e-12, 11e-12, 24e-12))


@pytest.mark.parametrize("garble", ["no aim", "no step", "two aims", "two steps", "word", "half cycle",
                                    "cycle zero", "empty"])
def test_aim_record_fails_on_garbled_logs(garble):
    print(f"garbled log: {garble}")
    aim = next(line for line in AIM_LOG.splitlines() if line.startswith("aim:"))
    step = next(line for line in AIM_LOG.splitlines() if line.startswith("step:"))
    text = {"no aim": step, "no step": aim, "two aims": "\n".join([aim, aim, step]),
            "two steps": "\n".join([aim, step, step]), "word": AIM_LOG.replace("2.40000E-11", "$&stepsize"),
            "half cycle": AIM_LOG.replace("cycle 9", "cycle 9.5"), "cycle zero": AIM_LOG.replace("cycle 9", "cycle 0"),
            "empty": ""}[garble]
    with pytest.raises(SimulationError):
        aim_record(text)


def test_aim_record_case_file_fails():
    text = (CASES / "loop_bench_unmeasured.log").read_text()
    with pytest.raises(SimulationError):
        aim_record(text)


# Aimed window

def square(time, edges, start):
    """A 1.2 V square wave with 20 ps linear edges that toggles at each of the given times."""
    corners, levels, level = [time[0]], [start], start
    for edge in sorted(edges):
        corners += [edge - 10e-12, edge + 10e-12]
        levels += [level, 1.2 - level]
        level = 1.2 - level
    corners.append(time[-1])
    levels.append(level)
    return np.interp(time, corners, levels)


def window_waves(falls, rises, feedback, release, codes, driver=100e-12, stop=None):
    """Detector-side waves: ref rises one driver delay after each falling source edge."""
    stop = stop if stop is not None else falls[-1] + 6e-9
    time = np.arange(0, stop, 2e-12)
    reference = square(time, [edge + driver for pair in zip(rises, falls) for edge in pair], 1.2)
    fb = square(time, [edge for rise in feedback for edge in (rise, rise + 2e-9)], 0.0)
    code = np.zeros(time.size)
    for edge, value in zip(falls + driver + 1e-9, codes):
        code[time >= edge] = value * 1.2
    return {"time": time, "v(ref)": reference, "v(fb)": fb,
            "v(div_rst_n)": square(time, [release], 0.0), "fine_code": code}


def aimed_case(shift=-0.3e-9):
    _, _, rises, falls = warm_reference(LoopSetup(stop=150e-9), 1.2)
    rises, falls = rises.copy(), falls.copy()
    rises[9:] += shift
    falls[9:] += shift
    detector = falls + 100e-12
    errors = np.array([20, 15, 11, 8, 6, -20, -14, -9, -5, -2]) * 1e-12
    feedback = list(detector[7:9] + 40e-12) + list(detector[9:19] + errors)
    codes = [36] * 9 + [36, 37, 38, 38, 39, 39, 38, 37, 37, 36] + [36] * 5
    aim = {"cycle": 9, "shift": shift}
    return window_waves(falls, rises, feedback, falls[7] + 150e-12, codes), aim, falls, errors


def test_aimed_window_reads_the_ten_aimed_cycles():
    waves, aim, falls, errors = aimed_case()
    found = aimed_window(waves, aim, falls, 7, 1.2)
    print(f"errors {np.round(found['errors'] * 1e12, 2)} ps, codes {found['fine_codes']}")
    assert found["errors"] == pytest.approx(errors, abs=0.05e-12)
    assert list(found["fine_codes"]) == [36, 37, 38, 38, 39, 39, 38, 37, 37, 36]
    assert found["reference_edges"].size == 10
    assert found["reference_edges"][0] == pytest.approx(falls[9] + 100e-12, abs=2e-12)


@pytest.mark.parametrize("garble", ["aim at the release", "aim past the end", "late release", "no release",
                                    "shift mismatch", "short run"])
def test_aimed_window_fails_on_garbled_runs(garble):
    print(f"garbled run: {garble}")
    waves, aim, falls, _ = aimed_case()
    if garble == "aim at the release":
        aim = dict(aim, cycle=7)
    elif garble == "aim past the end":
        aim = dict(aim, cycle=len(falls) - 5)
    elif garble == "late release":
        waves["v(div_rst_n)"] = np.where(waves["time"] > falls[8] + 4.2e-9, 1.2, 0.0)
    elif garble == "no release":
        waves["v(div_rst_n)"] = np.zeros_like(waves["time"])
    elif garble == "shift mismatch":
        aim = dict(aim, shift=+2.3e-9)
    else:
        keep = waves["time"] < falls[18] + 1e-9
        waves = {name: value[keep] for name, value in waves.items()}
    with pytest.raises(SimulationError):
        aimed_window(waves, aim, falls, 7, 1.2)


# Oscillator fit

def stub_oscillator(monkeypatch, offset=0.0, coarse_gain=1.0, fine_gain=576e3):
    """An oscillator whose 1/f^2 falls linearly with the coarse code, plus a linear fine gain.

    Codes between the two coarse probes behave as if offset codes higher.
    """
    target = 4.0e9
    base = 1 / target ** 2
    slope = coarse_gain * 2.15e-22
    calls = []

    def frequency(coarse, fine):
        shifted = coarse + (offset if coarse not in (64, 96) else 0.0)
        return 1 / math.sqrt(base - slope * (shifted - 70.6)) + fine_gain * (fine - 32)

    def measure(corner, band, codes, workdir):
        calls.append(list(codes))
        return {code: {"frequency": frequency(*code)} for code in codes}

    monkeypatch.setattr(loop_bench, "measure", measure)
    return frequency, calls


def test_fit_preset_puts_the_target_in_the_middle_of_the_bank(monkeypatch):
    frequency, calls = stub_oscillator(monkeypatch)
    fitted = fit_preset("tt", 1, "/nowhere")
    print(f"fit {fitted}, runs {calls}")
    assert fitted["coarse"] == 71 and fitted["runs"] == 4
    assert calls == [[(64, 32), (96, 32)], [(71, 16), (71, 48)]]
    assert fitted["fine_gain_hz"] == pytest.approx(576e3, rel=1e-9)
    assert fitted["frequency_hz"] == pytest.approx(frequency(71, 0), rel=1e-12)
    assert fitted["needed"] == pytest.approx(32 + (4.0e9 - frequency(71, 32)) / 576e3, abs=1e-6)
    assert fitted["coarse_step_hz"] == pytest.approx(frequency(72, 32) - frequency(71, 32), rel=1e-6)
    assert 20 < fitted["needed"] < 30


def test_fit_preset_moves_the_coarse_code_towards_the_target(monkeypatch):
    frequency, calls = stub_oscillator(monkeypatch, offset=2.0)
    fitted = fit_preset("tt", 1, "/nowhere")
    print(f"fit {fitted}, runs {calls}")
    assert fitted["coarse"] == 70 and fitted["runs"] == 6
    assert calls[-1] == [(70, 16), (70, 48)]
    assert fitted["needed"] == pytest.approx(32 + (4.0e9 - frequency(70, 32)) / 576e3, abs=1e-6)


@pytest.mark.parametrize("fault, settings", [("coarse bank lowers the frequency", {"coarse_gain": -1.0}),
                                             ("fine bank lowers the frequency", {"fine_gain": -576e3}),
                                             ("target out of reach", {"offset": 9.0})])
def test_fit_preset_fails_on_a_wrong_oscillator(monkeypatch, fault, settings):
    print(f"stub: {fault}")
    stub_oscillator(monkeypatch, **settings)
    with pytest.raises(SimulationError):
        fit_preset("tt", 1, "/nowhere")


def stub_loop_deck(monkeypatch, offset_units):
    """A loop deck whose oscillator runs offset_units fine units above the oscillator bench's chord."""
    runs = []

    def oscillator_frequency(setup, workdir, coarse, fine):
        runs.append((coarse, fine))
        return 3.99e9 + (fine + offset_units) * 500e3

    monkeypatch.setattr(loop_bench, "oscillator_frequency", oscillator_frequency)
    return runs


@pytest.mark.parametrize("offset_units", [-6.7, +3.0])
def test_loop_deck_preset_moves_the_preset_against_the_deck_offset(monkeypatch, offset_units):
    runs = stub_loop_deck(monkeypatch, offset_units)
    fitted = {"coarse": 73, "frequency_hz": 3.99e9, "fine_gain_hz": 500e3, "coarse_step_hz": 6e6,
              "needed": 20.4, "runs": 4}
    moved = loop_deck_preset(LoopSetup(ndiv=32), fitted, "/nowhere")
    print(f"deck offset {offset_units:+.1f} units: {moved}")
    assert runs == [(73, 20)]
    assert moved["needed"] == pytest.approx(20.0 - offset_units, abs=1e-9)
    assert moved["bench_offset_units"] == pytest.approx(offset_units, abs=1e-9)
    assert moved["frequency_hz"] == pytest.approx(3.99e9 + offset_units * 500e3, rel=1e-12)
    assert moved["fine_gain_hz"] == 500e3 and moved["coarse"] == 73


def test_loop_deck_preset_fails_at_the_end_of_the_bank(monkeypatch):
    stub_loop_deck(monkeypatch, -45.0)
    fitted = {"coarse": 73, "frequency_hz": 3.99e9, "fine_gain_hz": 500e3, "coarse_step_hz": 6e6,
              "needed": 20.0, "runs": 4}
    with pytest.raises(SimulationError):
        loop_deck_preset(LoopSetup(ndiv=32), fitted, "/nowhere")


# Held-flag control, run in ngspice on a made-up flag

def held_run(tmp_path, flag):
    setup = LoopSetup(stop=600e-9)
    deck = "\n".join(["held flag", f"vlock lock 0 pwl({flag})", "rlock lock 0 1k", ".control"]
                     + held_control(setup, 20e-12, 0.6)
                     + ["let last = time[length(time) - 1]", "echo \"last = $&last\"", "quit", ".endc", ".end"])
    return spice.run(deck + "\n", tmp_path / "held")["last"]


@pytest.mark.parametrize("flag, end", [
    ("0 0 100n 0 100.05n 1.2", 100e-9 + 16.5 * 8e-9),
    ("0 0 100n 0 100.05n 1.2 150n 1.2 150.05n 0 200n 0 200.05n 1.2", 100e-9 + 33 * 8e-9),
    ("0 0 700n 0", 600e-9),
    ("0 0 550n 0 550.05n 1.2", 600e-9 - 40e-12),
])
def test_held_control_ends_once_the_flag_has_held(tmp_path, flag, end):
    print(f"flag {flag}")
    assert held_run(tmp_path, flag) == pytest.approx(end, abs=0.1e-9)


# Aim control, run in ngspice on a free-running made-up divider

def aimed_run(tmp_path, feedback_period, first_feedback):
    """Reference, feedback and tank on ideal sources; returns the record and the edges at ref and fb."""
    setup = LoopSetup(stop=142e-9)
    line, points, rises, falls = warm_reference(setup, 1.2)
    tank = 32 / feedback_period
    deck = "\n".join([
        "aim check",
        line,
        "bref ref 0 v=0.6-0.6*tanh(5*(v(refsource)-0.6))",
        "vrelease div_rst_n 0 pwl(0 0 26.1n 0 26.15n 1.2)",
        f"vfb fb 0 pulse(0 1.2 {first_feedback - 10e-12:.6e} 20p 20p 2n {feedback_period:.6e})",
        ".subckt tank ground",
        f"vp p ground sin(0.9 0.3 {tank:.6e})",
        f"vn n ground sin(0.9 -0.3 {tank:.6e})",
        ".ends",
        "xpll 0 tank",
        ".control"]
        + loop_bench.aim_control(setup, points, rises, falls, 1.2, 5e-12, setup.stop)
        + ["wrdata waves.txt v(ref) v(fb)", "quit", ".endc", ".end"])
    spice.run(deck + "\n", tmp_path / "aim")
    record = aim_record((tmp_path / "aim" / "run.log").read_text())
    with open(tmp_path / "aim" / "waves.txt") as handle:
        data = np.loadtxt(handle)
    time = data[:, 0]
    reference = crossings(time, data[:, 1], 0.6, "rise")
    feedback = crossings(time, data[:, 3], 0.6, "rise")
    return record, reference, feedback, falls


@pytest.mark.parametrize("drift, natural, cycle", [(2e-12, 34.4e-9, 9), (-3e-12, 34.4e-9, 9),
                                                   (2e-12, 30.5e-9, 9), (2e-12, 33.9e-9, 9),
                                                   (-3e-12, 33.9e-9, 9), (2e-12, 38.5e-9, 10)])
def test_aim_control_starts_against_the_natural_error_and_steps_back(tmp_path, drift, natural, cycle):
    record, reference, feedback, falls = aimed_run(tmp_path, 8e-9 + drift, natural)
    first = record["cycle"]
    every = phase_errors(reference, feedback, 8e-9)
    errors = every[first:first + 10]
    print(f"feedback period 8 ns {drift * 1e12:+.0f} ps: aimed cycle {first}, errors {np.round(errors * 1e12, 2)} ps, "
          f"cycle before {every[first - 1] * 1e12:+.1f} ps")
    assert first == cycle
    assert record["feedback"] == pytest.approx(8e-9 + drift, abs=0.05e-12)
    # The aimed edge's natural error is the shift plus the error it was moved to, as the detector
    # sees it within half a period
    natural = record["shift"] + errors[0]
    side = -np.sign(natural - 8e-9 * np.round(natural / 8e-9))
    assert side != 0
    assert errors[0] == pytest.approx(side * 20e-12, abs=0.3e-12)
    assert np.diff(errors[:5]) == pytest.approx(np.full(4, drift), abs=0.3e-12)
    assert errors[5] == pytest.approx(-side * 20e-12, abs=0.3e-12)
    assert record["step"] == pytest.approx(side * 40e-12 + 5 * drift, abs=0.3e-12)


# Frozen netlist

def test_freeze_netlist_copies_the_wrappers_and_the_deck_reads_the_copies(tmp_path, monkeypatch):
    # Set, then clear, so that the test's undo also clears what freeze_netlist sets
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", loop.WRAPPER_FOLDER):
        monkeypatch.setenv(name, "")
        monkeypatch.delenv(name)
    # the drawn divider's extraction, which make layout writes and unit tests run without
    extraction = tmp_path / "qdiv_merged.spice"
    extraction.write_text("* qdiv, extracted\n.subckt qdiv vdd vss\n.ends qdiv\n")
    monkeypatch.setitem(spice.DRAWN, "qdiv", extraction)
    loop.freeze_netlist(tmp_path, "tt")
    folder = tmp_path / "netlist"
    for name in loop.WRAPPERS:
        assert (folder / name).read_text() == (spice.ROOT / "blocks" / name).read_text()
    setup = LoopSetup(logic="held")
    text = loop.deck(setup, None, folder / "header.spice", folder / "cells.spice", loop.HELD_SAVED)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    print(f"includes {includes}")
    assert str(folder / "dco.sp") in includes and str(folder / "pll_analog.sp") in includes
    assert not any(path.startswith(str(spice.ROOT / "blocks")) for path in includes)
