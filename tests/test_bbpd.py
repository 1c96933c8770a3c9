"""Detector bench measurement tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from bluetank import bbpd
from bluetank.bbpd import (COLUMNS, check, cycles, read_wave, regeneration, searches, summarize, supply_power,
                           threshold, window)

PERIOD = 8e-9
LEVEL = 0.6
CASES = Path(__file__).parent / "cases"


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


def bench_wave(fb_lag, decisions, delays):
    time = np.arange(0, 5.6 * PERIOD, 1e-12)
    ref_edges = [PERIOD * (k + 1) for k in range(5)]
    fb_edges = [edge + lag for edge, lag in zip(ref_edges, fb_lag)]
    early = early_wave(time, ref_edges, decisions, delays)
    return time, square(time, ref_edges), square(time, fb_edges), early


def detector(lag, prior, offset, history, tau=20e-12, base=700e-12):
    """A model detector: early below its threshold, which the previous decision moves by the history."""
    limit = offset + (0.5 if prior == "early" else -0.5) * history
    after = lag < limit
    distance = max(abs(lag - limit), 1e-18)
    delay = base - tau * np.log(distance / 1e-12)
    changed = after != (prior == "early")
    return {"lag": lag, "after": bool(after), "delay": float(delay) if changed else None}


def searched(offset, history, tau=20e-12, start=0.0):
    """Test points and set-cycle records as the deck's search would give them around the model detector."""
    lags = {"late": start, "early": start}
    points, others = [], []
    for search in range(bbpd.SEARCHES):
        point = {}
        for prior, set_lag in (("late", 100e-12), ("early", -100e-12)):
            before = "late" if prior == "early" else "early"
            others.append(dict(detector(set_lag, before, offset, history, tau), role=f"set_{prior}"))
            record = detector(lags[prior], prior, offset, history, tau)
            lags[prior] += bbpd.FIRST_STEP * bbpd.RATIO ** search * (1 if record["after"] else -1)
            point[prior] = record
        points.append(point)
    return points, others


def search_wave(offset, history, skew=-1.5e-12, start=0.0, step=5e-12, flush_glitch=False):
    """A whole bench wave around the model detector: the flush, the calibration cycle, then the searches."""
    lags, decisions, delays = [skew], [True], [700e-12]
    chains = {"late": start, "early": start}
    for search in range(bbpd.SEARCHES):
        for prior, set_lag in (("late", 100e-12), ("early", -100e-12)):
            for lag in (set_lag, chains[prior]):
                previous = "early" if decisions[-1] else "late"
                record = detector(lag, previous, offset, history)
                lags.append(lag)
                decisions.append(record["after"])
                delays.append(record["delay"] or 700e-12)
            chains[prior] += bbpd.FIRST_STEP * bbpd.RATIO ** search * (1 if decisions[-1] else -1)
    ref_edges = [PERIOD * (k + 1) for k in range(len(lags))]
    time = np.arange(0, ref_edges[-1] + 4.2e-9, step)
    fb_edges = [edge + lag for edge, lag in zip(ref_edges, lags)]
    flush = 0.2e-9
    early = early_wave(time, [flush] + ref_edges, [False] + decisions, [700e-12] + delays)
    if flush_glitch:
        early[(time > flush + 230e-12) & (time < flush + 840e-12)] = 1.2
    wave = {"time": time, "ref": square(time, [flush] + ref_edges), "fb": square(time, fb_edges),
            "early": early,
            "supply": np.full_like(time, -0.5e-3), "ground": np.zeros_like(time)}
    return wave


def test_cycles_reads_lag_sign_and_delay():
    print("checking lag, decision and delay on a made-up detector wave")
    lags = [-500e-12, 500e-12, 20e-12, -500e-12, -7e-12]
    time, ref, fb, early = bench_wave(lags, [1, 0, 0, 1, 1], [300e-12, 400e-12, 250e-12, 600e-12, 0])
    records = cycles(time, ref, fb, early, LEVEL)
    assert [r["lag"] for r in records] == pytest.approx(lags, abs=0.05e-12)
    assert [r["after"] for r in records] == [True, False, False, True, True]
    # delays count from the ref crossing, half the 50 ps edge after its start
    assert records[1]["delay"] == pytest.approx(375e-12, abs=2e-12)
    assert records[3]["delay"] == pytest.approx(575e-12, abs=2e-12)
    assert records[2]["delay"] is None and records[4]["delay"] is None
    assert all(r["held"] for r in records)


