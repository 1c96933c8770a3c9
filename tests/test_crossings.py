"""Passive crossing table and its guide section"""

import pytest

from bluetank import spice
from bluetank.crossings import SECTION, document, plan, record


def test_passive_crossings_are_known_to_the_header():
    corners, blocks = plan()
    assert corners == ["ss_fast_passives", "ff_slow_passives"] and blocks
    for name in corners:
        assert f".temp {spice.corner(name)['temp']}" in spice.header(name)
    fast = spice.header("ss_fast_passives")
    assert "mos_ss" in fast and "res_bcs" in fast and ".temp 125" in fast
    slow = spice.header("ff_slow_passives")
    assert "mos_ff" in slow and "cap_wcs" in slow and ".param vdd=1.26" in slow


def test_passive_crossings_are_not_signoff_corners():
    corners, _ = plan()
    signed = spice.corners(crossings=False)
    assert {"tt", "ss", "ff", "ss_cold", "ff_hot"} <= set(signed)
    assert not set(corners) & set(signed)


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


def records():
    block = {"name": "detector", "figures": ["offset_ps"]}
    return [(block, "ss_fast_passives", 0, {"offset_ps": 6.3, "power_mw": 0.79}, 118.4, ""),
            (block, "ff_slow_passives", 1, {}, 9.0, "early misses a lead")]


def test_section_gives_each_run_and_failure():
    text = document(records(), ["ss_fast_passives", "ff_slow_passives"])
    assert text.startswith(SECTION)
    assert "| detector | ss_fast_passives | ran | offset_ps = 6.3 | 118 |" in text
    assert "| detector | ff_slow_passives | failed: early misses a lead |  | 9 |" in text
    assert "power_mw" not in text


def test_record_keeps_the_written_text(tmp_path):
    guide = tmp_path / "crossings.md"
    guide.write_text("# Crossing corners\n\nWritten part.\n\n" + SECTION + "\n\nold table\n")
    record(guide, SECTION + "\n\nnew table\n")
    assert guide.read_text() == "# Crossing corners\n\nWritten part.\n\n" + SECTION + "\n\nnew table\n"


def test_record_without_its_heading_fails(tmp_path):
    guide = tmp_path / "crossings.md"
    guide.write_text("# Crossing corners\n\nNo generated section.\n")
    with pytest.raises(ValueError, match="no line"):
        record(guide, SECTION + "\n")
    assert guide.read_text() == "# Crossing corners\n\nNo generated section.\n"


def test_failed_run_is_recorded_and_fails_the_target(tmp_path):
    from bluetank.crossings import main
    table = tmp_path / "crossings.toml"
    table.write_text('[[corner]]\nname = "ss_fast_passives"\n\n'
                     '[[block]]\nname = "good"\ncommand = "echo offset_ps = 2.5 # {corner}"\n\n'
                     '[[block]]\nname = "bad"\ncommand = "echo no operating point {corner} >&2; exit 3"\n')
    guide = tmp_path / "crossings.md"
    guide.write_text("# Crossing corners\n\n" + SECTION + "\n")
    assert main(["--table", str(table), "--record", str(guide), "--workdir", str(tmp_path / "runs")]) == 1
    text = guide.read_text()
    assert "| good | ss_fast_passives | ran | offset_ps = 2.5 |" in text
    assert "| bad | ss_fast_passives | failed: no operating point ss_fast_passives |" in text


def test_guide_without_its_heading_stops_before_any_run(tmp_path):
    from bluetank.crossings import main
    table = tmp_path / "crossings.toml"
    marker = tmp_path / "ran"
    table.write_text(f'[[corner]]\nname = "ss_fast_passives"\n\n[[block]]\nname = "b"\n'
                     f'command = "touch {marker} # {{corner}}"\n')
    guide = tmp_path / "crossings.md"
    guide.write_text("# Crossing corners\n")
    with pytest.raises(ValueError, match="no line"):
        main(["--table", str(table), "--record", str(guide), "--workdir", str(tmp_path / "runs")])
    assert not marker.exists()


@pytest.mark.parametrize("stdout, stderr, said", [
    ("run 1\nno division: fewer than two\ndivides = 0\n", "", "no division: fewer than two"),
    ("run 1\ndivides = 0\n", "bench failed: no operating point\n\n", "bench failed: no operating point"),
    ("divides = 0\n", "", "exit code 1"),
])
def test_failure_names_the_bench_own_reason(stdout, stderr, said):
    import subprocess
    from bluetank.crossings import failure_of
    assert failure_of(subprocess.CompletedProcess("bench", 1, stdout, stderr)) == said
    assert failure_of(subprocess.CompletedProcess("bench", 0, stdout, stderr)) == ""
