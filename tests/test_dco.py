"""Oscillator bench tests that need no simulation"""

import numpy as np
import pytest

from bluetank import dco, spice


def test_code_lines_drive_binary_and_thermometer():
    print("checking the pin ties for coarse 5, fine 3")
    lines = dco.code_lines(1, 5, 3).splitlines()
    tie = {line.split()[1]: line.split()[2] for line in lines}
    assert [tie[f"c{bit}"] for bit in range(7)] == ["vdd", "vss", "vdd", "vss", "vss", "vss", "vss"]
    assert [tie[f"f{unit}"] for unit in range(5)] == ["vdd", "vdd", "vdd", "vss", "vss"]
    assert tie["band"] == "vdd" and tie["en"] == "vdd"
    assert len(lines) == 2 + 7 + 64


def test_code_lines_band_low():
    print("checking the band pin in the 3G band")
    tie = {line.split()[1]: line.split()[2] for line in dco.code_lines(0, 127, 64).splitlines()}
    assert tie["band"] == "vss"
    assert all(tie[f"c{bit}"] == "vdd" for bit in range(7))
    assert all(tie[f"f{unit}"] == "vdd" for unit in range(64))


@pytest.mark.parametrize("band, coarse, fine", [
    (2, 64, 32), (1, 128, 32), (1, -1, 32), (1, 64, 65), (1, 64, -1), (1, 64.0, 32),
])
def test_bad_codes_raise(band, coarse, fine):
    print(f"checking band {band} coarse {coarse} fine {fine}")
    with pytest.raises(ValueError):
        dco.deck("h", "c", band, coarse, fine)


@pytest.mark.parametrize("ndiv", [16, 0, "32"])
def test_bad_mode_raises(ndiv):
    print(f"checking ndiv {ndiv!r}")
    with pytest.raises(ValueError):
        dco.band_of_ndiv(ndiv)


@pytest.mark.parametrize("text, ndiv", [("32", 32), ("24.0", 24), (24, 24)])
def test_parse_ndiv(text, ndiv):
    print(f"checking ndiv given as {text!r}")
    assert dco.parse_ndiv(text) == ndiv


@pytest.mark.parametrize("text", ["24.5", "x", "", "16", None])
def test_parse_ndiv_rejects_bad_modes(text):
    print(f"checking ndiv given as {text!r}")
    with pytest.raises(ValueError):
        dco.parse_ndiv(text)


def test_modes_map_to_bands():
    print("checking ndiv 32 and 24")
    assert dco.band_of_ndiv(32) == 1 and dco.band_of_ndiv(24) == 0


def test_deck_step_follows_the_band():
    print("checking the time step and the bias block in both bands")
    fast = dco.deck("h", "c", 1, 64, 32)
    slow = dco.deck("h", "c", 0, 64, 32)
    assert "tstep=5.0000e-12" in fast
    assert "tstep=6.6667e-12" in slow
    assert "tstop=1.0000e-08" in fast
    assert " bias\n" in fast and "ib_dco band en c0" in fast
    assert " dco_buf\n" in fast and " qdiv\n" in fast


def test_deck_takes_a_short_run():
    print("checking the run length and window of a short run, and a window too long for its run")
    short = dco.deck("h", "c", 1, 64, 32, dco.SHORT_RUN_TIME, dco.SHORT_MEASURE_TIME)
    assert "tstop=5.0000e-09 tstart=3.0000e-09" in short
    bench = dco.deck("h", "c", 1, 64, 32, dco.BENCH_RUN_TIME, dco.BENCH_MEASURE_TIME)
    assert "tstop=4.2000e-09 tstart=2.5000e-09" in bench
    with pytest.raises(ValueError):
        dco.deck("h", "c", 1, 64, 32, 2e-9, 3e-9)


