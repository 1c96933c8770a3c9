"""Divider drawn-row measurement tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "qdiv_drawn.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def measurement_lines():
    """The bench's .meas lines, which the cases run on their own sources."""
    lines = [line for line in BENCH.read_text().splitlines() if line.lower().startswith(".meas")]
    names = [line.split()[2] for line in lines]
    for name in ["quad_error_deg", "duty_pct", "i_div_ma", "clk_to_i_ps"]:
        assert name in names, f"{BENCH} does not measure {name}"
    return lines


def measure(case, tmp_path, **params):
    """Printed figures of a case deck with the bench's measurements; a failed measure reads as None."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = (CASES / case).read_text().splitlines()
    overrides = [f".param {name}={value}" for name, value in params.items()]
    deck = tmp_path / "case.sp"
    # Put the overrides after the case's own values, since ngspice keeps a name's last .param
    deck.write_text("\n".join([*lines, *overrides, *measurement_lines(), ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = None
    assert "quad_error_deg" in figures, f"no quadrature figure printed:\n{result.stdout}\n{result.stderr}"
    return figures


@pytest.mark.parametrize("lag, error", [(95, 5.0), (85, -5.0), (90, 0.0)])
def test_quadrature_error_sign(lag, error, tmp_path):
    print(f"checking Q {lag} degrees after I")
    figures = measure("qdiv_drawn_known.sp", tmp_path, lag=lag)
    assert figures["quad_error_deg"] == pytest.approx(error, abs=0.05)


def test_q_ahead_of_the_first_i_edge_pairs_with_the_edge_it_follows(tmp_path):
    print("checking Q 300 degrees after I, so its first edge after the skip comes before I's")
    figures = measure("qdiv_drawn_known.sp", tmp_path, lag=300)
    assert figures["quad_error_deg"] == pytest.approx(210.0, abs=0.05)


def test_duty_cycle_of_a_known_pulse(tmp_path):
    print("checking I at 45 percent duty")
    figures = measure("qdiv_drawn_known.sp", tmp_path, duty=45)
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.05)
    assert figures["quad_error_deg"] == pytest.approx(0.0, abs=0.05)


def test_clock_delay_current_and_clock_figures(tmp_path):
    print("checking the clock to I delay, the supply current and the clock figures")
    figures = measure("qdiv_drawn_known.sp", tmp_path)
    assert figures["clk_to_i_ps"] == pytest.approx(40.0, abs=0.2)
    assert figures["i_div_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["out_ghz"] == pytest.approx(2.0, rel=1e-4)
    assert figures["clk_peak_v"] == pytest.approx(0.17, abs=1e-3)
    assert figures["clk_cm_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["clk_rise_ps"] == pytest.approx(12.0, abs=0.2)


def test_missing_q_fails(tmp_path):
    print("checking a run with no Q output")
    figures = measure("qdiv_drawn_no_q.sp", tmp_path)
    assert figures["quad_error_deg"] is None
