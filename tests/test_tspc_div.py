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


def test_delay_after_takes_the_last_clock_edge():
    delays = tspc.delay_after([0.0, 1.0, 2.0], [1.3, 2.25])
    assert delays == pytest.approx([0.3, 0.25])
    with pytest.raises(tspc.MeasureError):
        tspc.delay_after([1.0], [0.5])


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


def test_switching_plan_leaves_every_phase():
    switches, edges, states = tspc.switching_plan()
    assert len(switches) == 32 and len(states) == edges
    schedule = [(14, 1)] + switches
    report = tspc.settling(states[13:], 13, schedule, edges)
    left = tspc.phases_left(report)
    assert left[16] == set(range(16)) and left[12] == set(range(12))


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
    launched = tspc.st0_rise_edges(rows, -1)
    fb_rises = clock[launched] + 0.3e-9
    follows, _, _ = tspc.fb_follows_st0(clock, fb_rises, rows, -1)
    assert follows
    periods = tspc.settled_periods(clock, fb_rises, report)
    assert periods and all(count == 16 for _, count in periods)
    follows, _, _ = tspc.fb_follows_st0(clock, fb_rises[1:], rows, -1)
    assert not follows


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
    assert result["fb_follows_st0"]
    assert len(result["periods"]) >= 2 and result["wrong_periods"] == []


def test_transistors_follow_sel16_at_every_phase():
    print("\nswitching sel16 at every phase, both directions", flush=True)
    result = tspc.run_switching("tt", WORKDIR / "switching")
    report = result["report"]
    for segment in report[1:]:
        division = 2 * tspc.stages(segment["sel16"])
        print(f"edge {segment['edge']}: to /{division} from phase {segment['phase']}, "
              f"settled after {segment['settle']} edges", flush=True)
        assert segment["settle"] <= division
    assert result["model_mismatches"] == []
    assert result["fb_follows_st0"]
    assert result["wrong_periods"] == []
    left = tspc.phases_left(report)
    assert left[16] == set(range(16)) and left[12] == set(range(12))
