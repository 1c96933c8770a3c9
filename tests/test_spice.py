"""Runner failures that must stop a bench"""

from pathlib import Path

import pytest

from bluetank import spice
from bluetank.loop import LoopSetup, compile_logic


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.kit_root()


def test_kit_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="not under"):
        spice.kit_root()


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.corner("nokit")


def test_header_carries_the_corner():
    text = spice.header("ss")
    assert "mos_ss" in text and "res_wcs" in text and "hbt_wcs" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text and ".param vcc=1.425" in text


def test_missing_block_fails():
    with pytest.raises(spice.SimulationError, match="missing block"):
        spice.block_netlist(["nokit_block"])


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice"):
        spice.run("title\n.end\n", tmp_path / "run")


def test_missing_iverilog_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="iverilog"):
        compile_logic(LoopSetup(), tmp_path)


def test_ngspice_error_fails(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nxmissing a 0 nokit_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "run")


def test_figures_are_parsed_and_garble_is_skipped():
    figures = spice.parse_figures("gain_db = 41.5\nnoise = abc\nf = -3e9\nnot a figure\n")
    assert figures == {"gain_db": 41.5, "f": -3e9}


CASES = Path(__file__).parent / "cases"


def test_klu_warning_alone_passes():
    log = (CASES / "spice_klu_warning.log").read_text()
    assert "Warning: singular matrix" in log
    assert spice.log_problems(log) == []


@pytest.mark.parametrize("name", ["spice_klu_singular_failure.log", "spice_timestep_failure.log",
                                  "spice_no_convergence.log"])
def test_real_failures_still_fail(name):
    log = (CASES / name).read_text()
    problems = spice.log_problems(log)
    print(f"{name}: {len(problems)} failure lines, first {problems[:1]}")
    assert problems


def test_singular_matrix_that_is_not_the_warning_fails():
    assert spice.log_problems("Error: singular matrix\n")
    assert spice.log_problems("doAnalyses: singular matrix\n")
    warning = (CASES / "spice_klu_warning.log").read_text()
    assert spice.log_problems(warning + "\ntran simulation(s) aborted\n")
