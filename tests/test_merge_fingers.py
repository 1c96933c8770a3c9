"""Finger merge of Magic's extraction"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers_known.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if len(line.split()) > 5
            and line.split()[5] in merge_fingers.MOS_MODELS}


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_become_one_device_with_areas_on_their_nodes():
    print("merging two fingers, one with drain and source swapped, and keeping a third of another length")
    merged = merge_fingers.merge(CASE.read_text().splitlines())
    found = devices(merged)
    assert sorted(found) == ["X0", "X2"]
    x0 = found["X0"]
    assert x0[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    p = params(x0)
    assert p["w"] == "4u" and p["ng"] == "2" and p["l"] == "0.13u" and p["pre_layout"] == "0"
    # node a holds X0's drain (0.38p) and X1's source (0.68p); node b the other two
    assert p["ad"] == "1.06p" and p["pd"] == "7.06u"
    assert p["as"] == "1.06p" and p["ps"] == "7.06u"
    assert params(found["X2"])["w"] == "2u" and params(found["X2"])["ng"] == "1"


def test_unequal_areas_stay_on_their_own_node():
    lines = [".subckt c a b g vss",
             "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=3p ps=3u w=2u l=0.13u",
             "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=3p ps=3u w=2u l=0.13u",
             ".ends c"]
    p = params(devices(merge_fingers.merge(lines))["X0"])
    assert p["ad"] == "2p" and p["as"] == "6p" and p["pd"] == "2u" and p["ps"] == "6u"
    swapped = [lines[0], "X0 b g a vss sg13_lv_nmos ad=3p pd=3u as=1p ps=1u w=2u l=0.13u", lines[2], lines[3]]
    p = params(devices(merge_fingers.merge(swapped))["X0"])
    assert p["ad"] == "2p" and p["as"] == "6p"


def test_tied_off_dummies_fold_their_junctions_into_a_device_on_their_node():
    print("folding two dummy fingers, gate, drain and source on t, into the device whose source is t")
    lines = [".subckt c d g t vss",
             "X0 t t t vss sg13_lv_nmos ad=1p pd=1u as=3p ps=3u w=2u l=0.13u",
             "X1 d g t vss sg13_lv_nmos ad=0.5p pd=0.5u as=0.25p ps=0.25u w=2u l=0.13u",
             "X2 t t t vss sg13_lv_nmos ad=2p pd=2u as=5p ps=5u w=2u l=0.13u",
             ".ends c"]
    found = devices(merge_fingers.merge(lines))
    assert sorted(found) == ["X1"]
    p = params(found["X1"])
    # d holds X1's drain alone; t its source and all 11p and 11u of the two dummies
    assert found["X1"][1:4] == ["d", "g", "t"] and p["ng"] == "1"
    assert p["ad"] == "0.5p" and p["pd"] == "0.5u" and p["as"] == "11.25p" and p["ps"] == "11.25u"


def test_tied_off_dummy_with_no_device_on_its_node_fails():
    lines = [".subckt c d g t vss",
             "X0 t t t vss sg13_lv_nmos ad=1p pd=1u as=3p ps=3u w=2u l=0.13u",
             "X1 d g vss vss sg13_lv_nmos ad=0.5p pd=0.5u as=0.25p ps=0.25u w=2u l=0.13u",
             ".ends c"]
    with pytest.raises(ValueError, match="tied-off dummy on t"):
        merge_fingers.merge(lines)


def test_capacitors_and_resistors_pass_unchanged():
    lines = CASE.read_text().splitlines()
    merged = merge_fingers.merge(lines)
    for line in lines:
        if line[:1] in "CR" or line.startswith("X3"):
            assert line in merged
    assert merged.index(".ends pair") > max(merged.index(line) for line in merged if line.startswith("X"))


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p w=2u l=0.13u",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u m=2",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2x l=0.13u",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u junk",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt c a b g vss", line, ".ends c"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt c a b g vss", "C0 a b 1e-15"])


def test_missing_extraction_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "missing extraction" in result.stderr
    assert not (tmp_path / "out.spice").exists()
