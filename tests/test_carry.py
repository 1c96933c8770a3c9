"""Coarse carry bench measurement"""

from pathlib import Path

import numpy as np
import pytest

from bluetank import carry, dco, spice

CASES = Path(__file__).parent / "cases"
OUTPUT_HZ = 2.0e9
STEP = 1e-12


def wave_of(frequency, shift=None, stop=None, skew=0.3e-12):
    """Differential output of a frequency profile, its edges moved late by shift(t), rises early by skew."""
    times, end = carry.schedule(1, [(63, 40), (64, 26), (63, 40)])
    time = np.arange(0.0, stop or end + 0.2e-9, STEP)
    phase = np.concatenate([[0.0], np.cumsum(frequency(time[:-1]) * STEP)])
    if shift is not None:
        phase -= shift(time) * OUTPUT_HZ
    swing = np.sin(2 * np.pi * phase + 0.3) + 2 * np.pi * OUTPUT_HZ * skew
    return {"time": time, "v(ip)": swing / 2, "v(in)": -swing / 2}, times


def test_carries_near_the_lock_code():
    print("carry choice around the lock code")
    assert carry.carries(64) == [63, 65]
    assert carry.carries(95) == [63, 93, 95]
    assert carry.carries(62) == [61, 63]
    assert carry.carries(0) == [1, 63]
    assert carry.carries(127) == [63, 125]
    with pytest.raises(ValueError):
        carry.carries(128)


def test_fine_move_rounds_the_step():
    print("fine units of a mean coarse step")
    assert carry.fine_move(6.8e6, 500e3) == 14
    assert carry.fine_move(6.7e6, 500e3) == 13
    with pytest.raises(ValueError):
        carry.fine_move(6.8e6, 0.0)
    with pytest.raises(ValueError):
        carry.fine_move(40e6, 500e3)


def test_segment_moves_fine_against_coarse():
    print("segment codes")
    assert carry.segment(63, 14) == [(63, 39), (64, 25), (63, 39)]
    assert carry.segment(63, 13) == [(63, 39), (64, 26), (63, 39)]


def test_drive_lines_step_only_the_changing_pins():
    print("drive lines of the 63/64 segment")
    codes = carry.segment(63, 14)
    times, _ = carry.schedule(1, codes)
    lines = carry.drive_lines(1, codes, times).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("vdrive_")}
    assert set(sources) == {f"vdrive_c{bit}" for bit in range(7)} | {f"vdrive_f{unit}" for unit in range(25, 39)}
    c6 = sources["vdrive_c6"]
    assert c6.startswith("vdrive_c6 drive_c6 0 pwl(0 0 ")
    assert f"{times[1]:.6e} 0 {times[1] + 50e-12:.6e} {{vdd}}" in c6
    assert f"{times[2]:.6e} {{vdd}} {times[2] + 50e-12:.6e} 0" in c6
    c0 = sources["vdrive_c0"]
    assert c0.startswith("vdrive_c0 drive_c0 0 pwl(0 {vdd} ")
    assert "xrc6 c6 drive_c6 vss rppd w=1u l=3u" in lines
    assert "xrf24 f24 vdd vss rppd w=1u l=3u" in lines
    assert "xrf39 f39 vss vss rppd w=1u l=3u" in lines
    assert "xrband band vdd vss rppd w=1u l=3u" in lines
    assert len([line for line in lines if line.startswith("xr")]) == 2 + 7 + 64


def test_deck_keeps_the_title_and_steps_at_the_tank():
    print("deck text for one step in 4G and 3G")
    codes = carry.segment(63, 14)[:2]
    for band, step in ((1, "5.0000e-12"), (0, "6.6667e-12")):
        text = carry.deck("head.spice", "cells.spice", band, codes)
        lines = text.splitlines()
        assert lines[0].startswith(carry.DECK.read_text().splitlines()[0])
        assert f".param tstep={step} " in text
        assert ".include head.spice" in lines[1]
        assert "vdrive_c6 drive_c6 0 pwl(" in text
    _, stop = carry.schedule(1, codes)
    assert stop == pytest.approx((5 + 3 + 8 + 5) * 0.5e-9)


def test_instant_frequency_change_is_no_hit():
    print("clean frequency change at the code edge")
    wave, times = wave_of(lambda time: np.where(time < times_code(), OUTPUT_HZ, OUTPUT_HZ * 1.01))
    results = carry.judge_run(wave, 1, carry.segment(63, 14))
    first = results["63/39>64/25"]
    assert abs(first["hit"]) < 0.05e-12
    assert first["half_after"] == pytest.approx(first["half_before"] / 1.01, rel=1e-5)


