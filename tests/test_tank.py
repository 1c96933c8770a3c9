"""Tank bench tests that need no simulation"""

import math

import numpy as np
import pytest

from bluetank import spice, tank


def series(resistance, inductance, frequency):
    return complex(resistance, 2 * math.pi * frequency * inductance)


def parallel(first, second):
    return first * second / (first + second)


def known_tank(outer_l=1.0e-9, inner_l=0.72e-9, ron=1.2, coff=0.3e-12):
    """Impedance pairs (4G, 3G) of an ideal split coil with a resistive on and capacitive off switch."""
    def both(function):
        return tuple(function(frequency) for frequency in (tank.ON_FREQUENCY, tank.OFF_FREQUENCY))

    outer = both(lambda f: series(2.3, outer_l, f))
    inner = both(lambda f: series(1.2, inner_l, f))
    switch_on = both(lambda f: complex(ron, 0))
    switch_off = both(lambda f: complex(0, -1 / (2 * math.pi * f * coff)))
    tank_on = tuple(o + parallel(i, s) for o, i, s in zip(outer, inner, switch_on))
    tank_off = tuple(o + parallel(i, s) for o, i, s in zip(outer, inner, switch_off))
    return outer, inner, switch_on, switch_off, tank_on, tank_off


def test_known_rlc():
    print("checking L and Q of a 1 ohm, 1 nH coil at 4 GHz")
    impedance = series(1.0, 1e-9, 4e9)
    assert tank.inductance(impedance, 4e9) == pytest.approx(1e-9)
    assert tank.quality(impedance) == pytest.approx(2 * math.pi * 4e9 * 1e-9)


def test_relation_limits():
    print("checking the relation with a shorted and an open switch")
    outer, inner = series(2.0, 1e-9, 4e9), series(1.0, 0.7e-9, 4e9)
    assert tank.relation(outer, inner, 1e-12) == pytest.approx(outer, rel=1e-9)
    assert tank.relation(outer, inner, 1e12) == pytest.approx(outer + inner, rel=1e-9)


def test_relation_matches_an_exact_tank():
    print("checking a tank built exactly as the relation assumes")
    result = tank.compare(*known_tank())
    assert result["l_ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["q_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert 0.5 < result["l_ratio_ac"] < 0.6
    assert 6 < result["q_ac"] < 12


def test_simplified_relations_miss_the_switch_reactance():
    print("checking relations (3) and (4) against a tank with a reactive switch")
    outer, inner, switch_on, switch_off, tank_on, tank_off = known_tank()
    exact = tank.compare(outer, inner, switch_on, switch_off, tank_on, tank_off)
    assert exact["l_ratio_simple_error_pct"] > 1.0
    ideal = known_tank(coff=1e-18)
    assert tank.compare(*ideal)["l_ratio_simple_error_pct"] < 0.5


def test_a_factor_of_two_is_caught():
    print("checking a tank whose inductance and resistance are off by a factor of 2")
    outer, inner, switch_on, switch_off, tank_on, tank_off = known_tank()
    doubled_on = (complex(tank_on[0].real, 2 * tank_on[0].imag), tank_on[1])
    result = tank.compare(outer, inner, switch_on, switch_off, doubled_on, tank_off)
    assert result["l_ratio_error_pct"] == pytest.approx(50.0, rel=1e-6)
    assert result["q_error_pct"] == pytest.approx(50.0, rel=1e-6)
    halved_loss = (complex(tank_on[0].real / 2, tank_on[0].imag), tank_on[1])
    result = tank.compare(outer, inner, switch_on, switch_off, halved_loss, tank_off)
    assert result["l_ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["q_error_pct"] == pytest.approx(50.0, rel=1e-6)


def test_on_and_off_switch_are_not_swapped():
    print("checking that swapping the on and off switch shows")
    outer, inner, switch_on, switch_off, tank_on, tank_off = known_tank()
    result = tank.compare(outer, inner, switch_off, switch_on, tank_on, tank_off)
    assert result["l_ratio_error_pct"] > 20


def test_quality_needs_a_loss():
    print("checking an impedance with no resistance")
    with pytest.raises(ValueError):
        tank.quality(complex(0.0, 25.0))


def write_table(path, rows, names=("v(a)", "v(b)")):
    heading = "frequency " + " ".join(f"{name} {name}" for name in names)
    path.write_text(heading + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row)
                                               for row in rows) + "\n")