def test_swapped_inputs_read_the_opposite_lag():
    print("checking that fb and ref swapped read with the opposite sign")
    lags = [-500e-12, 500e-12, 3e-12, -500e-12, -4e-12]
    time, ref, fb, early = bench_wave(lags, [1, 0, 0, 1, 1], [300e-12] * 5)
    straight = cycles(time, ref, fb, early, LEVEL)
    swapped = cycles(time, fb, ref, early, LEVEL)
    assert straight[2]["lag"] == pytest.approx(3e-12, abs=0.05e-12)
    assert straight[4]["lag"] == pytest.approx(-4e-12, abs=0.05e-12)
    assert [r["lag"] for r in swapped] == pytest.approx([-r["lag"] for r in straight], abs=0.1e-12)


def test_cycles_flags_a_glitch():
    print("checking that a glitch within a cycle is caught")
    time, ref, fb, early = bench_wave([-500e-12] * 5, [1] * 5, [300e-12] * 5)
    early[(time > 20e-9) & (time < 20.2e-9)] = 0.0
    records = cycles(time, ref, fb, early, LEVEL)
    assert not records[1]["held"]
    assert records[0]["held"] and records[2]["held"]


def test_cycles_needs_the_capture_time():
    print("checking that a run cut short of the last capture raises")
    time, ref, fb, early = bench_wave([-500e-12] * 5, [1] * 5, [300e-12] * 5)
    keep = time < 43e-9
    with pytest.raises(ValueError):
        cycles(time[keep], ref[keep], fb[keep], early[keep], LEVEL)


def test_cycles_needs_edges():
    print("checking that a flat ref raises")
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(ValueError):
        cycles(time, np.zeros_like(time), square(time, [8e-9]), np.zeros_like(time), LEVEL)


def test_threshold_in_any_order():
    print("checking the threshold bracket with the sweep sorted and reversed")
    lags = [-20, -5, -1, 0, 1, 2, 20]
    decisions = [1, 1, 1, 1, 0, 0, 0]
    assert threshold(lags, decisions) == (0.0, 1.0)
    assert threshold(lags[::-1], decisions[::-1]) == (0.0, 1.0)


def test_threshold_refuses_an_inverted_detector():
    print("checking that early high for a late fb is refused")
    with pytest.raises(ValueError):
        threshold([-5, 0, 5], [0, 0, 1])


def test_threshold_needs_one_step():
    print("checking sweeps with no step and with two steps")
    with pytest.raises(ValueError):
        threshold([-5, 0, 5], [1, 1, 1])
    with pytest.raises(ValueError):
        threshold([-5, -1, 0, 5], [1, 0, 1, 0])
    with pytest.raises(ValueError):
        threshold([0], [1])


def test_threshold_allows_contradictions_within_the_scatter():
    print("checking that two decisions out of order 0.03 ps apart pass only with a scatter allowance")
    lags = [-1.0, -0.2, -0.17, 0.5]
    decisions = [1, 0, 1, 0]
    with pytest.raises(ValueError):
        threshold(lags, decisions)
    assert threshold(lags, decisions, 0.05) == pytest.approx((-0.2, -0.17))
    assert threshold(lags[::-1], decisions[::-1], 0.05) == pytest.approx((-0.2, -0.17))
    with pytest.raises(ValueError):
        threshold(lags, decisions, 0.02)


def test_threshold_names_a_search_that_never_crosses():
    print("checking that a search which stays on one side says so")
    with pytest.raises(ValueError, match="never crossed"):
        threshold([-40e-12, -20e-12, -1e-12], [1, 1, 1])
    with pytest.raises(ValueError, match="never crossed"):
        threshold([1e-12, 20e-12, 40e-12], [0, 0, 0])


# The search's last step, and so its resolution at each prior
RESOLUTION = bbpd.FIRST_STEP * bbpd.RATIO ** (bbpd.SEARCHES - 2)


@pytest.mark.parametrize("offset, history", [(2.5e-12, 0.4e-12), (-1.5e-12, 3.0e-12), (4.2e-12, -0.7e-12),
                                             (-0.8e-12, -0.3e-12)])
def test_summary_returns_known_offset_and_history(offset, history):
    print(f"checking a model detector with {offset * 1e12:+.1f} ps offset and {history * 1e12:+.1f} ps history")
    points, others = searched(offset, history)
    figures = summarize(points, others, bbpd.SCATTER, bbpd.RESOLUTION)
    assert figures["offset_s"] == pytest.approx(offset, abs=RESOLUTION)
    assert figures["history_s"] == pytest.approx(history, abs=2 * RESOLUTION)
    assert figures["threshold_after_early_s"] == pytest.approx(offset + history / 2, abs=RESOLUTION)
    assert figures["threshold_after_late_s"] == pytest.approx(offset - history / 2, abs=RESOLUTION)


