"""CPU-time report of the sign-off benches"""

import pytest

import os

from bluetank.cpu_report import ANALYSIS_LINE, ReportError, bench_cpu, collect, faults_wall, main


def write_log(folder, bench, run, text):
    path = folder / "spec" / bench / run / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    write_fault(folder, "stuck", "run.log", 1000)


def write_fault(folder, fault, name, seconds):
    path = folder / "faults" / fault / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (seconds, seconds))


def test_fault_wall_time_spans_every_fault_file(tmp_path):
    write_fault(tmp_path, "late", "run.log", 1450)
    write_fault(tmp_path, "early", "patch.log", 1000)
    write_fault(tmp_path, "early", "run.log", 1200)
    assert faults_wall(tmp_path) == pytest.approx(450)
    write_fault(tmp_path, "first", "patch.log", 400)
    assert faults_wall(tmp_path) == pytest.approx(1050)


def test_missing_or_empty_fault_folder_fails(tmp_path):
    with pytest.raises(ReportError, match="no fault folder"):
        faults_wall(tmp_path)
    (tmp_path / "faults" / "nokit").mkdir(parents=True)
    with pytest.raises(ReportError, match="no files"):
        faults_wall(tmp_path)


def test_last_cpu_line_is_taken():
    assert bench_cpu("x = 1\ncpu_s = 12.5\ncpu_s = 30\n", "b") == 30.0


def test_missing_or_garbled_cpu_line_fails():
    with pytest.raises(ReportError, match="no cpu_s"):
        bench_cpu("locked = 1\n", "b")
    with pytest.raises(ReportError, match="no cpu_s"):
        bench_cpu("cpu_s = twelve\n", "b")
    with pytest.raises(ReportError, match="negative"):
        bench_cpu("cpu_s = -3\n", "b")


def test_sums_by_bench(tmp_path, capsys):
    write_log(tmp_path, "dco", "tt/ndiv32", "cpu_s = 120\n")
    write_log(tmp_path, "dco", "ss/ndiv32", "cpu_s = 240\n")
    write_log(tmp_path, "loop_tt", "tt", "cpu_s = 3000\n")
    assert main([str(tmp_path), "--faults", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert f"{tmp_path.name:<14} dco          all runs                      6.0" in text
    assert "total" in text and "56.0" in text
    assert "planted faults: 0.0 minutes of wall time" in text


def test_run_without_cpu_figure_is_named_and_left_out(tmp_path, capsys):
    write_log(tmp_path, "dco", "tt", "cpu_s = 60\n")
    write_log(tmp_path, "qdiv", "tt", "duty_pct = 50\n")
    assert main([str(tmp_path), "--faults", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "not printed" in text and f"not in the sums: {tmp_path.name} qdiv tt" in text
    assert "total" in text and "1.0" in text


def test_garbled_folder_argument_fails(tmp_path):
    assert main([]) == 2
    assert main([str(tmp_path)]) == 2
    assert main([str(tmp_path / "nokit"), "--faults", str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ReportError, match="no bench logs"):
        collect(tmp_path)


def test_second_configuration_adds_to_the_total(tmp_path, capsys):
    pll, crossings = tmp_path / "pll", tmp_path / "crossings"
    write_log(pll, "dco", "tt", "cpu_s = 120\n")
    write_log(crossings, "dco", "ss_cold", "cpu_s = 60\n")
    assert main([str(pll), str(crossings), "--faults", str(pll)]) == 0
    text = capsys.readouterr().out
    assert "pll            dco          all runs                      2.0" in text
    assert "crossings      dco          all runs                      1.0" in text
    assert "total" in text and "3.0" in text


def test_configuration_without_bench_logs_fails(tmp_path):
    write_log(tmp_path / "pll", "dco", "tt", "cpu_s = 120\n")
    (tmp_path / "crossings").mkdir()
    assert main([str(tmp_path / "pll"), str(tmp_path / "crossings"), "--faults", str(tmp_path / "pll")]) == 1


def test_deck_bench_counts_its_analysis_time(tmp_path, capsys):
    write_log(tmp_path, "dco", "tt/ndiv32", "cpu_s = 120\n")
    deck = tmp_path / "spec" / "qdiv_drawn" / "tt_ndiv_32" / "run.log"
    deck.parent.mkdir(parents=True)
    deck.write_text("quad_error_deg = 0.1\nTotal analysis time (seconds) = 60\nTotal elapsed time (seconds) = 61\n")
    assert main([str(tmp_path), "--faults", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert f"{tmp_path.name:<14} qdiv_drawn   all runs                      1.0" in text
    assert "3.0" in text


def test_deck_bench_without_analysis_time_is_named(tmp_path, capsys):
    write_log(tmp_path, "dco", "tt/ndiv32", "cpu_s = 120\n")
    deck = tmp_path / "spec" / "qdiv_drawn" / "ss_ndiv_24" / "run.log"
    deck.parent.mkdir(parents=True)
    deck.write_text("Error: no such vector\n")
    assert main([str(tmp_path), "--faults", str(tmp_path)]) == 0
    assert "no cpu_s figure, so not in the sums: " in capsys.readouterr().out
    with pytest.raises(ReportError):
        bench_cpu(deck.read_text(), "qdiv_drawn ss_ndiv_24", line=ANALYSIS_LINE)