def times_code():
    times, _ = carry.schedule(1, carry.segment(63, 14))
    return times[1] + carry.EDGE / 2


def test_phase_step_reads_its_size_and_sign():
    print("phase steps of +40 and -25 ps")
    code = times_code()
    for size in (40e-12, -25e-12):
        wave, _ = wave_of(lambda time: np.full(time.shape, OUTPUT_HZ),
                          shift=lambda time: size * np.clip((time - code - 0.6e-9) / 0.1e-9, 0.0, 1.0))
        result = carry.judge_run(wave, 1, carry.segment(63, 14))["63/39>64/25"]
        assert result["hit"] == pytest.approx(size, rel=0.02)
        assert result["final"] == pytest.approx(size, rel=0.02)
        assert result["hit_time"] > 0.6e-9


def test_decaying_frequency_excess_reads_its_phase():
    print("frequency excess of 5% decaying over 0.5 ns")
    code = times_code()
    excess, decay = 0.05, 0.5e-9

    def frequency(time):
        after = np.clip(time - code, 0.0, None)
        return OUTPUT_HZ * (1 + np.where(time > code, excess * np.exp(-after / decay), 0.0))

    wave, _ = wave_of(frequency)
    result = carry.judge_run(wave, 1, carry.segment(63, 14))["63/39>64/25"]
    # a fast oscillator puts its edges early
    assert result["hit"] == pytest.approx(-excess * decay, rel=0.03)
    assert 1.2e-9 < result["settle"] < 2.0e-9
    assert result["tail"] < carry.MAX_TAIL_PS * 1e-12


def test_frequency_pulse_reads_its_size_and_length():
    print("frequency 2% high for 2 ns")
    code = times_code()

    def frequency(time):
        return OUTPUT_HZ * (1 + np.where((time > code) & (time < code + 2e-9), 0.02, 0.0))

    wave, _ = wave_of(frequency)
    result = carry.judge_run(wave, 1, carry.segment(63, 14))["63/39>64/25"]
    assert result["hit"] == pytest.approx(-40e-12, rel=0.03)
    assert result["peak_frequency_error"] == pytest.approx(0.02, rel=0.03)
    assert 1.7e-9 < result["settle"] < 2.1e-9


def test_unsettled_tail_is_flagged():
    print("tail still moving at the end of the hold")
    code = times_code()

    def frequency(time):
        after = np.clip(time - code, 0.0, None)
        return OUTPUT_HZ * (1 + np.where(time > code, 0.01 * np.exp(-after / 20e-9), 0.0))

    wave, _ = wave_of(frequency)
    result = carry.judge_run(wave, 1, carry.segment(63, 14))["63/39>64/25"]
    assert result["tail"] > carry.MAX_TAIL_PS * 1e-12


def test_glitch_in_a_fit_window_fails():
    print("an edge 5 ps off in the window before the step")
    code = times_code()
    wave, _ = wave_of(lambda time: np.full(time.shape, OUTPUT_HZ),
                      shift=lambda time: np.where(np.abs(time - (code - 0.6e-9)) < 0.1e-9, 5e-12, 0.0))
    with pytest.raises(ValueError, match="leaves the fitted line"):
        carry.judge_run(wave, 1, carry.segment(63, 14))


def test_worst_step_in_both_orders():
    print("worst step either way round")
    small, large = {"hit": 12e-12}, {"hit": -30e-12}
    assert carry.worst_step({"a": small, "b": large}) == ("b", 30e-12)
    assert carry.worst_step({"b": large, "a": small}) == ("b", 30e-12)
    assert carry.worst_step({"a": {"hit": 30e-12}, "b": {"hit": -12e-12}}) == ("a", 30e-12)
    with pytest.raises(ValueError):
        carry.worst_step({})


def test_missing_or_garbled_wave_fails(tmp_path):
    print("missing, garbled and short waves")
    with pytest.raises(spice.SimulationError):
        dco.read_wave(tmp_path / "carry.txt")
    with pytest.raises(spice.SimulationError):
        dco.read_wave(CASES / "carry_garbled.txt")
    wave = dco.read_wave(CASES / "carry_no_output.txt")
    with pytest.raises(spice.SimulationError):
        carry.output_edges(wave)
    code = times_code()
    wave, _ = wave_of(lambda time: np.full(time.shape, OUTPUT_HZ), stop=code + 1e-9)
    with pytest.raises(ValueError):
        carry.judge_run(wave, 1, carry.segment(63, 14))


def test_failed_run_log_fails():
    print("failed ngspice log")
    log = (CASES / "carry_failed.log").read_text()
    assert spice.log_problems(log)
