# Model scan of the gear window

from bluetank import window_scan


def test_exact_preset_locks_in_narrowing_with_either_window():
    print("\nscan of one seed with 16- and 32-cycle gear windows", flush=True)
    for dwell in (16, 32):
        table = window_scan.scan(dwell, 16, -3e-12, 1, 200)
        lock, hand_on = table[0.0][0]
        assert 0 < hand_on < lock < 200


def test_sixteen_cycle_window_hands_on_early_where_thirty_two_waits():
    # Narrowing runs at least 16 cycles whatever the dwell, so the settling window sets the difference
    short = window_scan.scan(16, 16, -3e-12, 16, 200, gear=1)
    long = window_scan.scan(32, 16, -3e-12, 16, 200, gear=1)
    early_short = sum(hand_on <= 32 for _, hand_on in short[-0.2])
    early_long = sum(hand_on <= 32 for _, hand_on in long[-0.2])
    assert early_short > early_long


def test_settling_start_locks_within_100_cycles_at_the_median():
    print("\nlock cycles from a settling start 25 ps off, 16 seeds, presets within 0.1 unit", flush=True)
    cycles = []
    for start in (25e-12, -25e-12):
        table = window_scan.scan(32, 16, start, 16, 400, gear=1)
        cycles += [lock for offset, results in table.items() if abs(offset) <= 0.1 for lock, _ in results]
    cycles.sort()
    print(f"median {cycles[len(cycles) // 2]}, worst {cycles[-1]}, none {cycles.count(-1)}")
    assert -1 not in cycles
    assert cycles[len(cycles) // 2] <= 100 and cycles[-1] <= 200


def test_command_line_refuses_a_bad_count(capsys):
    assert window_scan.main(["--seeds", "0"]) == 1
    assert "seeds" in capsys.readouterr().err


def test_fast_preset_leans_early_and_slow_preset_late():
    # A preset above the target runs the oscillator fast, so the feedback edge comes early. Start in
    # tracking, where no hand-on loads the integrator from the window
    fast = window_scan.early_counts(32, 16, -3e-12, 0.2, 1, 4, gear=3)
    slow = window_scan.early_counts(32, 16, -3e-12, -0.2, 1, 4, gear=3)
    exact = window_scan.early_counts(32, 16, -3e-12, 0.0, 1, 4, gear=3)
    assert len(fast) == len(slow) == 4
    assert sum(fast[:2]) >= 22 and sum(slow[:2]) <= 10
    assert abs(sum(exact) - 32) < abs(sum(fast) - 32)


def test_early_counts_sum_the_decisions_of_each_window():
    counts = window_scan.early_counts(32, 16, -3e-12, 0.1, 2, 3)
    assert all(0 <= count <= 16 for count in counts)
    assert counts == window_scan.early_counts(32, 16, -3e-12, 0.1, 2, 3)