def test_read_ac_reads_complex_columns(tmp_path):
    print("checking a small AC table")
    path = tmp_path / "tank.txt"
    write_table(path, [[3e9, 1.0, 2.0, 0.0, -1.0], [3.5e9, 1.5, 2.5, 0.1, -1.1], [4e9, 2.0, 3.0, 0.2, -1.2]])
    table = tank.read_ac(path)
    assert tank.at(table, "v(a)", 4e9) == pytest.approx(2.0 + 3.0j)
    assert tank.at(table, "v(b)", 3e9) == pytest.approx(-1.0j)
    with pytest.raises(spice.SimulationError):
        tank.at(table, "v(c)", 4e9)
    with pytest.raises(spice.SimulationError):
        tank.at(table, "v(a)", 5e9)


def test_read_ac_rejects_missing_and_garbled_tables(tmp_path):
    print("checking a missing, an empty, a short and a garbled AC table")
    with pytest.raises(spice.SimulationError):
        tank.read_ac(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("frequency v(a) v(a)\n")
    with pytest.raises(spice.SimulationError):
        tank.read_ac(empty)
    short = tmp_path / "short.txt"
    short.write_text("frequency v(a) v(a)\n3e9 1.0\n")
    with pytest.raises(spice.SimulationError):
        tank.read_ac(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency v(a) v(a)\n3e9 1.0 nan\n")
    with pytest.raises(spice.SimulationError):
        tank.read_ac(garbled)
    heading = tmp_path / "heading.txt"
    heading.write_text("time v(a) v(a)\n3e9 1.0 2.0\n")
    with pytest.raises(spice.SimulationError):
        tank.read_ac(heading)


def test_core_sizes_read_the_core():
    print("checking the coil and switch sizes read from the core")
    coil, switch = tank.core_sizes((spice.ROOT / "blocks" / "dco_core.sp").read_text())
    assert coil["lout"].endswith("n") and coil["lin"].endswith("n")
    assert set(tank.SWITCH_KEYS) <= set(switch)
    line = tank.parameter_line(coil, switch)
    assert line.startswith(".param lout=") and "ngsw=" in line
    assert "wlowtop=" in line and "llowbottom=" in line and "wlowbypass=" in line
    assert "wlowfoot=16u" in line and "nglowfoot=2" in line and "pslowfoot=" in line


def test_core_sizes_reject_a_core_without_a_switch():
    print("checking a core text with no band switch")
    with pytest.raises(ValueError):
        tank.core_sizes("xcoil p n ca cb vcc vss coil lout=1n lin=0.7n\n")
    with pytest.raises(ValueError):
        tank.core_sizes("xcoil p n ca cb vcc vss coil lout=1n\n"
                        "xsw ca swg cb vcc sg13_lv_pmos w=1u l=0.13u ng=1 ad=1p as=1p pd=1u ps=1u\n")
    core = (spice.ROOT / "blocks" / "dco_core.sp").read_text()
    with pytest.raises(ValueError, match="lowbypass"):
        tank.core_sizes("\n".join(line for line in core.splitlines() if not line.startswith("xcsl")))
    with pytest.raises(ValueError, match="lowfoot"):
        tank.core_sizes("\n".join(line for line in core.splitlines() if not line.startswith("xswlowsw")))


def test_the_table_sweep_is_long_enough():
    print("checking that the deck sweeps three points over both band frequencies")
    text = tank.DECK.read_text()
    assert "ac lin 3 3g 4g" in text
    assert np.isclose(np.linspace(3e9, 4e9, 3), [tank.OFF_FREQUENCY, 3.5e9, tank.ON_FREQUENCY]).all()
