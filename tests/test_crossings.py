"""Crossing-corner table"""

import pytest

from bluetank import spice
from bluetank.crossings import plan


def test_crossing_corners_are_known_to_the_header():
    corners, blocks = plan()
    assert len(corners) == 4 and blocks
    for name in corners:
        assert f".temp {spice.corner(name)['temp']}" in spice.header(name)
    assert "mos_ss" in spice.header("ss_cold") and ".temp -40" in spice.header("ss_cold")
    assert "mos_ff" in spice.header("ff_hot_low") and ".param vdd=1.14" in spice.header("ff_hot_low")


def test_locked_corners_stand_alone():
    assert set(spice.corners(crossings=False)) == {"tt", "ss", "ff"}


def test_table_without_corner_field_fails(tmp_path):
    table = tmp_path / "crossings.toml"
    table.write_text('[[corner]]\nname = "x"\n\n[[block]]\nname = "bias"\ncommand = "true"\n')
    with pytest.raises(ValueError, match="takes no"):
        plan(table)


def test_empty_table_fails(tmp_path):
    table = tmp_path / "crossings.toml"
    table.write_text("")
    with pytest.raises(ValueError, match="lists no"):
        plan(table)
