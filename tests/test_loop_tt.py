"""Start-phase calibration of the whole-loop run"""

import re
from pathlib import Path

import numpy as np
import pytest

from bluetank.loop import HELD_SAVED, LoopSetup, analyse, deck, last_time, pause_artefacts
from bluetank.loop_tt import SAFE_WAIT, reference_shift, register_windows

CASES = Path(__file__).parent / "cases"

PERIOD = 8e-9
CLOCK = 0.5e-9


def square(time, edges, width):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = 1.2
    return value


def waves(release=58.04e-9, clock_phase=0.21e-9, delay=7.7e-9, reference_phase=2.0e-9, setup=0.0):
    """A calibration run: the divider counts the first clock edge at least setup after its release."""
    time = np.arange(0, 80e-9, 2e-12)
    clock_edges = np.arange(clock_phase, 80e-9, CLOCK)
    first = clock_edges[clock_edges > release + setup][0]
    reference_edges = np.arange(reference_phase, 80e-9, PERIOD)
    return {
        "time": time,
        "v(div_rst_n)": np.where(time >= release, 1.2, 0.0),
        "v(div2)": square(time, clock_edges, CLOCK / 2),
        "v(ref)": square(time, reference_edges, PERIOD / 2),
        "v(fb)": square(time, [first + delay], PERIOD / 2),
    }, first, reference_edges


def predicted_error(shift, release, clock_phase, delay, reference_phase):
    clock_edges = np.arange(clock_phase, 200e-9, CLOCK)
    first = clock_edges[clock_edges > release + shift][0]
    feedback = first + delay
    references = np.arange(reference_phase, 200e-9, PERIOD) + shift
    return feedback - references[np.argmin(np.abs(references - feedback))]


@pytest.mark.parametrize("clock_phase", [0.05e-9, 0.21e-9, 0.30e-9, 0.44e-9])
def test_shift_lands_near_the_target(clock_phase):
    data, _, _ = waves(clock_phase=clock_phase)
    shift, error = reference_shift(data, 1.2, 16, 50e-12)
    assert 0 <= shift < CLOCK
    assert abs(abs(error) - 50e-12) < 5e-12
    # The model takes the start error as a plain float; a numpy scalar breaks its list-based detector
    assert type(shift) is float and type(error) is float
    assert predicted_error(shift, 58.04e-9, clock_phase, 7.7e-9, 2.0e-9) == pytest.approx(error, abs=3e-12)


def test_signed_aim_lands_on_its_own_side():
    data, _, _ = waves(clock_phase=0.21e-9)
    for target in (-3e-12, 3e-12):
        _, error = reference_shift(data, 1.2, 16, target, signs=(1,))
        assert error == pytest.approx(target, abs=1.5e-12)


def test_missing_feedback_edge_fails():
    data, _, _ = waves()
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(Exception):
        reference_shift(data, 1.2, 16, 50e-12)


def test_unreachable_start_fails():
    # A release far from any reference edge cannot give a start near 50 ps
    data, _, _ = waves(release=62.03e-9)
    with pytest.raises(Exception):
        reference_shift(data, 1.2, 16, 50e-12)


def test_edge_inside_the_setup_time_is_not_taken_as_counted():
    # The first clock edge comes 34 ps after the release and the divider counts the next one;
    # the shift must still land the start near 50 ps and keep the release clear of the clock
    release = 58.04e-9
    clock_phase = (release + 34e-12) % CLOCK
    data, first, _ = waves(release=release, clock_phase=clock_phase, setup=120e-12)
    assert first - release == pytest.approx(534e-12, abs=2e-12)
    shift, error = reference_shift(data, 1.2, 16, 50e-12)
    wait = (first - release - shift) % CLOCK
    assert wait >= SAFE_WAIT[0] - 1e-15
    assert abs(abs(error) - 50e-12) < 5e-12


