"""Quadrature divider bench tests"""

from pathlib import Path

import numpy as np
import pytest

from bluetank import qdiv

CASES = Path(__file__).resolve().parent / "cases"

FREQ = 2.0e9
PERIOD = 1 / FREQ


def sampled(cycles=12.25, points_per_cycle=400):
    return np.linspace(0, cycles * PERIOD, int(cycles * points_per_cycle) + 1)


def square(time, duty, delay=0.0, edge=0.02):
    """Trapezoid of +-1 with the given high fraction, starting high at delay."""
    phase = ((time - delay) / PERIOD) % 1.0
    points = [0.0, edge, duty, duty + edge, 1.0]
    levels = [-1.0, 1.0, 1.0, -1.0, -1.0]
    return np.interp(phase, points, levels)


def sine(time, lag_deg=0.0):
    return np.sin(2 * np.pi * FREQ * time - np.radians(lag_deg))


def test_duty_cycle_of_a_known_square():
    print("checking a 30 percent square")
    time = sampled()
    wave = square(time, 0.30)
    assert qdiv.duty_cycle(time, wave, 0.0, 2 * PERIOD) == pytest.approx(30.0, abs=0.05)
    assert qdiv.duty_cycle(time, -wave, 0.0, 2 * PERIOD) == pytest.approx(70.0, abs=0.05)


def test_duty_cycle_level_matters():
    print("checking a 0 to 1.2 V clock at half the supply")
    time = sampled()
    wave = 0.6 + 0.6 * square(time, 0.55)
    assert qdiv.duty_cycle(time, wave, 0.6, 2 * PERIOD) == pytest.approx(55.0, abs=0.05)


def test_frequency_tells_a_factor_of_two():
    print("checking 2 GHz against 1 GHz")
    time = sampled()
    fast = qdiv.frequency_after(time, sine(time), 0.0, 2 * PERIOD)
    slow = qdiv.frequency_after(time, np.sin(np.pi * FREQ * time), 0.0, 2 * PERIOD)
    assert fast == pytest.approx(FREQ, rel=1e-4)
    assert slow == pytest.approx(FREQ / 2, rel=1e-4)


@pytest.mark.parametrize("lag, error", [(95.0, 5.0), (85.0, -5.0), (90.0, 0.0)])
def test_quadrature_error_sign(lag, error):
    print(f"checking Q lagging I by {lag} degrees")
    time = sampled()
    result = qdiv.quadrature_error(time, sine(time), sine(time, lag), 2 * PERIOD)
    assert result == pytest.approx(error, abs=0.02)


def test_quadrature_error_of_q_leading_is_large():
    print("checking Q leading I by 90 degrees")
    time = sampled()
    result = qdiv.quadrature_error(time, sine(time), sine(time, -90.0), 2 * PERIOD)
    assert result == pytest.approx(180.0, abs=0.05)


def test_quadrature_error_ignores_a_shared_duty():
    print("checking I and Q at 60 percent duty, Q a quarter later")
    time = sampled()
    in_phase = square(time, 0.60, delay=0.0)
    # Q edges a quarter period after each I edge, so only the duty differs from ideal
    quadrature = square(time, 0.60, delay=PERIOD / 4)
    assert qdiv.quadrature_error(time, in_phase, quadrature, 2 * PERIOD) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("rise_deg, fall_deg", [(-2.0, 1.0), (1.0, -2.0), (3.0, -3.5)])
def test_quadrature_error_takes_the_worst_edge(rise_deg, fall_deg):
    print(f"checking Q rising {rise_deg} and falling {fall_deg} degrees off a quarter period")
    time = sampled()
    in_phase = square(time, 0.50)
    # Q's duty differs from I's, so its rising and falling spacings differ
    rise = 0.25 + rise_deg / 360
    fall = 0.75 + fall_deg / 360
    quadrature = square(time, fall - rise, delay=rise * PERIOD)
    rising, falling = qdiv.edge_spacings(time, in_phase, quadrature, 2 * PERIOD)
    assert rising == pytest.approx(np.full(rising.size, rise_deg), abs=0.05)
    assert falling == pytest.approx(np.full(falling.size, fall_deg), abs=0.05)
    worst = rise_deg if abs(rise_deg) > abs(fall_deg) else fall_deg
    assert qdiv.quadrature_error(time, in_phase, quadrature, 2 * PERIOD) == pytest.approx(worst, abs=0.05)
    # Averaging the two edges would have read this much less
    assert abs(worst) > abs((rise_deg + fall_deg) / 2) + 0.2