def synthetic_wave(freq=4.0e9, amplitude=0.2, cycles=16, points=4000, growth=0.0):
    time = np.linspace(0, cycles / freq, points)
    envelope = amplitude * (1 + growth * time / time[-1])
    swing = envelope * np.sin(2 * np.pi * freq * time)
    wave = {
        "time": time,
        "v(p)": 1.5 + swing,
        "v(n)": 1.5 - swing,
        "i(vvcc)": np.full(points, -4.0e-3),
        "v(ckp)": 0.9 + 0.5 * swing,
        "v(ckn)": 0.9 - 0.5 * swing,
        "v(xdco.xcore.tail)": np.full(points, 0.4),
        "v(xdco.xcore.b1)": 1.25 - 0.8 * swing,
        "v(xdco.xcore.b2)": 1.25 + 0.8 * swing,
        "v(xdco.xcore.ca)": 1.5 + 0.1 * swing,
        "v(xdco.xcore.cb)": 1.5 - 0.1 * swing,
        "v(xdco.xcore.swg)": np.zeros(points),
        "v(xdco.xfine.xp)": 0.3 + 0.9 * swing,
        "v(xdco.xfine.xn)": 0.3 - 0.9 * swing,
    }
    for unit in (0, 1, 62, 63):
        wave[f"v(xdco.xfine.g{unit})"] = np.full(points, 0.0 if unit < 2 else 1.2)
    for bit in range(7):
        wave[f"v(xdco.xcoarse.xa{bit})"] = 0.6 + 0.9 * swing
        wave[f"v(xdco.xcoarse.xb{bit})"] = 0.6 - 0.9 * swing
        wave[f"v(xdco.xcoarse.g{bit})"] = np.zeros(points)
        wave[f"v(xdco.xcoarse.h{bit})"] = np.zeros(points)
        wave[f"v(xdco.xcoarse.s{bit})"] = np.full(points, 0.6)
    return wave


def test_figures_of_a_known_wave():
    print("checking figures of a 4 GHz, 0.2 V a side wave")
    result = dco.figures(synthetic_wave())
    assert result["frequency"] == pytest.approx(4.0e9, rel=1e-4)
    assert result["amplitude"] == pytest.approx(0.4, rel=1e-3)
    assert result["clock_amplitude"] == pytest.approx(0.2, rel=1e-3)
    assert result["icc"] == pytest.approx(4.0e-3)
    assert result["vce_max"] == pytest.approx(1.3, rel=1e-3)
    assert result["vbc_max"] == pytest.approx(-0.25 + 0.36, rel=1e-3)
    assert result["switch_vgc"] == pytest.approx(1.52, rel=1e-3)
    assert result["switch_vds"] == pytest.approx(0.04, rel=1e-3)
    assert result["coarse_vgc"] == pytest.approx(0.78, rel=1e-3)
    assert result["coarse_vds"] == pytest.approx(0.36, rel=1e-3)
    assert result["fine_vgc"] == pytest.approx(1.2 - 0.3 + 0.18, rel=1e-3)
    assert result["oxide_stress"] == pytest.approx(1.52, rel=1e-3)


def test_stress_takes_the_worse_device_in_both_orders():
    print("checking that the higher stress wins on either side and in either bank")
    wave = synthetic_wave()
    wave["v(xdco.xcoarse.xa3)"] = wave["v(xdco.xcoarse.xa3)"] + 1.0
    assert dco.figures(wave)["coarse_vgc"] == pytest.approx(1.78, rel=1e-3)
    wave = synthetic_wave()
    wave["v(xdco.xcoarse.xb5)"] = wave["v(xdco.xcoarse.xb5)"] + 1.0
    assert dco.figures(wave)["coarse_vgc"] == pytest.approx(1.78, rel=1e-3)
    wave = synthetic_wave()
    wave["v(xdco.xfine.xn)"] = wave["v(xdco.xfine.xn)"] - 1.0
    high_fine = dco.figures(wave)
    assert high_fine["fine_vgc"] == pytest.approx(1.2 - 0.3 + 1.0 + 0.18, rel=1e-3)
    assert high_fine["oxide_stress"] == pytest.approx(high_fine["fine_vgc"])


def test_stress_takes_a_pull_down_above_the_switches():
    print("checking that a pull-down gate above the switches sets the bank's figure, and the reverse")
    wave = synthetic_wave()
    wave["v(xdco.xcoarse.h6)"] = np.full(len(wave["time"]), 2.0)
    high_pull_down = dco.figures(wave)
    assert high_pull_down["pull_down_vgc"] == pytest.approx(2.0 - 0.6 + 0.18, rel=1e-3)
    assert high_pull_down["coarse_vgc"] == pytest.approx(1.58, rel=1e-3)
    assert high_pull_down["oxide_stress"] == pytest.approx(1.58, rel=1e-3)

    wave = synthetic_wave()
    wave["v(xdco.xcoarse.h2)"] = np.full(len(wave["time"]), 0.3)
    wave["v(xdco.xcoarse.g2)"] = np.full(len(wave["time"]), 1.9)
    high_switch = dco.figures(wave)
    assert high_switch["pull_down_vgc"] == pytest.approx(0.78, rel=1e-3)
    assert high_switch["coarse_vgc"] == pytest.approx(1.9 - 0.6 + 0.18, rel=1e-3)


