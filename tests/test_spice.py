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


SIGNOFF_SS_COLD = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.14",
                   "SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs", "SIGNOFF_HBT": "wcs",
                   "SIGNOFF_VCC": "1.425", "SIGNOFF_NDIV": "32", "SIGNOFF_SEED": "",
                   "SIGNOFF_DIR": "/nowhere", "SIGNOFF_HEADER": "/nowhere/header.spice"}


def clear_signoff(monkeypatch):
    for key in list(spice.os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)


def test_unknown_corner_fails(monkeypatch):
    clear_signoff(monkeypatch)
    with pytest.raises(spice.SimulationError, match="unknown corner nokit"):
        spice.corner("nokit")


def test_header_carries_the_corner(monkeypatch):
    clear_signoff(monkeypatch)
    text = spice.header("ss")
    assert "mos_ss" in text and "res_wcs" in text and "hbt_wcs" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text and ".param vcc=1.425" in text


def test_known_corner_from_the_limit_files(monkeypatch):
    clear_signoff(monkeypatch)
    spec = spice.corner("ff")
    assert (spec["process"], spec["temp"], spec["vdd"], spec["res"]) == ("ff", -40, 1.26, "bcs")
    assert spec["params"] == {"vcc": 1.575}


def test_crossing_corner_from_the_limit_files(monkeypatch):
    clear_signoff(monkeypatch)
    cold, hot = spice.corner("ss_cold"), spice.corner("ff_hot")
    assert (cold["process"], cold["temp"], cold["cap"]) == ("ss", -40, "wcs")
    assert (hot["process"], hot["temp"], hot["cap"]) == ("ff", 125, "bcs")
    assert cold["vdd"] == hot["vdd"] == 1.14


def test_corner_that_signoff_sets_comes_from_its_environment():
    spec = spice.corner("ss_cold", SIGNOFF_SS_COLD)
    assert spec["process"] == "ss" and spec["temp"] == "-40" and spec["hbt"] == "wcs"
    assert spec["params"] == {"vcc": "1.425"}


def test_signoff_settings_win_over_the_files(monkeypatch):
    # A sweep of the supply reaches the deck only through the environment
    environ = dict(SIGNOFF_SS_COLD, SIGNOFF_CORNER="ss", SIGNOFF_TEMP="125", SIGNOFF_VDD="1.08")
    for key, value in environ.items():
        monkeypatch.setenv(key, value)
    text = spice.header("ss")
    assert ".param vdd=1.08" in text and ".temp 125" in text and ".param vcc=1.425" in text
    assert ".param ndiv" not in text and ".param seed" not in text and ".param dir" not in text


def test_corner_that_signoff_did_not_set_is_read_from_the_files():
    spec = spice.corner("ff", SIGNOFF_SS_COLD)
    assert spec["process"] == "ff" and spec["temp"] == -40


def test_made_up_corner_fails_even_under_signoff(monkeypatch):
    clear_signoff(monkeypatch)
    with pytest.raises(spice.SimulationError, match="unknown corner nokit.*known: .*ss_cold"):
        spice.corner("nokit", SIGNOFF_SS_COLD)


def test_signoff_corner_without_its_process_fails():
    environ = {key: value for key, value in SIGNOFF_SS_COLD.items() if key != "SIGNOFF_PROCESS"}
    with pytest.raises(spice.SimulationError, match="without SIGNOFF_PROCESS"):
        spice.corner("ss_cold", environ)


@pytest.mark.parametrize("key", ["SIGNOFF_TEMP", "SIGNOFF_VCC"])
def test_garbled_signoff_setting_fails(key):
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.corner("ss_cold", dict(SIGNOFF_SS_COLD, **{key: "cold"}))


def test_corner_defined_twice_with_other_settings_fails(tmp_path):
    first, second = tmp_path / "a.limits.toml", tmp_path / "b.limits.toml"
    first.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.14\ntemp = 125\n')
    second.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.14\ntemp = -40\n')
    assert spice.corners(crossings=False, files=[first, first])["ss"]["temp"] == 125
    with pytest.raises(spice.SimulationError, match="differs between a.limits.toml and b.limits.toml"):
        spice.corners(crossings=False, files=[first, second])


def test_missing_block_fails():
    with pytest.raises(spice.SimulationError, match="missing block"):
        spice.block_netlist(["nokit_block"])


def test_drawn_block_is_read_from_its_extraction(monkeypatch, tmp_path):
    extraction = tmp_path / "qdiv_merged.spice"
    monkeypatch.setitem(spice.DRAWN, "qdiv", extraction)
    with pytest.raises(spice.SimulationError, match="make layout"):
        spice.block_netlist(["qdiv"])
    extraction.write_text("* qdiv, extracted\n.subckt qdiv a b\n.ends qdiv\n")
    assert spice.block_netlist(["qdiv"]).startswith("* qdiv, extracted")
    assert "bias" in spice.block_netlist(["bias"])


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


def test_table_header_names_its_columns():
    print("checking a wrdata header with the names asked for in both orders")
    line = "time v(a) i(vb)"
    assert spice.table_header("known.txt", line, ["v(a)", "i(vb)"]) == ["time", "v(a)", "i(vb)"]
    assert spice.table_header("known.txt", line, ["i(vb)", "v(a)"]) == ["time", "v(a)", "i(vb)"]


def test_table_header_without_time_or_a_name_fails():
    print("checking that a header without time first, an empty one and one short of a name are refused")
    with pytest.raises(ValueError, match="does not start with a time column"):
        spice.table_header("swapped.txt", "v(a) time i(vb)", ["v(a)"])
    with pytest.raises(ValueError, match="does not start with a time column"):
        spice.table_header("empty.txt", "", ["v(a)"])
    with pytest.raises(ValueError, match="short.txt lacks i\\(vc\\)"):
        spice.table_header("short.txt", "time v(a) i(vb)", ["v(a)", "i(vc)"])


def test_printed_figures_carry_their_scale(capsys):
    print("checking that each figure is printed under its own name and scale")
    spice.print_figures({"current_a": 98.5e-6, "delay_s": 2e-12},
                        [("delay_ps", "delay_s", 1e12), ("current_ua", "current_a", 1e6)])
    assert capsys.readouterr().out.splitlines()[-2:] == ["delay_ps = 2", "current_ua = 98.5"]
    with pytest.raises(KeyError):
        spice.print_figures({"current_a": 98.5e-6}, [("delay_ps", "delay_s", 1e12)])


def test_bench_folder_prefers_the_given_one_then_signoffs(monkeypatch, tmp_path, capsys):
    print("checking the run folder of a corner bench: given, then SIGNOFF_DIR, then build/")
    clear_signoff(monkeypatch)
    assert spice.bench_folder("bias", "ss", tmp_path / "given") == tmp_path / "given"
    assert spice.bench_folder("bias", "ss") == spice.ROOT / "build" / "bias" / "ss"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert spice.bench_folder("bbpd", "ff") == tmp_path / "signoff"
    assert capsys.readouterr().out.splitlines()[-1] == f"bbpd bench at ff in {tmp_path / 'signoff'}"


def test_bench_folder_refuses_an_unknown_corner(monkeypatch, tmp_path):
    clear_signoff(monkeypatch)
    with pytest.raises(spice.SimulationError, match="unknown corner nokit"):
        spice.bench_folder("bias", "nokit", tmp_path)
