"""Power-down current measurement"""

from pathlib import Path

import pytest

from bluetank import power_down

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / f"power_down_{name}.log").read_text()


def test_known_log_gives_both_supplies():
    figures = power_down.currents(log("tt"))
    assert figures["idd_off_ua"] == pytest.approx(606.9817, rel=1e-6)
    assert figures["icc_off_ua"] == pytest.approx(137.3965, rel=1e-6)


def test_garbled_value_fails():
    with pytest.raises(power_down.MeasureError, match="idd_mean"):
        power_down.currents(log("garbled"))


def test_missing_supply_fails():
    with pytest.raises(power_down.MeasureError, match="icc_mean"):
        power_down.currents(log("missing"))


def test_current_into_a_supply_fails():
    with pytest.raises(power_down.MeasureError, match="does not deliver"):
        power_down.currents(log("wrong_sign"))


def test_aborted_run_fails_despite_its_figures():
    with pytest.raises(power_down.MeasureError, match="Timestep too small"):
        power_down.currents(log("aborted"))


def test_deck_holds_the_blocks_and_both_enables_low():
    text = power_down.bench_deck(Path("head.spice"), Path("cells.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("power-down bench")
    assert lines[1:5] == [".include head.spice", ".include cells.spice",
                          f".include {power_down.LEVELS[0]}", f".include {power_down.LEVELS[1]}"]
    assert "xren_bias 0 en_bias 0 rppd w=1u l=3u" in lines
    assert "xren_dco 0 en_dco 0 rppd w=1u l=3u" in lines
    assert lines[-1] == ".end"