def held_deck(logic, fine=37):
    setup = LoopSetup(logic=logic, coarse=71, fine_integer=fine, stop=50e-9)
    return deck(setup, None, "header.spice", "cells.spice", HELD_SAVED)


def test_loop_deck_sets_its_truncation_tolerance_before_the_run():
    # ngspice drops trtol to 1 with XSPICE devices present; the deck states its own before tran
    text = deck(LoopSetup(), "loop.vvp", "header.spice", "cells.spice")
    lines = text.splitlines()
    assert lines.index("set xtrtol=1") < next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert "set xtrtol=7" in deck(LoopSetup(truncation=7), "loop.vvp", "header.spice", "cells.spice")
    assert "set xtrtol=1" in held_deck("held")


def test_held_deck_holds_the_codes_without_the_logic():
    text = held_deck("held")
    assert "d_cosim" not in text
    highs = [line for line in text.splitlines() if line.startswith("vf") and line.endswith("{vdd}")]
    assert len(highs) == 37
    coarse = {line.split()[0]: line.split()[3] for line in text.splitlines() if re.match(r"vc\d ", line)}
    assert [coarse[f"vc{bit}"] != "0" for bit in range(7)] == [bool(71 >> bit & 1) for bit in range(7)]


def test_toggling_deck_swaps_two_units_in_antiphase():
    text = held_deck("toggling")
    pulses = {line.split()[1]: line for line in text.splitlines() if "pulse(" in line and line.startswith("vf")}
    assert set(pulses) == {"f36", "f37"}
    assert "pulse({vdd} 0" in pulses["f36"] and "pulse(0 {vdd}" in pulses["f37"]
    statics = [line for line in text.splitlines() if re.match(r"vf\d+ f\d+ 0 \{vdd\}$", line)]
    assert len(statics) == 36


def test_toggling_needs_a_unit_on_each_side():
    with pytest.raises(ValueError):
        held_deck("toggling", fine=0)
    with pytest.raises(ValueError):
        held_deck("held", fine=65)


def test_run_ends_a_count_of_cycles_after_the_trigger():
    setup = LoopSetup(stop=1e-6, hold_after=32, trigger="v(lock)")
    text = deck(setup, "loop.vvp", "header.spice", "cells.spice", threshold=0.6)
    assert "stop when v(lock) > 0.6000" in text
    assert f"let finish = last + {32 * 8e-9:.6e}" in text
    assert "resume" in text
    assert "resume" not in deck(LoopSetup(), "loop.vvp", "header.spice", "cells.spice")


PAUSED_LOG = """
10: condition met: stop  when v(lock) > 0.6
doAnalyses: Too many iterations without convergence

tran simulation interrupted
11: condition met: stop  when time > 2.23822e-06
doAnalyses: pause requested
"""


def test_pause_report_is_told_from_a_real_fault():
    assert pause_artefacts(PAUSED_LOG)
    # a fault with no stop before it, or a run that never met its closing time, is a fault
    assert not pause_artefacts(PAUSED_LOG.replace("10: condition met: stop  when v(lock) > 0.6\n", ""))
    assert not pause_artefacts(PAUSED_LOG.split("11:")[0])
    assert not pause_artefacts(PAUSED_LOG + "Error: timestep too small\n")
    assert not pause_artefacts("doAnalyses: pause requested\n")


def test_pause_near_the_count_ends_at_the_stop_time():
    # the trigger rose fewer than the held cycles before the end, so no closing condition is met
    unclosed = PAUSED_LOG.split("11:")[0]
    print("pause with the transient ended at its stop time")
    assert pause_artefacts(unclosed, reached_stop=True)
    assert not pause_artefacts(unclosed, reached_stop=False)
    assert not pause_artefacts(unclosed + "Error: timestep too small\n", reached_stop=True)
    assert not pause_artefacts(unclosed.replace("10: condition met: stop  when v(lock) > 0.6\n", ""),
                               reached_stop=True)


