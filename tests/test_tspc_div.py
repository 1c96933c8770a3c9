# TSPC divider tests

import itertools

import numpy as np
import pytest

from bluetank import spice, tspc

ALL_STATES = list(itertools.product([0, 1], repeat=tspc.STAGES))


def square(period, high, delay, stop, step=1e-12, low=0.0, peak=1.2):
    """A sampled square wave with 1 ps ramps."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    value = np.where((time >= delay) & (phase < high), peak, low)
    return time, value


# Crossings and counts

def test_crossings_of_a_sine_by_edge():
    time = np.linspace(0, 3.75e-9, 37501)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * time)
    rises = tspc.crossings(time, value, 0.6, "rise")
    falls = tspc.crossings(time, value, 0.6, "fall")
    assert rises == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert falls == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=1e-13)


def test_crossings_refuse_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(tspc.MeasureError):
        tspc.crossings(time, np.zeros(10), 0.6)
    with pytest.raises(tspc.MeasureError):
        tspc.crossings(time, np.full(11, np.nan), 0.6)
    with pytest.raises(tspc.MeasureError):
        tspc.crossings(time, np.zeros(11), 0.6, "both")
    with pytest.raises(tspc.MeasureError):
        tspc.crossings(time[::-1], np.zeros(11), 0.6)


def test_edges_per_period_counts_sixteen():
    time, clock = square(0.5e-9, 0.25e-9, 0.1e-9, 40e-9)
    _, fb = square(8e-9, 4e-9, 0.3e-9, 40e-9)
    clock_rises = tspc.crossings(time, clock, 0.6)
    fb_rises = tspc.crossings(time, fb, 0.6)
    assert tspc.edges_per_period(clock_rises, fb_rises) == [16, 16, 16, 16]
    _, fb = square(6e-9, 3e-9, 0.3e-9, 40e-9)
    assert set(tspc.edges_per_period(clock_rises, tspc.crossings(time, fb, 0.6))) == {12}
    with pytest.raises(tspc.MeasureError):
        tspc.edges_per_period(clock_rises, fb_rises[:1])


def test_period_and_duty_of_a_quarter_high_wave():
    time, fb = square(8e-9, 2e-9, 0.5e-9, 40e-9)
    period, duty = tspc.period_and_duty(tspc.crossings(time, fb, 0.6, "rise"),
                                        tspc.crossings(time, fb, 0.6, "fall"))
    assert period == pytest.approx(8e-9, rel=1e-3)
    assert duty == pytest.approx(0.25, abs=1e-3)
    with pytest.raises(tspc.MeasureError):
        tspc.period_and_duty(tspc.crossings(time, fb, 0.6, "rise"), np.array([]))


def test_counted_delay_of_a_late_edge_reads_long():
    print("checking fb edges 0.3 and 1.2 clock periods after their counted edges", flush=True)
    clock = np.arange(20) * 1.0 + 0.5
    # Edge 15 after release at 0 is counted for the first event, edge 16 for the second
    delays = tspc.counted_delays(clock, 0.0, [15.8, 17.7], [15, 16])
    assert delays == pytest.approx([0.3, 1.2])
    # The last edge before the second event would have read 0.2
    assert delays[1] > 1.0


def test_counted_delay_refuses_bad_pairs():
    print("checking an event before its edge, an edge past the end and a count mismatch", flush=True)
    clock = np.arange(20) * 1.0 + 0.5
    with pytest.raises(tspc.MeasureError):
        tspc.counted_delays(clock, 0.0, [15.2], [15])
    with pytest.raises(tspc.MeasureError):
        tspc.counted_delays(clock, 0.0, [30.0], [25])
    with pytest.raises(tspc.MeasureError):
        tspc.counted_delays(clock, 0.0, [15.8, 17.7], [15])
    with pytest.raises(tspc.MeasureError):
        tspc.counted_delays(clock, 0.0, [], [])


@pytest.mark.parametrize("sel16, first", [(1, 7), (0, 5)])
def test_fb_first_falls_half_a_period_after_release(sel16, first):
    division = 2 * tspc.stages(sel16)
    rows = tspc.model_rows((0,) * 8, -1, [(0, sel16)], 3 * division)
    assert tspc.fb_fall_edges(rows, -1, sel16) == [first + k * division for k in range(3)]


def test_worst_in_both_orders():
    assert tspc.worst([3, 9, 1]) == 9
    assert tspc.worst([9, 3, 1]) == 9
    assert tspc.worst([1, 3, 9]) == 9
    with pytest.raises(tspc.MeasureError):
        tspc.worst([])


def test_mean_over_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert tspc.mean_over(time, 2 * time, 1.0, 3.0) == pytest.approx(4.0)
    assert tspc.mean_over(time, 2 * time, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(tspc.MeasureError):
        tspc.mean_over(time, time, 2.0, 5.0)


def test_sample_states_reads_before_the_edge():
    time = np.linspace(0, 2e-9, 2001)
    high = (time > 0.6e-9).astype(float) * 1.2
    low = 1.2 - high
    rows = tspc.sample_states(time, [high, low], [0.5e-9, 1.5e-9], 0.6, 0.05e-9)
    assert rows == [(0, 1), (1, 0)]
    with pytest.raises(tspc.MeasureError):
        tspc.sample_states(time, [high, low], [3e-9], 0.6, 0.05e-9)


# Waveform file

def test_read_wrdata(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text(" time v(fb) v(st0)\n 0 0 1.2\n 1e-12 0.1 1.1\n")
    waves = tspc.read_wrdata(path, ["v(fb)", "v(st0)"])
    assert waves["v(st0)"] == pytest.approx([1.2, 1.1])


def test_read_wrdata_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(tspc.MeasureError):
        tspc.read_wrdata(tmp_path / "none.dat", ["v(fb)"])
    path = tmp_path / "waves.dat"
    path.write_text(" time v(fb)\n 0 0\n 1e-12 oops\n")
    with pytest.raises(tspc.MeasureError):
        tspc.read_wrdata(path, ["v(fb)"])
    path.write_text(" time v(clk)\n 0 0\n 1e-12 0.1\n")
    with pytest.raises(tspc.MeasureError):
        tspc.read_wrdata(path, ["v(fb)"])
    path.write_text(" time v(fb)\n 0 0\n")
    with pytest.raises(tspc.MeasureError):
        tspc.read_wrdata(path, ["v(fb)"])


# Counter logic

@pytest.mark.parametrize("sel16, division", [(1, 16), (0, 12)])
def test_legal_cycle_divides_exactly(sel16, division):
    sequence = tspc.legal_states(sel16)
    assert len(set(sequence)) == division
    for here, there in zip(sequence, sequence[1:] + sequence[:1]):
        assert tspc.next_state(here, sel16) == there
    rises = [k for k in range(division) if sequence[k][0] and not sequence[k - 1][0]]
    assert len(rises) == 1


def test_twelve_holds_st6_and_st7_low():
    for state in tspc.legal_states(0):
        assert state[6] == 0 and state[7] == 0


@pytest.mark.parametrize("sel16, division, bound", [(1, 16, 13), (0, 12, 9)])
def test_every_state_settles_within_one_feedback_cycle(sel16, division, bound):
    settle = [tspc.clocks_to_legal(state, sel16) for state in ALL_STATES]
    assert max(settle) == bound
    assert bound < division


def test_review_states_are_illegal_and_settle():
    for text in ("10100000", "11011000"):
        state = tspc.parse_state(text)
        assert state not in tspc.legal_states(1)
        assert 0 < tspc.clocks_to_legal(state, 1) <= 16


@pytest.mark.parametrize("sel16", [1, 0])
def test_reset_reaches_all_zero_within_eleven_edges(sel16):
    assert max(tspc.clocks_to_legal(state, sel16, rst_n=False) for state in ALL_STATES) <= 11


def test_parse_state_refuses_garbled():
    for text in ("1010000", "1010000x", ""):
        with pytest.raises(tspc.MeasureError):
            tspc.parse_state(text)
    with pytest.raises(tspc.MeasureError):
        tspc.next_state((0, 1, 2, 0, 0, 0, 0, 0), 1)


def test_fb_is_the_complement_of_the_last_stage():
    assert [tspc.fb_level(state, 1) for state in tspc.legal_states(1)] == [1] * 8 + [0] * 8
    assert [tspc.fb_level(state, 0) for state in tspc.legal_states(0)] == [1] * 6 + [0] * 6
    assert tspc.fb_level(tspc.parse_state("00000001"), 0) == 0
    assert tspc.fb_level(tspc.parse_state("00000100"), 1) == 1


@pytest.mark.parametrize("sel16, first", [(1, 15), (0, 11)])
def test_fb_first_rises_one_period_after_release(sel16, first):
    division = 2 * tspc.stages(sel16)
    rows = tspc.model_rows((0,) * 8, -1, [(0, sel16)], 4 * division)
    assert tspc.fb_rise_edges(rows, -1, [(0, sel16)]) == ([first + k * division for k in range(4)], [])


def test_fb_rise_edges_count_a_sel16_change():
    start = tspc.legal_states(1)[6]
    rows = tspc.model_rows(start, -1, [(0, 0), (3, 1)], 6)
    # /12 holds fb low from st5; going to /16 between edges 2 and 3 raises it after edge 2
    assert tspc.fb_rise_edges(rows, -1, [(0, 0), (3, 1)]) == ([2], [])
    assert tspc.fb_rise_edges(rows, -1, [(0, 1)]) == ([], [])


def test_fb_rise_edges_mark_a_cancelled_pulse_optional():
    # st5 rises on edge 0 and sel16 goes high before edge 1: fb dips low for a moment only
    start = tspc.legal_states(0)[5]
    rows = tspc.model_rows(start, -1, [(0, 0), (1, 1)], 4)
    assert tspc.fb_rise_edges(rows, -1, [(0, 0), (1, 1)]) == ([], [0])
    clock = np.arange(5) * 0.5e-9
    for fb_rises in ([], [0.3e-9]):
        follows, _, _ = tspc.fb_follows_model(clock, fb_rises, rows, -1, [(0, 0), (1, 1)])
        assert follows
    follows, _, _ = tspc.fb_follows_model(clock, [0.3e-9, 0.4e-9], rows, -1, [(0, 0), (1, 1)])
    assert not follows
    with pytest.raises(tspc.MeasureError):
        tspc.fb_rise_edges(rows, -1, [])


def test_switching_plan_leaves_every_phase():
    switches, edges, states = tspc.switching_plan()
    assert len(switches) == 32 and len(states) == edges
    schedule = [(14, 1)] + switches
    report = tspc.settling(states[13:], 13, schedule, edges)
    left = tspc.phases_left(report)
    assert left[16] == set(range(16)) and left[12] == set(range(12))


def test_switching_plan_counts_a_whole_period_after_every_change():
    switches, edges, states = tspc.switching_plan()
    schedule = [(14, 1)] + switches
    rises, optional = tspc.fb_rise_edges(states[13:], 13, schedule)
    clock = np.arange(edges + 1) * 0.5e-9
    fb_rises = clock[sorted(rises + optional)] + 0.3e-9
    records = tspc.periods_after_changes(clock, fb_rises, schedule, edges)
    assert len(records) == 33 and all(record["counts"] for record in records)
    assert tspc.period_faults(records) == []


# Whole fb periods after each change

CHANGES = [(0, 1), (60, 0), (110, 1)]
CHANGE_CLOCK = np.arange(200) * 0.5e-9


def fb_from_edges(edges):
    return CHANGE_CLOCK[edges] + 0.3e-9


def test_periods_after_changes_catch_one_wrong_period():
    # Rises from edges 3 and 63 fall in the first feedback cycle, and those from 59 and 188 in
    # the edge ahead of a change or of the end, so none of them opens or closes a counted period.
    launched = [3, 15, 31, 47, 59, 63, 71, 83, 94, 125, 141, 157, 173, 188]
    records = tspc.periods_after_changes(CHANGE_CLOCK, fb_from_edges(launched), CHANGES, 189)
    assert [record["counts"] for record in records] == [[16, 16], [12, 11], [16, 16, 16]]
    faults = tspc.period_faults(records)
    assert len(faults) == 1 and "11 clk edges" in faults[0] and "edge 60" in faults[0]
    launched[launched.index(94)] = 95
    records = tspc.periods_after_changes(CHANGE_CLOCK, fb_from_edges(launched), CHANGES, 189)
    assert [record["counts"] for record in records] == [[16, 16], [12, 12], [16, 16, 16]]
    assert tspc.period_faults(records) == []


def test_periods_after_changes_fail_without_fb():
    records = tspc.periods_after_changes(CHANGE_CLOCK, [], CHANGES, 189)
    assert len(tspc.period_faults(records)) == 3
    records = tspc.periods_after_changes(CHANGE_CLOCK, fb_from_edges([15, 31, 71]), CHANGES, 189)
    faults = tspc.period_faults(records)
    assert len(faults) == 2 and all("no whole fb period" in fault for fault in faults)


def test_periods_after_changes_refuse_garbled():
    with pytest.raises(tspc.MeasureError):
        tspc.periods_after_changes(CHANGE_CLOCK, [], [], 189)
    with pytest.raises(tspc.MeasureError):
        tspc.periods_after_changes(CHANGE_CLOCK[:100], [], CHANGES, 189)
    with pytest.raises(tspc.MeasureError):
        tspc.periods_after_changes(CHANGE_CLOCK, [], [(0, 1), (190, 0)], 189)
    with pytest.raises(tspc.MeasureError):
        tspc.period_faults([])


# Settling judged from sampled states

def test_settling_counts_edges_to_the_legal_cycle():
    start = tspc.parse_state("10100000")
    rows = tspc.model_rows(start, -1, [(0, 1)], 40)
    report = tspc.settling(rows, -1, [(0, 1)], 40)
    assert report[0]["settle"] == tspc.clocks_to_legal(start, 1) == 8


def test_settling_refuses_a_state_that_leaves_the_cycle():
    rows = tspc.model_rows((0,) * 8, -1, [(0, 1)], 30)
    rows[20] = tspc.parse_state("10100000")
    with pytest.raises(tspc.MeasureError):
        tspc.settling(rows, -1, [(0, 1)], 30)
    with pytest.raises(tspc.MeasureError):
        tspc.settling(rows[:-1], -1, [(0, 1)], 30)


def test_settled_periods_and_fb_edges():
    rows = tspc.model_rows(tspc.parse_state("11011000"), -1, [(0, 1)], 60)
    report = tspc.settling(rows, -1, [(0, 1)], 60)
    clock = np.arange(61) * 0.5e-9
    launched, _ = tspc.fb_rise_edges(rows, -1, [(0, 1)])
    fb_rises = clock[launched] + 0.3e-9
    follows, _, _ = tspc.fb_follows_model(clock, fb_rises, rows, -1, [(0, 1)])
    assert follows
    periods = tspc.settled_periods(clock, fb_rises, report)
    assert periods and all(count == 16 for _, count in periods)
    follows, _, _ = tspc.fb_follows_model(clock, fb_rises[1:], rows, -1, [(0, 1)])
    assert not follows
    follows, _, _ = tspc.fb_follows_model(clock, fb_rises + 0.5e-9, rows, -1, [(0, 1)])
    assert not follows


def test_settled_periods_stop_an_edge_before_a_sel16_change():
    clock = np.arange(61) * 0.5e-9
    report = [{"sel16": 1, "settled_edge": 0, "stop": 33}, {"sel16": 1, "settled_edge": 33, "stop": 60}]
    fb_rises = clock[[0, 16, 32]] + 0.3e-9
    assert tspc.settled_periods(clock, fb_rises, report) == [(1, 16)]
    assert tspc.settled_periods(clock, fb_rises, report[:1]) == [(1, 16), (1, 16)]


# Transistor runs at tt

WORKDIR = spice.ROOT / "build" / "tspc_div" / "tests"


@pytest.mark.parametrize("text, sel16", [("10100000", 1), ("11011000", 1),
                                         ("01001101", 1), ("00101000", 0)])
def test_transistors_settle_from_illegal_state(text, sel16):
    division = 2 * tspc.stages(sel16)
    print(f"\nstarting from {text} in /{division}", flush=True)
    result = tspc.run_illegal("tt", WORKDIR / f"illegal_{text}_{sel16}", tspc.parse_state(text), sel16)
    settle = result["report"][0]["settle"]
    print(f"settled after {settle} edges, fb periods {[count for _, count in result['periods']]}",
          flush=True)
    assert result["model_mismatches"] == []
    assert settle == tspc.clocks_to_legal(tspc.parse_state(text), sel16) <= division
    assert result["fb_follows_model"]
    assert len(result["periods"]) >= 2 and result["wrong_periods"] == []


def test_transistors_raise_fb_one_period_after_release():
    print("\nreleasing reset in both modes", flush=True)
    figures = tspc.run_modes("tt", WORKDIR / "modes")
    for division in (16, 12):
        print(f"/{division}: first fb rise on clk edge {figures[f'div{division}_release_edges']}, "
              f"{figures[f'div{division}_release_to_fb_ns']:.3f} ns after release", flush=True)
        assert figures[f"div{division}_release_edges"] == division
        assert figures[f"div{division}_edges_min"] == figures[f"div{division}_edges_max"] == division
    assert abs(figures["div16_clk_to_fb_rise_ps"] - figures["div12_clk_to_fb_rise_ps"]) < 20


def test_transistors_follow_sel16_at_every_phase():
    print("\nswitching sel16 at every phase, both directions", flush=True)
    result = tspc.run_switching("tt", WORKDIR / "switching")
    report = result["report"]
    for segment in report[1:]:
        division = 2 * tspc.stages(segment["sel16"])
        print(f"edge {segment['edge']}: to /{division} from phase {segment['phase']}, "
              f"settled after {segment['settle']} edges", flush=True)
        assert segment["settle"] <= division
    for record in result["change_periods"]:
        print(f"edge {record['edge']}: fb periods {record['counts']} after one feedback cycle",
              flush=True)
    for fault in result["change_faults"]:
        print(f"fault: {fault}", flush=True)
    assert len(result["change_periods"]) == len(result["switches"]) + 1
    assert all(record["counts"] for record in result["change_periods"])
    assert result["change_faults"] == []
    assert result["model_mismatches"] == []
    assert result["fb_follows_model"]
    assert result["wrong_periods"] == []
    left = tspc.phases_left(report)
    assert left[16] == set(range(16)) and left[12] == set(range(12))
