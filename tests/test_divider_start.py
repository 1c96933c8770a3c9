"""Band-edge start sweep tests"""

import pytest

from bluetank import divider_start, qdiv


def test_edge_codes_straddle_the_lock_code():
    print("checking the edge codes at tt in 4G")
    lock = qdiv.FIRST_CODE[("tt", 32)]
    assert divider_start.edge_codes("tt", 32) == [lock - 8, lock + 8]


@pytest.mark.parametrize("tanks, ndiv, reached", [
    ([3.96e9, 4.04e9], 32, True), ([4.04e9, 3.96e9], 32, True),
    ([3.97e9, 4.04e9], 32, False), ([4.04e9, 3.97e9], 32, False),
    ([2.97e9, 3.031e9], 24, True), ([2.97e9, 3.029e9], 24, False),
    ([1.98e9, 2.02e9], 24, False)])
def test_covers_needs_both_edges_in_either_order(tanks, ndiv, reached):
    print(f"checking tanks at {tanks} in ndiv {ndiv}")
    assert divider_start.covers(tanks, ndiv) is reached


@pytest.mark.parametrize("tanks", [[], [float("nan")], ["3.9e9x"]])
def test_covers_refuses_nothing_or_garbage(tanks):
    print(f"checking tanks {tanks}")
    with pytest.raises(ValueError):
        divider_start.covers(tanks, 32)


def test_plan_runs_every_corner_mode_and_edge():
    print("checking the planned runs")
    runs = divider_start.plan()
    assert len(runs) == 5 * 2 * 2
    block, corner, ndiv, code = runs[0]
    assert (corner, ndiv) == ("tt", 32)
    assert block["command"] == f"python3 -m bluetank.qdiv --corner {{corner}} --ndiv 32 --coarse {code} --workdir {{workdir}}"


def record(corner, ndiv, code, tank, status=0):
    figures = {"tank_freq_hz": tank, "tank_error_pct": 100 * (tank / qdiv.tank_frequency(ndiv) - 1),
               "swing_i_vpp": 0.6 if status == 0 else 0.003}
    if status == 0:
        figures["division_start_ns"] = 1.5
    return corner, ndiv, code, status, figures, 40.0, "" if status == 0 else "qdiv bench: no division"


def test_document_marks_a_failed_code_and_a_short_band():
    print("checking the recorded table")
    records = [record("tt", 32, 67, 3.95e9), record("tt", 32, 81, 4.05e9),
               record("ff_hot", 24, 38, 2.98e9, status=1), record("ff_hot", 24, 52, 3.035e9)]
    text = divider_start.document(records, "commit 0123abc")
    assert "on commit 0123abc, with" in text
    assert text.startswith(divider_start.SECTION)
    assert "| tt | 32 | 67 | 3.9500 GHz | -1.25% | divides | 1.50 ns | 0.600 Vpp | 40 |" in text
    assert "| ff_hot | 24 | 38 | 2.9800 GHz | -0.67% | failed: qdiv bench: no division |  | 0.003 Vpp | 40 |" in text
    assert "| tt | 32 | yes |" in text
    assert "| ff_hot | 24 | no |" in text


def test_reached_needs_measured_tanks():
    print("checking a corner whose runs gave no tank")
    records = [("ss", 32, 98, 1, {}, 5.0, "crashed"), ("ss", 32, 112, 1, {}, 5.0, "crashed")]
    assert divider_start.reached(records, "ss", 32) is False