def test_quadrature_error_sees_a_duty_error_that_averaging_hides():
    print("checking Q one degree early on its rise and one degree late on its fall")
    time = sampled()
    quadrature = square(time, 0.5 + 2 / 360, delay=(0.25 - 1 / 360) * PERIOD)
    rising, falling = qdiv.edge_spacings(time, square(time, 0.50), quadrature, 2 * PERIOD)
    assert np.mean(rising) + np.mean(falling) == pytest.approx(0.0, abs=0.05)
    assert abs(qdiv.quadrature_error(time, square(time, 0.50), quadrature, 2 * PERIOD)) == pytest.approx(1.0, abs=0.05)


def test_quadrature_error_takes_the_worst_cycle():
    print("checking one late Q edge among on-time ones")
    time = sampled()
    quadrature = square(time, 0.5, delay=PERIOD / 4)
    late = np.interp(time - 3 / 360 * PERIOD, time, quadrature)
    cycle = (time > 6.0 * PERIOD) & (time < 7.0 * PERIOD)
    quadrature[cycle] = late[cycle]
    assert qdiv.quadrature_error(time, square(time, 0.5), quadrature, 2 * PERIOD) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("values, worst", [([0.5, -1.5, 1.0], -1.5), ([-1.5, 0.5, 1.0], -1.5),
                                           ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst_signed_in_either_order(values, worst):
    print(f"checking the worst of {values}")
    assert qdiv.worst_signed(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_signed_refuses_nothing_or_nan(values):
    print(f"checking the worst of {values}")
    with pytest.raises(ValueError):
        qdiv.worst_signed(values)


@pytest.mark.parametrize("duties, worst", [
    ([49.0, 52.5], 52.5),
    ([52.5, 49.0], 52.5),
    ([51.0, 47.0, 50.0], 47.0),
    ([47.0, 51.0, 50.0], 47.0),
])
def test_worst_duty_in_either_order(duties, worst):
    print(f"checking the worst of {duties}")
    assert qdiv.worst_duty(duties) == worst


def test_worst_duty_of_nothing_raises():
    print("checking an empty duty list")
    with pytest.raises(ValueError):
        qdiv.worst_duty([])


def test_mean_over_a_ramp():
    print("checking the mean of a ramp over part of it")
    time = np.linspace(0.0, 10.0, 11)
    assert qdiv.mean_over(time, 2 * time, 2.5, 7.5) == pytest.approx(10.0)
    assert qdiv.mean_over(time, -3 * time, 0.0, 4.0) == pytest.approx(-6.0)


def test_mean_over_outside_the_waveform_raises():
    print("checking a window past the end")
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(ValueError):
        qdiv.mean_over(time, time, 5.0, 12.0)


def test_too_few_cycles_raise():
    print("checking a waveform of one and a half cycles after the start")
    time = sampled(cycles=3.5)
    with pytest.raises(ValueError):
        qdiv.duty_cycle(time, sine(time), 0.0, 2 * PERIOD)


@pytest.mark.parametrize("phase, level", [(4.7, 1.0), (4.2, -1.0)])
def test_glitch_inside_a_cycle_raises(phase, level):
    print(f"checking a glitch to {level} at {phase} periods")
    time = sampled()
    wave = square(time, 0.5)
    glitch = (time > phase * PERIOD) & (time < (phase + 0.02) * PERIOD)
    wave[glitch] = level
    with pytest.raises(ValueError):
        qdiv.duty_cycle(time, wave, 0.0, 2 * PERIOD)


def test_missing_q_raises():
    print("checking a Q that never crosses")
    time = sampled()
    with pytest.raises(ValueError):
        qdiv.quadrature_error(time, sine(time), np.full_like(time, 0.3), 2 * PERIOD)


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_read_table(tmp_path):
    print("checking a small wrdata table")
    path = tmp_path / "table.txt"
    write_table(path, ["time", "v(ip)", "v(in)"], [["0", "1.0", "0.8"], ["1e-12", "1.1", "0.7"]])
    table = qdiv.read_table(path, ["v(in)", "v(ip)"])
    assert list(table["time"]) == [0.0, 1e-12]
    assert list(table["v(ip)"]) == [1.0, 1.1]
    assert list(table["v(in)"]) == [0.8, 0.7]


@pytest.mark.parametrize("header, rows", [
    (["time", "v(ip)"], [["0", "1.0"]]),
    (["time", "v(ip)", "v(in)"], []),
    (["time", "v(ip)", "v(in)"], [["0", "1.0"]]),
    (["time", "v(ip)", "v(in)"], [["0", "1.0", "abc"]]),
    (["v(ip)", "time", "v(in)"], [["0", "1.0", "0.8"]]),
])
def test_garbled_table_raises(tmp_path, header, rows):
    print(f"checking a garbled table with columns {header}")
    path = tmp_path / "table.txt"
    write_table(path, header, rows)
    with pytest.raises(ValueError):
        qdiv.read_table(path, ["v(ip)", "v(in)"])


def test_missing_table_raises(tmp_path):
    print("checking a table that was never written")
    with pytest.raises(ValueError):
        qdiv.read_table(tmp_path / "none.txt", ["v(ip)"])


def test_modes():
    print("checking the tank frequency of each mode")
    assert qdiv.tank_frequency(32) == 4.0e9
    assert qdiv.tank_frequency(24) == 3.0e9
    with pytest.raises(ValueError):
        qdiv.tank_frequency(16)


def test_deck_steps_codes_and_length():
    print("checking the time step, codes and length of the 3 GHz deck")
    deck = qdiv.bench_deck("head.spice", "cells.spice", 24, 101, 32, 4.5e-9)
    assert ".include head.spice" in deck and ".include cells.spice" in deck
    assert deck.splitlines()[-1] == ".end"
    override = deck.splitlines()[-2]
    # Fifty steps of the 3 GHz cycle, not of the 4 GHz one
    assert override == ".param ndiv=24 coarse=101 fine=32 tstep=6.66667e-12 tstop=4.5e-09 tstart=0"
    assert "\nrun\n" in deck and "wrdata qdiv.txt" in deck
    assert qdiv.bench_deck("head.spice", "cells.spice", 32, 101, 32, 4.5e-9).splitlines()[-2] == \
        ".param ndiv=32 coarse=101 fine=32 tstep=5e-12 tstop=4.5e-09 tstart=0"
    assert "xbias vdd 0 vdd ib_dco ib_buf ib_div ib_obuf ib_pd bias" in deck
    assert "xbuf vccb 0 p n ib_buf ckp ckn dco_buf" in deck
    assert "xqdiv vddq 0 ib_div ib_obuf ckp ckn ip in qp qn div2 qdiv" in deck


@pytest.mark.parametrize("ndiv, coarse, fine, stop", [(16, 64, 32, 1e-9), (32, 128, 32, 1e-9),
                                                       (32, -1, 32, 1e-9), (32, 64, 65, 1e-9),
                                                       (32, 64, 32, 0.0), (32, 64.0, 32, 1e-9)])
def test_bad_deck_inputs_raise(ndiv, coarse, fine, stop):
    print(f"checking a deck with ndiv {ndiv}, coarse {coarse!r}, fine {fine}, stop {stop}")
    with pytest.raises(ValueError):
        qdiv.bench_deck("head.spice", "cells.spice", ndiv, coarse, fine, stop)


def test_bench_deck_has_no_ideal_bias():
    print("checking that no current source biases a block and none kicks the latches")
    deck = qdiv.bench_deck("head.spice", "cells.spice", 32, 64, 32, 1e-9)
    netlist = deck.split("\n.control\n")[0].splitlines()
    sources = [line for line in netlist if line[:1].lower() == "i"]
    # Only the tank's start kick, a single pulse, is a current source
    assert sources == ["ikick n p pulse(0 4m 0 20p 20p 40p 1)"]
    assert "xqdiv.m" not in deck and "xqdiv.s" not in deck


def test_run_length_covers_the_judged_cycles():
    print("checking the run length of each mode")
    # 10 ns, then 3.5 output periods: 0.5 ns at 2 GHz, 0.667 ns at 1.5 GHz
    assert qdiv.run_length(32) == pytest.approx(11.75e-9)
    assert qdiv.run_length(24) == pytest.approx(12.3333e-9, rel=1e-4)
    with pytest.raises(ValueError):
        qdiv.run_length(16)


@pytest.mark.parametrize("measured, ndiv, code", [(3.94124e9, 32, 73), (4.06e9, 32, 55),
                                                  (4.0e9, 32, 64), (2.81663e9, 24, 102),
                                                  (3.0e9, 24, 64)])
def test_lock_code_from_one_frequency(measured, ndiv, code):
    print(f"checking the lock code for {measured / 1e9:.5f} GHz in ndiv {ndiv}")
    assert qdiv.lock_code(measured, ndiv) == code


@pytest.mark.parametrize("measured, ndiv", [(2.0e9, 32), (3.0e9, 32), (4.0e9, 24), (3.5e9, 32),
                                            (float("nan"), 32), (4.0e9, 16)])
def test_lock_code_refuses_a_wrong_or_unreachable_frequency(measured, ndiv):
    print(f"checking a tank at {measured} Hz in ndiv {ndiv}")
    with pytest.raises(ValueError):
        qdiv.lock_code(measured, ndiv)


def growing(time, start, amplitude=0.35):
    """Microvolts at the clock rate until start, then a cosine at the divided rate."""
    before = 1e-6 * np.sin(4 * np.pi * FREQ * time)
    after = amplitude * np.cos(2 * np.pi * FREQ * (time - start))
    return np.where(time < start, before, after)


@pytest.mark.parametrize("start", [3.0 * PERIOD, 5.0 * PERIOD])
def test_division_start_of_a_known_wave(start):
    print(f"checking a divider that starts at {start * 1e9:.2f} ns")
    time = sampled(cycles=12.25)
    found = qdiv.division_start(time, growing(time, start), PERIOD, 0.175)
    assert found == pytest.approx(start + 0.75 * PERIOD, abs=0.01 * PERIOD)


def test_division_start_refuses_the_clock_rate():
    print("checking a wave at twice the divided rate")
    time = sampled()
    with pytest.raises(ValueError):
        qdiv.division_start(time, 0.35 * sine(time), PERIOD / 2, 0.175)
    with pytest.raises(ValueError):
        qdiv.division_start(time, 0.35 * np.sin(4 * np.pi * FREQ * time), PERIOD, 0.175)


def test_division_start_refuses_a_small_or_fading_wave():
    print("checking a wave under the level and one that dies out")
    time = sampled()
    with pytest.raises(ValueError):
        qdiv.division_start(time, 0.15 * sine(time), PERIOD, 0.175)
    fading = 0.35 * sine(time) * np.exp(-time / (2 * PERIOD))
    with pytest.raises(ValueError):
        qdiv.division_start(time, fading, PERIOD, 0.175)


def test_division_start_of_nothing_raises():
    print("checking an empty wave")
    with pytest.raises(ValueError):
        qdiv.division_start(np.array([]), np.array([]), PERIOD, 0.175)


def bench_table(time, cp_amplitude=0.3, cn_amplitude=0.3, ip_amplitude=0.35):
    """Every bench signal, with the pair's collectors in and out of phase with the bases."""
    wave = np.sin(4 * np.pi * FREQ * time)
    divided = np.sin(2 * np.pi * FREQ * time)
    lagging = np.sin(2 * np.pi * FREQ * time - np.pi / 2)
    constant = np.ones_like(time)
    table = {name: 0.5 * constant for name in qdiv.SIGNALS}
    table.update({
        "time": time,
        "v(ip)": 0.9 + ip_amplitude / 2 * divided,
        "v(in)": 0.9 - ip_amplitude / 2 * divided,
        "v(qp)": 0.9 + ip_amplitude / 2 * lagging,
        "v(qn)": 0.9 - ip_amplitude / 2 * lagging,
        "v(div2)": 0.6 + 0.6 * square(time, 0.5),
        "v(p)": 1.5 + 0.2 * wave,
        "v(n)": 1.5 - 0.2 * wave,
        "v(ckp)": 0.9 + 0.2 * wave,
        "v(ckn)": 0.9 - 0.2 * wave,
        "v(xbuf.bp)": 1.3 + 0.2 * wave,
        "v(xbuf.bn)": 1.3 - 0.2 * wave,
        "v(xbuf.cp)": 1.2 + cp_amplitude * wave,
        "v(xbuf.cn)": 1.2 - cn_amplitude * wave,
        "v(xbuf.et)": 0.4 * constant,
        "i(vvddq)": -6e-3 * constant,
        "i(vvccb)": -2e-3 * constant,
    })
    return table


def test_buffer_figures_of_a_known_pair():
    print("checking clock, pair stress and currents")
    time = sampled()
    result = qdiv.buffer_figures(bench_table(time), 2 * PERIOD, 10 * PERIOD)
    assert result["clock_peak_v"] == pytest.approx(0.2, abs=1e-3)
    assert result["clock_swing_vpp"] == pytest.approx(0.8, abs=2e-3)
    assert result["clock_cm_v"] == pytest.approx(0.9, abs=1e-6)
    assert result["buf_vce_max_v"] == pytest.approx(1.1, abs=1e-3)
    # Each base against the collector of its own device, never the other one
    assert result["buf_vbc_max_v"] == pytest.approx(0.6, abs=1e-3)
    assert result["buf_vbc_min_v"] == pytest.approx(-0.4, abs=1e-3)
    assert result["idd_ma"] == pytest.approx(6.0)
    assert result["icc_ma"] == pytest.approx(2.0)


@pytest.mark.parametrize("cp_amplitude, cn_amplitude", [(0.4, 0.3), (0.3, 0.4)])
def test_buffer_figures_take_the_worse_side(cp_amplitude, cn_amplitude):
    print(f"checking collectors swinging {cp_amplitude} and {cn_amplitude} V")
    time = sampled()
    result = qdiv.buffer_figures(bench_table(time, cp_amplitude, cn_amplitude), 2 * PERIOD, 10 * PERIOD)
    assert result["buf_vce_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert result["buf_vbc_max_v"] == pytest.approx(0.7, abs=1e-3)
    assert result["buf_vbc_min_v"] == pytest.approx(-0.5, abs=1e-3)


def test_figures_without_division():
    print("checking a divider whose outputs sit at the balanced point")
    time = np.linspace(0, 12.5e-9, 6001)
    result = qdiv.figures(bench_table(time, ip_amplitude=0.0), 32, 4e-9)
    assert result["divides"] == 0
    assert result["swing_i_vpp"] == 0.0
    assert result["clock_peak_v"] == pytest.approx(0.2, abs=1e-3)
    assert "duty_pct" not in result


def test_figures_with_division():
    print("checking a divider at 2 GHz")
    time = np.linspace(0, 12.5e-9, 6001)
    result = qdiv.figures(bench_table(time), 32, 4e-9)
    assert result["divides"] == 1
    assert result["freq_ghz"] == pytest.approx(2.0, rel=1e-4)
    assert result["swing_i_vpp"] == pytest.approx(0.7, abs=1e-3)
    assert result["duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert result["quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["tank_freq_hz"] == pytest.approx(4.0e9, rel=1e-4)
    assert result["tank_swing_v"] == pytest.approx(0.4, abs=1e-3)


def late_table(time, start):
    """Bench signals of a divider that sits at balance until start and divides after it."""
    table = bench_table(time)
    divided = np.where(time < start, 1e-4, 0.35) * np.sin(2 * np.pi * FREQ * time)
    table["v(ip)"] = 0.9 + divided / 2
    table["v(in)"] = 0.9 - divided / 2
    return table


@pytest.mark.parametrize("start, divides", [(3e-9, 1), (4.5e-9, 0), (9e-9, 0)])
def test_figures_judge_division_from_start(start, divides):
    print(f"checking a divider that leaves balance at {start * 1e9:.1f} ns, judged from 4 ns")
    time = np.linspace(0, 12.5e-9, 6001)
    result = qdiv.figures(late_table(time, start), 32, 4e-9)
    assert result["divides"] == divides
    if divides:
        # The wave rises through zero at the start itself, which opens the first whole divided cycle
        assert result["division_start_ns"] == pytest.approx(3.0, abs=0.01)
    else:
        assert "duty_pct" not in result
        assert result["tank_freq_hz"] == pytest.approx(4.0e9, rel=1e-4)


@pytest.mark.parametrize("lock, middle, start", [(1, 1, 1), (1, 0, 0), (0, 1, 0), (0, 0, 0)])
def test_start_needs_both_codes(lock, middle, start):
    print(f"checking a start with division {lock} at the lock code and {middle} at the middle code")
    result = qdiv.start_figures({"divides": lock},
                                {"divides": middle, "swing_i_vpp": 0.6 * middle + 0.003, "tank_freq_hz": 3.09e9})
    assert result["start_divides"] == start
    assert result["mid_divides"] == middle
    assert result["mid_tank_ghz"] == pytest.approx(3.09)