def test_summary_reads_mirrored_detector_with_opposite_offset():
    print("checking that the mirrored detector reads the negated offset and the same history")
    ahead = summarize(*searched(3e-12, 1e-12))
    behind = summarize(*searched(-3e-12, 1e-12))
    assert ahead["offset_s"] == pytest.approx(-behind["offset_s"], abs=0.1e-12)
    assert ahead["offset_s"] > 2.9e-12
    assert ahead["history_s"] == pytest.approx(behind["history_s"], abs=0.1e-12)


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_search_reaches_a_mismatched_threshold(offset):
    print(f"checking that the search still finds a threshold at {offset * 1e12:+.0f} ps")
    figures = summarize(*searched(offset, 0.2e-12), bbpd.SCATTER, bbpd.RESOLUTION)
    assert figures["offset_s"] == pytest.approx(offset, abs=RESOLUTION)


@pytest.mark.parametrize("offset", [60e-12, -60e-12])
def test_search_that_never_crosses_fails(offset):
    print(f"checking that a threshold at {offset * 1e12:+.0f} ps, beyond the search, is refused")
    with pytest.raises(ValueError, match="never crossed"):
        summarize(*searched(offset, 0.0), bbpd.SCATTER, bbpd.RESOLUTION)


def test_summary_refuses_a_wide_bracket():
    print("checking that a search cut short of its resolution is refused")
    points, others = searched(1e-12, 0.0)
    with pytest.raises(ValueError, match="bracket"):
        summarize(points[:5], others, bbpd.SCATTER, bbpd.RESOLUTION)


def with_far_delays(records, rise, fall):
    changed = [dict(record) for record in records]
    for record in changed:
        if record["delay"] is not None and abs(record["lag"]) >= bbpd.FAR:
            record["delay"] = rise if record["after"] else fall
    return changed


def test_summary_takes_the_slower_delay_in_both_orders():
    print("checking that the slower of rise and fall is taken whichever it is")
    points, others = searched(0.0, 0.0)
    slow_rise = summarize(points, with_far_delays(others, 800e-12, 650e-12))
    slow_fall = summarize(points, with_far_delays(others, 650e-12, 800e-12))
    assert slow_rise["clock_to_early_s"] == pytest.approx(800e-12, abs=1e-15)
    assert slow_fall["clock_to_early_s"] == pytest.approx(800e-12, abs=1e-15)
    assert slow_rise["clock_to_early_rise_s"] == pytest.approx(800e-12, abs=1e-15)
    assert slow_rise["clock_to_early_fall_s"] == pytest.approx(650e-12, abs=1e-15)
    assert slow_fall["clock_to_early_fall_s"] == pytest.approx(800e-12, abs=1e-15)


def test_summary_takes_the_slowest_delay_in_both_orders():
    print("checking that the slowest delay is found among the tests and the set cycles")
    points, others = searched(0.0, 0.0)
    slow_set = [dict(record) for record in others]
    slow_set[3]["delay"] = 3.1e-9
    assert summarize(points, slow_set)["slowest_s"] == pytest.approx(3.1e-9)
    slow_test = [{prior: dict(record) for prior, record in point.items()} for point in points]
    slow_test[-1]["late"]["delay"] = 3.2e-9
    assert summarize(slow_test, others)["slowest_s"] == pytest.approx(3.2e-9)


def test_summary_fits_the_regeneration_constant():
    print("checking that a 20 ps and a 40 ps latch are told apart")
    assert summarize(*searched(1e-12, 0.2e-12))["tau_s"] == pytest.approx(20e-12, rel=0.1)
    assert summarize(*searched(1e-12, 0.2e-12, tau=40e-12))["tau_s"] == pytest.approx(40e-12, rel=0.1)


def test_summary_refuses_a_sweep_without_a_step():
    print("checking that a detector stuck at early is refused")
    points, others = searched(0.0, 0.0)
    for point in points:
        for record in point.values():
            record["after"] = True
    with pytest.raises(ValueError):
        summarize(points, others)