def test_stress_takes_the_pull_down_gate_to_its_source():
    print("checking a pull-down whose source sits below its drain")
    wave = synthetic_wave()
    wave["v(xdco.xcoarse.h1)"] = np.full(len(wave["time"]), 1.2)
    wave["v(xdco.xcoarse.s1)"] = np.full(len(wave["time"]), -0.5)
    assert dco.figures(wave)["pull_down_vgc"] == pytest.approx(1.7, rel=1e-3)


def test_figures_take_the_higher_collector_in_both_orders():
    print("checking that the higher collector wins on either side")
    wave = synthetic_wave()
    wave["v(p)"] = wave["v(p)"] + 0.1
    high_p = dco.figures(wave)["vce_max"]
    wave = synthetic_wave()
    wave["v(n)"] = wave["v(n)"] + 0.1
    high_n = dco.figures(wave)["vce_max"]
    assert high_p == pytest.approx(1.4, rel=1e-3)
    assert high_n == pytest.approx(1.4, rel=1e-3)


def test_a_dead_tank_gives_no_frequency():
    print("checking a wave that never oscillates")
    with pytest.raises(ValueError):
        dco.figures(synthetic_wave(amplitude=0.0))


def test_a_small_swing_gives_no_frequency():
    print("checking a wave under the minimum swing, and one just above it")
    with pytest.raises(ValueError, match="minimum"):
        dco.figures(synthetic_wave(amplitude=0.09))
    assert dco.figures(synthetic_wave(amplitude=0.11))["amplitude"] == pytest.approx(0.22, rel=1e-3)


def test_a_growing_swing_gives_no_frequency():
    print("checking a wave still growing or decaying in the window")
    with pytest.raises(ValueError, match="moved"):
        dco.figures(synthetic_wave(growth=0.3))
    with pytest.raises(ValueError, match="moved"):
        dco.figures(synthetic_wave(growth=-0.2))


def test_stress_needs_every_probe():
    print("checking a waveform without a bank probe")
    wave = synthetic_wave()
    del wave["v(xdco.xcoarse.g4)"]
    with pytest.raises(spice.SimulationError):
        dco.figures(wave)


@pytest.mark.parametrize("probe", ["v(xdco.xcoarse.h5)", "v(xdco.xcoarse.s0)"])
def test_stress_needs_every_pull_down_probe(probe):
    print(f"checking a waveform without {probe}")
    wave = synthetic_wave()
    del wave[probe]
    with pytest.raises(spice.SimulationError, match="lacks"):
        dco.figures(wave)


