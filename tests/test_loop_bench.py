"""Corner loop bench"""

import subprocess
import sys

import pytest

from bluetank import loop
from bluetank.loop import LoopSetup
import numpy as np

from bluetank.loop import first_feedback_edge
from bluetank.loop_bench import RESET_HIGH, behaviour, main, preset_codes, start_steps
from bluetank.spice import SimulationError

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
