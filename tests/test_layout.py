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


def test_partners_pair_each_net_both_ways():
    script = layout()
    for net, partner in script.PARTNER.items():
        assert script.PARTNER[partner] == net and partner != net
    assert script.PARTNER["mp"] == "mn" and script.PARTNER["qn"] == "qp"


def test_differential_partners_get_a_free_track_between():
    print("checking that the two wires of a differential signal never take neighbouring tracks")
    script = layout()
    spaced = script.apart([["mp"], ["mn"], ["ckp", "in"], ["ip"], ["sn"], ["ib_div"], ["sp"]])
    assert spaced == [["mp"], [None], ["mn"], ["ckp", "in"], [None], ["ip"], ["sn"], ["ib_div"], ["sp"]]
    assert script.apart([["mn"], ["ib_buf"], ["mp"]]) == [["mn"], ["ib_buf"], ["mp"]]
    # each pair present may need one free track, which the channel's height leaves room for
    assert script.capacity({"mp", "mn", "ckp", "ib_div"}) == 5
    assert script.capacity({"mp", "mn", "sp", "sn", "ip"}) == 7
    assert script.capacity(set()) == 0


def test_partner_riser_keeps_a_free_lane_between():
    print("checking that a riser leaves one free lane beside its differential partner's riser")
    script = layout()
    pitch = script.RISER_PITCH
    lanes = [(-10 * pitch, 0.0, 10.0, "mp")]
    # mn's riser, whose partner mp holds the lane at -10 pitches
    beside = script.free_lane(-11 * pitch, "left", 0.0, 10.0, lanes, [], "mp")
    assert abs(abs(beside + 10 * pitch) - 2 * pitch) < 1e-9
    # ip's riser, whose partner holds no lane
    other = script.free_lane(-11 * pitch, "left", 0.0, 10.0, lanes, [], "in")
    assert abs(other + 11 * pitch) < 1e-9
    # a partner riser that ends below this one's span does not hold the lanes beside it
    clear = script.free_lane(-11 * pitch, "left", 20.0, 30.0, lanes, [], "mp")
    assert abs(clear + 11 * pitch) < 1e-9
