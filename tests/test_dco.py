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
        dco.deck("h", "c", band, coarse, fine, "w.txt")


def test_deck_step_follows_the_band():
    print("checking the time step in both bands")
    fast = dco.deck("h", "c", 1, 64, 32, "w.txt")
    slow = dco.deck("h", "c", 0, 64, 32, "w.txt")
    assert "tran 5.0000e-12" in fast
    assert "tran 6.6667e-12" in slow


def synthetic_wave(freq=4.0e9, amplitude=0.2, cycles=30, points=6000):
    time = np.linspace(0, cycles / freq, points)
    swing = amplitude * np.sin(2 * np.pi * freq * time)
    return {
        "time": time,
        "v(p)": 1.5 + swing,
        "v(n)": 1.5 - swing,
        "vvcc#branch": np.full(points, -4.0e-3),
        "v(xdco.xcore.tail)": np.full(points, 0.4),
        "v(xdco.xcore.b1)": 1.25 - 0.8 * swing,
        "v(xdco.xcore.b2)": 1.25 + 0.8 * swing,
        "v(xdco.xcore.ca)": 1.5 + 0.1 * swing,
        "v(xdco.xcore.cb)": 1.5 - 0.1 * swing,
        "v(xdco.xcore.swg)": np.zeros(points),
    }


def test_figures_of_a_known_wave():
    print("checking figures of a 4 GHz, 0.2 V wave")
    result = dco.figures(synthetic_wave())
    assert result["frequency"] == pytest.approx(4.0e9, rel=1e-4)
    assert result["amplitude"] == pytest.approx(0.4, rel=1e-3)
    assert result["icc"] == pytest.approx(4.0e-3)
    assert result["vce_max"] == pytest.approx(1.3, rel=1e-3)
    assert result["vcb_max"] == pytest.approx(0.25 + 0.36, rel=1e-3)
    assert result["vbc_max"] == pytest.approx(-0.25 + 0.36, rel=1e-3)
    assert result["switch_vgs_max"] == pytest.approx(1.52, rel=1e-3)


def test_figures_take_the_worse_device_in_both_orders():
    print("checking that the higher collector wins on either side")
    wave = synthetic_wave()
    wave["v(p)"] = wave["v(p)"] + 0.1
    high_p = dco.figures(wave)["vce_max"]
    wave = synthetic_wave()
    wave["v(n)"] = wave["v(n)"] + 0.1
    high_n = dco.figures(wave)["vce_max"]
    assert high_p == pytest.approx(1.4, rel=1e-3)
    assert high_n == pytest.approx(1.4, rel=1e-3)


def test_figures_of_a_dead_oscillator_raise():
    print("checking a wave that never oscillates")
    wave = synthetic_wave(amplitude=0.0)
    with pytest.raises(ValueError):
        dco.figures(wave)


def test_read_wave_rejects_missing_and_garbled_files(tmp_path):
    print("checking a missing and a garbled waveform file")
    with pytest.raises(spice.SimulationError):
        dco.read_wave(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(p) v(n)\n0 1\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        dco.read_wave(garbled)


def test_read_wave_reads_columns(tmp_path):
    print("checking a small waveform file")
    path = tmp_path / "wave.txt"
    path.write_text("time v(p)\n0 1.5\n1e-12 1.6\n")
    wave = dco.read_wave(path)
    assert wave["v(p)"] == pytest.approx([1.5, 1.6])


def test_summary_in_both_directions():
    print("checking coarse step, fine gain and span")
    results = {(63, 32): {"frequency": 3.990e9}, (64, 32): {"frequency": 3.9964e9},
               (64, 0): {"frequency": 3.980e9}, (64, 64): {"frequency": 4.012e9}}
    summary = dco.summary(results)
    assert summary["coarse_step"] == pytest.approx(6.4e6)
    assert summary["fine_gain"] == pytest.approx(0.5e6)
    assert summary["fine_span_steps"] == pytest.approx(5.0)
    results[(64, 0)], results[(64, 64)] = results[(64, 64)], results[(64, 0)]
    assert dco.summary(results)["fine_gain"] == pytest.approx(-0.5e6)