def test_last_time_of_a_waveform_file():
    cases = Path(__file__).parent / "cases"
    print("last time point of a written run and of one with no rows")
    assert last_time(cases / "loop_waves_ended.txt") == pytest.approx(1.0264e-6, rel=1e-9)
    assert last_time(cases / "loop_waves_empty.txt") is None


def lock_waves(flag_rise, flag_fall=None, cycles=80, start=50e-12, settle=30):
    """A run whose phase error ramps from its start to +2 ps and whose lock flag rises at a given cycle."""
    step = 10e-12
    time = np.arange(0, (cycles + 1.5) * PERIOD, step)
    reference = 2e-9 + np.arange(cycles + 1) * PERIOD
    errors = np.concatenate([np.linspace(start, 2e-12, settle), np.full(cycles + 1 - settle, 2e-12)])
    half = PERIOD / 2
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for edge, error in zip(reference, errors):
        ref[(time >= edge) & (time < edge + half)] = 1.2
        fb[(time >= edge + error) & (time < edge + error + half)] = 1.2
    lock = np.zeros_like(time)
    if flag_rise is not None:
        lock[time >= reference[flag_rise] + 1e-9] = 1.2
        if flag_fall is not None:
            lock[time >= reference[flag_fall] + 1e-9] = 0.0
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(lock)": lock,
            "v(div_rst_n)": np.where(time > 1e-9, 1.2, 0.0), "v(gear1)": np.zeros_like(time),
            "v(gear0)": np.full_like(time, 1.2), "i(vdd)": np.full_like(time, -10e-3),
            "i(vcc)": np.full_like(time, -4e-3)}


def test_locked_needs_the_flag_up_to_the_end():
    setup = LoopSetup()
    figures = analyse(lock_waves(40), setup, 1.2, 10e-12, 32)
    assert figures["phase"]["held"] == 1
    assert figures["verdict"] == {"locked": 1, "flag_cycle": 41, "flag_cycles": 40}
    assert set(figures["gears"]) == {1}
    print("the same run with the flag falling again, rising too late or never rising")
    assert analyse(lock_waves(40, flag_fall=70), setup, 1.2, 10e-12, 32)["verdict"]["locked"] == 0
    assert analyse(lock_waves(60), setup, 1.2, 10e-12, 32)["verdict"]["locked"] == 0
    assert analyse(lock_waves(None), setup, 1.2, 10e-12, 32)["verdict"]["locked"] == 0


def test_locked_needs_the_phase_pulled_in():
    # the flag is up, but the error started inside the lock band, so nothing shows the loop at work
    figures = analyse(lock_waves(20, start=4e-12), LoopSetup(), 1.2, 10e-12, 32)
    assert figures["verdict"]["locked"] == 0


def test_windows_follow_the_register_defaults():
    windows = register_windows(CASES / "loop_regs_default.sv")
    assert windows["dwell"] == (1, 32) and windows["lock"] == (1, 32)
    print("dwell and lock reset to unequal codes of another length table, the lock one past the table")
    windows = register_windows(CASES / "loop_regs_swapped.sv")
    assert windows["dwell"] == (0, 24) and windows["lock"] == (2, 96)
    assert windows["lengths"](1) == 48 and windows["lengths"](3) == 96


def test_register_file_in_the_logic_parses():
    windows = register_windows()
    for name in ("dwell", "lock"):
        code, cycles = windows[name]
        assert 0 <= code <= 3 and cycles == windows["lengths"](code) and 1 <= cycles <= 127


def test_register_file_without_a_reset_value_fails():
    with pytest.raises(ValueError, match="dwell_code"):
        register_windows(CASES / "loop_regs_garbled.sv")
    with pytest.raises(ValueError, match="no register file"):
        register_windows(CASES / "nokit_regs.sv")
    print("two reset values of one code fail too")
    with pytest.raises(ValueError, match="2 reset values of lock_code"):
        register_windows(CASES / "loop_regs_twice.sv")


