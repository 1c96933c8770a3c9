"""Detector bench measurement tests"""

import numpy as np
import pytest

from bluetank.bbpd import COLUMNS, cycles, decision_offset, read_wave, regeneration, window

PERIOD = 8e-9
LEVEL = 0.6


def square(time, edges, width=4e-9, rise=50e-12):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - width) / rise, 0, 1)
    return 1.2 * value


def early_wave(time, ref_edges, decisions, delays):
    """Early as it would follow each ref edge: a sharp step after its own delay."""
    value = np.zeros_like(time)
    for edge, decision, delay in zip(ref_edges, decisions, delays):
        value[time >= edge + delay] = 1.2 * decision
    return value


def bench_wave(fb_lead, decisions, delays):
    time = np.arange(0, 5.6 * PERIOD, 1e-12)
    ref_edges = [PERIOD * (k + 1) for k in range(5)]
    fb_edges = [edge - lead for edge, lead in zip(ref_edges, fb_lead)]
    early = early_wave(time, ref_edges, decisions, delays)
    return time, square(time, ref_edges), square(time, fb_edges), early


def test_cycles_reads_skew_sign_and_delay():
    print("checking skew, decision and delay on a made-up detector wave")
    time, ref, fb, early = bench_wave([500e-12, -500e-12, 20e-12, 500e-12, -7e-12],
                                      [1, 0, 1, 1, 0], [300e-12, 400e-12, 250e-12, 0, 600e-12])
    records = cycles(time, ref, fb, early, LEVEL)
    assert [r["skew"] for r in records] == pytest.approx([500e-12, -500e-12, 20e-12, 500e-12, -7e-12], abs=0.05e-12)
    assert [r["after"] for r in records] == [True, False, True, True, False]
    # delays count from the ref crossing, half the 50 ps edge after its start
    assert records[1]["delay"] == pytest.approx(375e-12, abs=2e-12)
    assert records[2]["delay"] == pytest.approx(225e-12, abs=2e-12)
    assert records[4]["delay"] == pytest.approx(575e-12, abs=2e-12)
    assert records[3]["delay"] is None
    assert all(r["held"] for r in records)


def test_cycles_flags_a_glitch():
    print("checking that a glitch within a cycle is caught")
    time, ref, fb, early = bench_wave([500e-12] * 5, [1, 1, 1, 1, 1], [300e-12] * 5)
    early[(time > 20e-9) & (time < 20.2e-9)] = 0.0
    records = cycles(time, ref, fb, early, LEVEL)
    assert not records[1]["held"]
    assert records[0]["held"] and records[2]["held"]


def test_cycles_needs_the_settle_time():
    print("checking that a run cut short raises")
    time, ref, fb, early = bench_wave([500e-12] * 5, [1] * 5, [300e-12] * 5)
    keep = time < 41e-9
    with pytest.raises(ValueError):
        cycles(time[keep], ref[keep], fb[keep], early[keep], LEVEL)


def test_cycles_needs_edges():
    print("checking that a flat ref raises")
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(ValueError):
        cycles(time, np.zeros_like(time), square(time, [8e-9]), np.zeros_like(time), LEVEL)


def test_offset_in_any_order():
    print("checking the offset bracket with the sweep sorted and reversed")
    skews = [-20, -5, -1, 0, 1, 2, 20]
    decisions = [0, 0, 0, 0, 1, 1, 1]
    assert decision_offset(skews, decisions) == (0.0, 1.0)
    assert decision_offset(skews[::-1], decisions[::-1]) == (0.0, 1.0)


def test_offset_sign_is_not_swapped():
    print("checking that a detector with its output inverted is refused")
    with pytest.raises(ValueError):
        decision_offset([-5, 0, 5], [1, 1, 0])


def test_offset_needs_one_step():
    print("checking sweeps with no step and with two steps")
    with pytest.raises(ValueError):
        decision_offset([-5, 0, 5], [1, 1, 1])
    with pytest.raises(ValueError):
        decision_offset([-5, -1, 0, 5], [0, 1, 0, 1])
    with pytest.raises(ValueError):
        decision_offset([0], [1])


def test_regeneration_recovers_tau():
    print("checking the log fit on a 20 ps latch")
    distances = np.array([1e-12, 1e-13, 1e-14, 1e-15])
    delays = 700e-12 - 20e-12 * np.log(distances / 1e-12)
    base, tau = regeneration(distances, delays)
    assert tau == pytest.approx(20e-12, rel=1e-6)
    assert base - tau * np.log(1e-12) == pytest.approx(700e-12, rel=1e-6)
    assert regeneration(distances[::-1], delays[::-1])[1] == pytest.approx(tau)


def test_regeneration_refuses_bad_input():
    print("checking a zero distance and a single point")
    with pytest.raises(ValueError):
        regeneration([0.0, 1e-12], [1e-9, 0.7e-9])
    with pytest.raises(ValueError):
        regeneration([1e-12], [0.7e-9])


def test_window_width():
    print("checking the window of a 20 ps latch against a 3 ns budget")
    base = 700e-12 - 20e-12 * np.log(1e-12)
    width = window(base, 20e-12, 3e-9)
    assert width == pytest.approx(2 * 1e-12 * np.exp(-2.3e-9 / 20e-12), rel=1e-6)
    assert window(base, 40e-12, 3e-9) > 1e6 * width
    with pytest.raises(ValueError):
        window(base, -20e-12, 3e-9)


def test_read_wave(tmp_path):
    print("checking the wrdata reader on a good, a short and a missing file")
    data = np.zeros((4, 2 * len(COLUMNS)))
    data[:, 0::2] = np.arange(4)[:, None]
    data[:, 5] = [0, 0, 1.2, 1.2]
    path = tmp_path / "wave.txt"
    np.savetxt(path, data)
    wave = read_wave(path)
    assert list(wave["early"]) == [0, 0, 1.2, 1.2]
    np.savetxt(path, data[:, :4])
    with pytest.raises(ValueError):
        read_wave(path)
    with pytest.raises(FileNotFoundError):
        read_wave(tmp_path / "none.txt")
