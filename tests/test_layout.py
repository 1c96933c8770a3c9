"""Divider layout script tests"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "qdiv.py"


def layout():
    spec = importlib.util.spec_from_file_location("qdiv_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_touching_wires_of_two_nets_fail():
    print("checking that wires of two nets that touch are refused")
    script = layout()
    with pytest.raises(RuntimeError, match="mp touches sp"):
        script.check_shorts([(script.METAL3, "mp", (0, 0, 2, 0.3)), (script.METAL3, "sp", (2, 0, 4, 0.3))])


def test_wires_of_one_net_or_apart_pass():
    script = layout()
    script.check_shorts([(script.METAL3, "mp", (0, 0, 2, 0.3)), (script.METAL3, "mp", (1, 0, 4, 0.3)),
                         (script.METAL3, "sp", (4.3, 0, 6, 0.3)), (script.METAL4, "sn", (0, 0, 0.3, 5))])


def test_matched_tracks_are_mirrored_about_the_axis():
    print("checking that matched nets take one length, mirrored for the slave side")
    script = layout()
    spans = {"mp": (-30.0, 10.0), "sp": (-8.0, 26.0), "ip": (-40.0, -20.0), "qp": (22.0, 35.0)}
    script.match_lengths(spans, {})
    assert spans["mp"] == (-30.0, 10.0) and spans["sp"] == (-10.0, 30.0)
    assert spans["ip"] == (-40.0, -20.0) and spans["qp"] == (20.0, 40.0)


def test_mirror_map_pairs_each_net_both_ways():
    script = layout()
    for net, image in script.MIRROR.items():
        assert script.MIRROR[image] == net
    assert script.MIRROR["mp"] == "sp" and script.MIRROR["in"] == "qn" and script.MIRROR["div2"] == "tqp3"


def test_estimated_wire_loads_name_only_divider_nets():
    print("checking that the estimated wire loads sit on nets of the divider's subcircuit")
    root = SCRIPT.parent.parent
    netlist = (root / "blocks" / "qdiv.sp").read_text().splitlines()
    nets = {word for line in netlist if line[:1].lower() == "x" for word in line.split()[1:5]}
    loads = [line.split() for line in (root / "models" / "qdiv_wire_loads.sp").read_text().splitlines()
             if line and not line.startswith("*")]
    assert len(loads) == 32
    for name, net, ground, model, value in loads:
        assert model == "cparasitic" and ground == "vss" and value.startswith("c=")
        assert net in nets, f"{name} loads {net}, which the divider does not have"