@pytest.mark.parametrize("offset, history", [(0.6e-12, 0.25e-12), (-0.9e-12, -0.15e-12)])
def test_whole_wave_gives_known_threshold(offset, history):
    print(f"checking a whole search wave around {offset * 1e12:+.2f} ps with {history * 1e12:+.2f} ps history")
    wave = search_wave(offset, history)
    records = check(wave, LEVEL)
    assert records[0]["role"] == "calibration"
    assert records[0]["lag"] == pytest.approx(-1.5e-12, abs=1e-15)
    points = searches(records)
    assert len(points) == bbpd.SEARCHES
    others = [r for r in records if r["role"] not in ("late", "early")]
    figures = summarize(points, others, bbpd.SCATTER, bbpd.RESOLUTION)
    assert figures["offset_s"] == pytest.approx(offset, abs=RESOLUTION)
    assert figures["history_s"] == pytest.approx(history, abs=2 * RESOLUTION)


def test_flush_cycle_is_dropped():
    print("checking that a glitch in the flush cycle is dropped and a wave without the flush is refused")
    wave = search_wave(0.6e-12, 0.0, flush_glitch=True)
    records = check(wave, LEVEL)
    assert records[0]["role"] == "calibration"
    assert records[0]["ref"] == pytest.approx(PERIOD, abs=30e-12)
    keep = wave["time"] >= 4e-9
    with pytest.raises(ValueError, match="expected"):
        check({name: values[keep] for name, values in wave.items()}, LEVEL)


def test_swapped_pins_in_a_whole_wave_are_refused():
    print("checking that ref and fb swapped, or early inverted, fail the set cycles")
    wave = search_wave(0.5e-12, 0.0)
    flush = square(wave["time"], [0.2e-9])
    swapped = dict(wave, ref=wave["fb"] + flush, fb=wave["ref"])
    with pytest.raises(ValueError, match="swapped"):
        check(swapped, LEVEL)
    inverted = dict(wave, early=1.2 - wave["early"])
    with pytest.raises(ValueError, match="misses"):
        check(inverted, LEVEL)


def test_whole_wave_needs_every_cycle():
    print("checking that a wave cut short by a cycle is refused")
    wave = search_wave(0.5e-12, 0.0)
    keep = wave["time"] < wave["time"][-1] - PERIOD
    with pytest.raises(ValueError):
        check({name: values[keep] for name, values in wave.items()}, LEVEL)


def test_supply_power_of_a_known_current():
    print("checking the supply power of a steady 0.5 mA at 1.2 V")
    wave = search_wave(0.5e-12, 0.0)
    assert supply_power(wave, 1.2, skip=bbpd.FLUSH) == pytest.approx(0.6e-3, rel=1e-6)
    wave["supply"] = 2 * wave["supply"]
    assert supply_power(wave, 1.2, skip=bbpd.FLUSH) == pytest.approx(1.2e-3, rel=1e-6)

    print("checking that the flush cycle's current is left out")
    wave["supply"][wave["time"] < PERIOD] = -5e-3
    assert supply_power(wave, 1.2, skip=bbpd.FLUSH) == pytest.approx(1.2e-3, rel=1e-6)
    assert supply_power(wave, 1.2) > 1.3e-3


def test_garbled_wave_file_is_refused():
    print("checking that the garbled wave case is refused")
    with pytest.raises(ValueError):
        read_wave(CASES / "bbpd_wave_garbled.txt")


def test_regeneration_recovers_tau():
    print("checking the log fit on a 20 ps latch")
    distances = np.array([1e-12, 1e-13, 1e-14, 1e-15])
    delays = 700e-12 - 20e-12 * np.log(distances / 1e-12)
    base, tau = regeneration(distances, delays)
    assert tau == pytest.approx(20e-12, rel=1e-6)
    assert base - tau * np.log(1e-12) == pytest.approx(700e-12, rel=1e-6)
    assert regeneration(distances[::-1], delays[::-1])[1] == pytest.approx(tau)


def test_regeneration_gives_each_direction_its_base():
    print("checking rises and falls of early with bases 120 ps apart")
    distances = np.array([8e-12, 4e-12, 2e-12, 1e-12, 6e-12, 3e-12, 1.5e-12, 0.5e-12])
    rising = np.array([True] * 4 + [False] * 4)
    bases = np.where(rising, 1000e-12, 880e-12)
    delays = bases - 60e-12 * np.log(distances / 1e-12)
    base, tau = regeneration(distances, delays, rising)
    assert tau == pytest.approx(60e-12, rel=1e-6)
    assert base - tau * np.log(1e-12) == pytest.approx(1000e-12, rel=1e-6)
    assert abs(regeneration(distances, delays)[1] - 60e-12) > 10e-12

    print("checking the slower base when the falls are the slower ones")
    swapped = np.where(rising, 880e-12, 1000e-12) - 60e-12 * np.log(distances / 1e-12)
    base, tau = regeneration(distances[::-1], swapped[::-1], ~rising[::-1])
    assert tau == pytest.approx(60e-12, rel=1e-6)
    assert base - tau * np.log(1e-12) == pytest.approx(1000e-12, rel=1e-6)