def test_read_wave_rejects_missing_and_garbled_files(tmp_path):
    print("checking a missing, an empty and a garbled waveform file")
    with pytest.raises(spice.SimulationError):
        dco.read_wave(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(spice.SimulationError):
        dco.read_wave(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(p) v(n)\n0 1\n")
    with pytest.raises(spice.SimulationError):
        dco.read_wave(garbled)
    text = tmp_path / "text.txt"
    text.write_text("time v(p)\n0 1.5\n1e-12 nope\n")
    with pytest.raises(spice.SimulationError):
        dco.read_wave(text)


def test_read_wave_reads_columns(tmp_path):
    print("checking a small waveform file")
    path = tmp_path / "wave.txt"
    path.write_text("time v(p)\n0 1.5\n1e-12 1.6\n")
    wave = dco.read_wave(path)
    assert wave["v(p)"] == pytest.approx([1.5, 1.6])


def test_carry_steps_of_binary_weights():
    print("checking the carries of exact binary weights")
    steps = dco.carry_steps([2.0 ** bit for bit in range(7)])
    assert steps.shape == (127,)
    assert steps == pytest.approx(np.ones(127))


def weights_of_carries(first, second):
    """Bit weights whose carry into code 8 is first LSB, into code 32 second LSB, others 1 LSB."""
    carries = [1.0] * 7
    carries[3], carries[5] = first, second
    weights = []
    for carry in carries:
        weights.append(carry + sum(weights))
    return weights


@pytest.mark.parametrize("first, second, carry", [(1.8, 1.3, 8), (1.3, 1.8, 32)])
def test_carry_steps_find_the_largest_carry(first, second, carry):
    print(f"checking carries of {first} and {second} LSB, worst into {carry}")
    steps = dco.carry_steps(weights_of_carries(first, second))
    assert steps.shape == (127,)
    code = int(np.argmax(steps)) + 1
    assert code & -code == carry
    assert steps.max() == pytest.approx(1.8)
    assert steps.min() == pytest.approx(1.0)
    assert np.sum(steps > 1.5) == 2 ** (6 - int(np.log2(carry)))


def test_carry_steps_reject_garbled_weights():
    print("checking a short and a non-finite weight list")
    with pytest.raises(ValueError):
        dco.carry_steps([1, 2, 4])
    with pytest.raises(ValueError):
        dco.carry_steps([1, 2, 4, 8, 16, np.nan, 64])


def bank_results(weights, fine_fraction, msb_extra=0.0, band=1):
    """Frequencies of an ideal tank whose u = 1/f^2 falls by each bit's weight, fine units equal."""
    u_bottom = 1 / 3.6e9 ** 2
    lsb = (u_bottom - 1 / 4.4e9 ** 2) / 127
    fine_span = fine_fraction * lsb

    def freq(coarse, fine):
        u = u_bottom - sum(weights[bit] for bit in range(7) if coarse >> bit & 1) * lsb
        if coarse == 63:
            u += msb_extra * lsb
        return {"frequency": 1 / np.sqrt(u - fine_span * fine / 64)}

    return {code: freq(*code) for code in dco.BENCH_CODES}


def test_bit_weights_from_code_zero_and_from_an_anchor():
    print("checking the bit weights of an uneven bank, with code 0 run and solved from code 73")
    weights = [1.0, 2.1, 3.9, 8.2, 15.7, 32.3, 62.0]
    results = bank_results(weights, 5.0)
    results[(73, 0)] = {"frequency": 1 / np.sqrt(1 / results[(0, 0)]["frequency"] ** 2
                                                 - (weights[0] + weights[3] + weights[6]) * (1 / 3.6e9 ** 2 - 1 / 4.4e9 ** 2) / 127)}
    lsb = (1 / 3.6e9 ** 2 - 1 / 4.4e9 ** 2) / 127
    measured, zero = dco.bit_weights(results)
    assert np.array(measured) / lsb == pytest.approx(weights, rel=1e-9)
    assert zero == pytest.approx(1 / 3.6e9 ** 2, rel=1e-12)
    del results[(0, 0)]
    solved, solved_zero = dco.bit_weights(results, (73, 0))
    assert np.array(solved) / lsb == pytest.approx(weights, rel=1e-6)
    assert solved_zero == pytest.approx(zero, rel=1e-12)


def test_bit_weights_reject_a_missing_bit_and_an_anchor_of_one_bit():
    print("checking a missing bit run and an anchor with one bit set")
    results = bank_results([2.0 ** bit for bit in range(7)], 5.0)
    del results[(0, 0)]
    with pytest.raises(ValueError, match="two or more coarse bits"):
        dco.bit_weights(results, (64, 0))
    with pytest.raises(ValueError, match="two or more coarse bits"):
        dco.bit_weights(results, (64, 32))
    del results[(4, 0)]
    with pytest.raises(ValueError, match="lack"):
        dco.bit_weights(results, (127, 0))


def test_band_summary_of_a_binary_bank():
    print("checking range, steps and span of an exact binary bank")
    result = dco.band_summary(bank_results([2.0 ** bit for bit in range(7)], 5.0), 1)
    assert result["below_target_pct"] == pytest.approx(10.0)
    assert result["fine_span_steps"] == pytest.approx(5.0, rel=1e-6)
    assert result["superposition_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["above_target_pct"] > 10.0
    assert result["coarse_step_max_hz"] > result["coarse_step_mean_hz"]


@pytest.mark.parametrize("first, second, carry", [(1.8, 1.3, 8), (1.3, 1.8, 32)])
def test_band_summary_takes_the_worst_carry_in_both_orders(first, second, carry):
    print(f"checking the span against carries of {first} and {second} LSB")
    result = dco.band_summary(bank_results(weights_of_carries(first, second), 3.6), 1)
    assert result["worst_carry"] == carry
    assert result["fine_span_steps"] == pytest.approx(2.0, rel=1e-6)


def test_band_summary_counts_the_measured_msb_carry():
    print("checking that a measured MSB carry larger than the weights predict wins")
    result = dco.band_summary(bank_results([2.0 ** bit for bit in range(7)], 6.0, msb_extra=2.0), 1)
    assert result["worst_carry"] == 64
    assert result["fine_span_steps"] == pytest.approx(2.0, rel=1e-6)


def test_band_summary_of_a_band_that_misses():
    print("checking a band whose bottom lies above the target")
    results = bank_results([2.0 ** bit for bit in range(7)], 5.0)
    shifted = {code: {"frequency": value["frequency"] * 1.2} for code, value in results.items()}
    assert dco.band_summary(shifted, 1)["below_target_pct"] < 0


def test_band_summary_rejects_missing_codes_and_a_falling_carry():
    print("checking missing codes and a carry that lowers the frequency")
    results = bank_results([2.0 ** bit for bit in range(7)], 5.0)
    del results[(8, 0)]
    with pytest.raises(ValueError, match="lack"):
        dco.band_summary(results, 1)
    weights = [2.0 ** bit for bit in range(7)]
    weights[6] = 40.0
    with pytest.raises(ValueError, match="does not raise"):
        dco.band_summary(bank_results(weights, 5.0), 1)


def test_amplitude_of_a_known_sine():
    print("checking the amplitude of a 0.3 V sine on a 1 V offset, both signs")
    from bluetank.measure import amplitude
    time = np.linspace(0, 10e-9, 5001)
    sine = 0.3 * np.sin(2 * np.pi * 1e9 * time)
    assert amplitude(time, 1.0 + sine) == pytest.approx(0.3, rel=1e-3)
    assert amplitude(time, -1.0 - sine) == pytest.approx(0.3, rel=1e-3)
    assert amplitude(time, 1.0 + 2 * sine) == pytest.approx(0.6, rel=1e-3)


def test_amplitude_rejects_flat_and_garbled_input():
    print("checking a flat, a short and a non-finite waveform")
    from bluetank.measure import amplitude
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        amplitude(time, np.ones(101))
    with pytest.raises(ValueError):
        amplitude(time, np.ones(50))
    value = np.sin(2 * np.pi * 5e9 * time)
    value[7] = np.nan
    with pytest.raises(ValueError):
        amplitude(time, value)


def test_code_table_round_trip(tmp_path):
    print("checking that the code table reads back what the bench wrote")
    results = bank_results([2.0 ** bit for bit in range(7)], 5.0)
    for result in results.values():
        result.update(amplitude=0.4, icc=4e-3, oxide_stress=1.2)
    path = tmp_path / "codes_band1.csv"
    dco.write_codes(path, results)
    back = dco.read_codes(path)
    assert set(back) == set(results)
    assert back[(64, 32)]["frequency"] == pytest.approx(results[(64, 32)]["frequency"], abs=1e-5)


def test_code_table_rejects_garbled_files(tmp_path):
    print("checking a missing table, a wrong heading and a garbled line")
    with pytest.raises(ValueError):
        dco.read_codes(tmp_path / "none.csv")
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("coarse,fine,GHz\n0,0,3.6\n")
    with pytest.raises(ValueError):
        dco.read_codes(wrong)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(",".join(dco.CODE_COLUMNS) + "\n0,0,3.6e9,0.4,x,1.2\n")
    with pytest.raises(ValueError):
        dco.read_codes(garbled)
    outside = tmp_path / "outside.csv"
    outside.write_text(",".join(dco.CODE_COLUMNS) + "\n128,0,3.6e9,0.4,4e-3,1.2\n")
    with pytest.raises(ValueError):
        dco.read_codes(outside)


def test_tuning_curves_pass_through_the_simulated_codes():
    print("checking the tuning curves of an exact binary bank")
    results = bank_results([2.0 ** bit for bit in range(7)], 5.0)
    curves = dco.tuning_curves(results)
    for (coarse, fine), result in results.items():
        if fine in curves:
            assert curves[fine][coarse] == pytest.approx(result["frequency"], rel=1e-9)
    assert np.all(np.diff(curves[0]) > 0)
    assert np.all(curves[64] > curves[32]) and np.all(curves[32] > curves[0])
