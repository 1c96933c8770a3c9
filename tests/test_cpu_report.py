"""CPU-time report of the sign-off benches"""

import pytest

from bluetank.cpu_report import ReportError, bench_cpu, collect, main


def write_log(folder, bench, run, text):
    path = folder / "spec" / bench / run / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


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
    assert main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "dco          all runs                      6.0" in text
    assert "total" in text and "56.0" in text


def test_run_without_cpu_figure_is_named_and_left_out(tmp_path, capsys):
    write_log(tmp_path, "dco", "tt", "cpu_s = 60\n")
    write_log(tmp_path, "qdiv", "tt", "duty_pct = 50\n")
    assert main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "not printed" in text and "not in the sums: qdiv tt" in text
    assert "total" in text and "1.0" in text


def test_garbled_folder_argument_fails(tmp_path):
    assert main([]) == 2
    assert main([str(tmp_path / "nokit")]) == 1


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ReportError, match="no bench logs"):
        collect(tmp_path)
