# Model scan of the gear window

from bluetank import window_scan


def test_exact_preset_locks_in_narrowing_with_either_window():
    print("\nscan of one seed with 16- and 32-cycle gear windows", flush=True)
    for dwell in (16, 32):
        table = window_scan.scan(dwell, 16, -3e-12, 1, 200)
        lock, hand_on = table[0.0][0]
        assert 0 < hand_on < lock < 200


def test_sixteen_cycle_window_hands_on_early_where_thirty_two_waits():
    short = window_scan.scan(16, 16, -3e-12, 16, 200)
    long = window_scan.scan(32, 16, -3e-12, 16, 200)
    early_short = sum(hand_on == 16 for _, hand_on in short[-0.2])
    early_long = sum(hand_on <= 32 for _, hand_on in long[-0.2])
    assert early_short > early_long


def test_command_line_refuses_a_bad_count(capsys):
    assert window_scan.main(["--seeds", "0"]) == 1
    assert "seeds" in capsys.readouterr().err