def test_deck_solver_and_settled_nodes():
    plain = deck(LoopSetup(), "loop.vvp", "header.spice", "cells.spice")
    assert ".options klu" not in plain and ".ic v(xpll.xdco.xcore.vbb)" not in plain
    setup = LoopSetup(klu=True, settled={"xpll.xdco.xcore.vbb": 1.0512, "xpll.ib_dco": 0.6125})
    text = deck(setup, "loop.vvp", "header.spice", "cells.spice")
    assert ".options klu" in text
    assert ".ic v(xpll.xdco.xcore.vbb)=1.051200" in text and ".ic v(xpll.ib_dco)=0.612500" in text
    assert text.index(".options klu") < text.index(".control")


OPERATING_POINT_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""


def test_operating_point_failure_is_told_from_a_later_one():
    from bluetank.loop import operating_point_failed
    assert operating_point_failed(OPERATING_POINT_LOG)
    assert not operating_point_failed("Note: Dynamic gmin stepping completed\nError: timestep too small\n")
    assert not operating_point_failed("")


def test_plain_solve_replaces_the_one_skip_line():
    from bluetank.loop import PLAIN_SOLVE, SKIP_PLAIN_SOLVE, with_plain_solve
    text = f"title\n{SKIP_PLAIN_SOLVE}\n.end\n"
    assert with_plain_solve(text) == f"title\n{PLAIN_SOLVE}\n.end\n"
    with pytest.raises(ValueError):
        with_plain_solve("title\n.end\n")
    with pytest.raises(ValueError):
        with_plain_solve(f"title\n{SKIP_PLAIN_SOLVE}\n{SKIP_PLAIN_SOLVE}\n.end\n")


def _fake_runs(monkeypatch, logs):
    """spice.run that writes each log in turn and fails on any with an error line."""
    from bluetank import loop, spice
    decks = []

    def run(deck, workdir, name="run"):
        decks.append(deck)
        log = logs[len(decks) - 1]
        (Path(workdir) / f"{name}.log").write_text(log)
        if "Error" in log:
            raise spice.SimulationError("failed")
        return {}
    monkeypatch.setattr(loop.spice, "run", run)
    return decks


def test_paused_run_retries_a_failed_operating_point_with_the_plain_solve(tmp_path, monkeypatch):
    from bluetank.loop import PLAIN_SOLVE, SKIP_PLAIN_SOLVE, run_paused
    decks = _fake_runs(monkeypatch, [OPERATING_POINT_LOG, "Note: Dynamic gmin stepping completed\n"])
    run_paused(f"title\n{SKIP_PLAIN_SOLVE}\n.end\n", tmp_path, paused=False)
    assert len(decks) == 2 and PLAIN_SOLVE in decks[1] and SKIP_PLAIN_SOLVE not in decks[1]
    assert (tmp_path / "loop_stepping_only.log").read_text() == OPERATING_POINT_LOG


def test_paused_run_does_not_retry_other_failures(tmp_path, monkeypatch):
    from bluetank import spice
    from bluetank.loop import SKIP_PLAIN_SOLVE, run_paused
    decks = _fake_runs(monkeypatch, ["Error: timestep too small\n", ""])
    with pytest.raises(spice.SimulationError):
        run_paused(f"title\n{SKIP_PLAIN_SOLVE}\n.end\n", tmp_path, paused=False)
    assert len(decks) == 1

    # A deck that already runs the plain solve, or fails it again, is not run a third time
    decks = _fake_runs(monkeypatch, [OPERATING_POINT_LOG, OPERATING_POINT_LOG, ""])
    with pytest.raises(spice.SimulationError):
        run_paused(f"title\n{SKIP_PLAIN_SOLVE}\n.end\n", tmp_path, paused=False)
    assert len(decks) == 2
    decks = _fake_runs(monkeypatch, [OPERATING_POINT_LOG, ""])
    with pytest.raises(spice.SimulationError):
        run_paused("title\n.end\n", tmp_path, paused=False)
    assert len(decks) == 1