def test_regeneration_by_direction_refuses_bad_input():
    print("checking a missing direction")
    with pytest.raises(ValueError):
        regeneration([1e-12, 2e-12, 3e-12], [0.9e-9, 0.8e-9, 0.7e-9], [True, False])


def test_regeneration_pools_one_distance_in_each_direction():
    print("checking that a rise and a fall alone are fitted as one direction")
    distances = np.array([4.5e-12, 5.2e-12])
    delays = 800e-12 - 20e-12 * np.log(distances / 1e-12)
    assert regeneration(distances, delays, [True, False]) == pytest.approx(regeneration(distances, delays))
    assert regeneration(distances, delays, [False, True])[1] == pytest.approx(20e-12, rel=1e-6)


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
    print("checking the wrdata reader on a good, a short, a garbled and a missing file")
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
    path.write_text("0 0 0 0 0 0 0 0 0 0\n1 0 1 nan x 0 1 0 1 0\n")
    with pytest.raises(ValueError):
        read_wave(path)
    with pytest.raises(FileNotFoundError):
        read_wave(tmp_path / "none.txt")


def test_unknown_corner_ends_with_one_line(monkeypatch, capsys, tmp_path):
    print("checking that an unknown corner is refused without a traceback")
    monkeypatch.setattr("sys.argv", ["bbpd", "--corner", "nocorner", "--workdir", str(tmp_path)])
    assert bbpd.main() == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "nocorner" in error[0]


def test_missing_deck_is_refused(tmp_path):
    print("checking that a missing bench deck is refused")
    with pytest.raises(FileNotFoundError):
        bbpd.Bench("tt", tmp_path, tmp_path / "none.sp")


def test_deck_matches_the_search_constants():
    print("checking that the deck's first step, ratio and run length match the script's search")
    text = bbpd.DECK.read_text()
    first = re.search(r"^\.param first=([0-9.]+)$", text, re.MULTILINE)
    decay = re.search(r"exp\(-([0-9.]+)\*floor\(\(v\(cycle\)-1\)/4\)\)", text)
    stop = re.search(r"^tran 1p ([0-9.]+)n ", text, re.MULTILINE)
    assert first and decay and stop
    assert float(first.group(1)) * 1e-12 == pytest.approx(bbpd.FIRST_STEP)
    assert np.exp(-float(decay.group(1))) == pytest.approx(bbpd.RATIO, abs=1e-6)
    cycles_run = 1 + len(bbpd.ROLES) * bbpd.SEARCHES
    assert float(stop.group(1)) * 1e-9 == pytest.approx(PERIOD * cycles_run + 4.2e-9)


def test_stalled_run_is_rerun_once_with_a_shorter_step(monkeypatch, tmp_path):
    print("checking that a stalled transient is rerun once with a 360 ps longest step, and a second stall fails")
    decks = []

    def stall(deck, folder, name):
        decks.append(deck)
        raise bbpd.spice.SimulationError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(bbpd.spice, "context", lambda workdir, corner, names: (tmp_path / "h", tmp_path / "n"))
    monkeypatch.setattr(bbpd.spice, "run", stall)
    bench = bbpd.Bench("tt", tmp_path)
    with pytest.raises(bbpd.spice.SimulationError):
        bench.run()
    assert len(decks) == 2 and bench.runs == 2
    assert "tran 1p 364.2n 0 400p" in decks[0] and "tran 1p 364.2n 0 360p" in decks[1]


def test_other_failures_are_not_rerun(monkeypatch, tmp_path):
    print("checking that a failure other than a stall is not rerun")
    calls = []

    def fail(deck, folder, name):
        calls.append(folder)
        raise bbpd.spice.SimulationError("Error: unknown subckt")

    monkeypatch.setattr(bbpd.spice, "context", lambda workdir, corner, names: (tmp_path / "h", tmp_path / "n"))
    monkeypatch.setattr(bbpd.spice, "run", fail)
    with pytest.raises(bbpd.spice.SimulationError):
        bbpd.Bench("tt", tmp_path).run()
    assert len(calls) == 1
