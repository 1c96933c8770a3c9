"""Bias bench tests"""

from pathlib import Path

import numpy as np
import pytest

from bluetank import bias

CASES = Path(__file__).resolve().parent / "cases"


def known():
    return bias.read_table(CASES / "bias_start_known.txt")


def test_known_table_gives_its_figures():
    figures = bias.figures_of(known())
    assert figures["i_dco_a"] == pytest.approx(100e-6, rel=1e-9)
    assert figures["i_div_a"] == pytest.approx(98e-6, rel=1e-9)
    assert figures["i_obuf_a"] == pytest.approx(102e-6, rel=1e-9)
    # buf enters 1% at 19 + 4/5 us, the others at 18.9 us
    assert figures["start_s"] == pytest.approx(19.8e-6, abs=1e-12)
    assert figures["start_output"] == "buf"
    # en crosses 0.6 V at 35.005 us and dco enters 1% at 35.2 + 0.1 * 49/50 us
    assert figures["restart_s"] == pytest.approx(0.293e-6, abs=1e-12)
    assert figures["restart_output"] == "dco"
    assert figures["off_a"] == pytest.approx(3e-9, rel=1e-9)
    assert figures["power_w"] == pytest.approx(0.72e-3, rel=1e-9)
    assert figures["core_power_w"] == pytest.approx(0.12e-3, rel=1e-6)
    assert figures["supply_off_a"] == pytest.approx(2e-9, rel=1e-9)


def test_slowest_output_is_found_in_either_order():
    wave = known()
    wave["i(va1)"], wave["i(va2)"] = wave["i(va2)"].copy(), wave["i(va1)"].copy()
    figures = bias.figures_of(wave)
    assert figures["start_s"] == pytest.approx(19.8e-6, abs=1e-12)
    assert figures["start_output"] == "dco"
    assert figures["restart_s"] == pytest.approx(0.293e-6, abs=1e-12)
    assert figures["restart_output"] == "buf"


def test_exponential_settling_matches_its_time_constant():
    time = np.linspace(0, 10e-6, 20001)
    tau = 0.4e-6
    value = 50e-6 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau))
    settled = bias.settle_time(time, value, 50e-6, 0.5e-6, 10e-6)
    assert settled == pytest.approx(0.5e-6 + tau * np.log(100), abs=2e-9)


def test_overshoot_counts_until_it_returns_inside_the_band():
    time = np.array([0, 1, 2, 3, 4]) * 1e-6
    value = np.array([0, 105, 100, 100, 100]) * 1e-6
    assert bias.settle_time(time, value, 100e-6, 0, 4e-6) == pytest.approx(1.8e-6, abs=1e-15)


def test_output_still_moving_at_the_end_fails():
    wave = known()
    wave["i(va3)"][-1] = 90e-6
    with pytest.raises(ValueError, match="from its final value"):
        bias.figures_of(wave)


def test_reversed_output_current_fails():
    wave = known()
    wave["i(va4)"] = -wave["i(va4)"]
    with pytest.raises(ValueError, match="not a positive current"):
        bias.figures_of(wave)


def test_reversed_supply_current_fails():
    wave = known()
    wave["i(vdd)"] = -wave["i(vdd)"]
    with pytest.raises(ValueError, match="supply delivers"):
        bias.figures_of(wave)


def test_missing_enable_edge_fails():
    wave = known()
    wave["v(en)"] = np.where(wave["time"] > 30e-6, 0.0, wave["v(en)"])
    with pytest.raises(ValueError, match="no rising crossing"):
        bias.figures_of(wave)


def test_garbled_table_fails():
    with pytest.raises(ValueError, match="not a number"):
        bias.read_table(CASES / "bias_start_garbled.txt")


def test_table_without_a_column_fails():
    with pytest.raises(ValueError, match="lacks i\\(vdd\\)"):
        bias.read_table(CASES / "bias_start_missing_column.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="missing waveform table"):
        bias.read_table(tmp_path / "bias_start.txt")


def test_deck_takes_the_header_and_cells_after_its_title():
    text = bias.deck(Path("/corner/header.spice"), Path("/corner/cells.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("bias start-up")
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == ".include /corner/cells.spice"
    assert "wrdata bias_start.txt" in text
    assert lines[-1] == ".end"
