"""Lock cycle of the model against preset offset and gear window"""

import argparse
import sys
import numpy as np

from bluetank import model
from bluetank.loop_parameters import model_parameters

# Oscillator and detector of the whole-loop run at tt in 4G (loop_tt fit at coarse 72, fine 29 held,
# and its detector bisection), typed in so that the scan runs in seconds
OSCILLATOR = {"coarse": 72, "frequency_hz": 3999146908.5 - 29 * 567910.0, "fine_gain_hz": 567910.0,
              "coarse_step_hz": 6.849e6}
DETECTOR = {"offset_s": -0.776e-12, "history_s": 0.0, "window_s": 10e-15}
OFFSETS = (-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2)


def start_run(parameters, offset, start_error, seed, cycles, gear=2):
    """The model from a gear (narrowing unless told) with the preset this far off its target, on one reference seed."""
    return model.simulate(parameters, model.Start(gear, parameters.needed_code + offset, start_error), cycles,
                          reference=model.reference_edges(seed, cycles))


def scan(dwell, lock_window, start_error, seeds, cycles, gear=2):
    """Lock cycle and hand-on cycle to tracking for every preset offset and reference seed."""
    parameters = model_parameters(32, OSCILLATOR, DETECTOR, dwell, lock_window)
    table = {}
    for offset in OFFSETS:
        results = []
        for seed in range(1, seeds + 1):
            run = start_run(parameters, offset, start_error, seed, cycles, gear)
            tracking = np.flatnonzero(run["gear"] == 3)
            results.append((int(run["lock_cycle"]), int(tracking[0]) if tracking.size else -1))
        table[offset] = results
    return table


def early_counts(dwell, lock_window, start_error, offset, seed, windows, gear=2):
    """Early decisions in each 16-cycle window from the start, as the whole-loop run's are counted."""
    parameters = model_parameters(32, OSCILLATOR, DETECTOR, dwell, lock_window)
    run = start_run(parameters, offset, start_error, seed, 16 * windows, gear)
    return [int(count) for count in np.asarray(run["early"], dtype=int).reshape(windows, 16).sum(axis=1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dwell", type=int, default=32, choices=(16, 32, 64))
    parser.add_argument("--lock-window", type=int, default=16, choices=(16, 32, 64))
    parser.add_argument("--start-ps", type=float, default=25.0)
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--cycles", type=int, default=400)
    parser.add_argument("--gear", type=int, default=1, choices=(0, 1, 2),
                        help="start gear: 0 acquisition, 1 settling, 2 narrowing")
    parser.add_argument("--early", action="store_true",
                        help="print the early decisions of each 16-cycle window for every offset, seed 1, and stop")
    args = parser.parse_args(argv)
    if not 1 <= args.seeds <= 1000 or not 50 <= args.cycles <= 10000:
        print("window_scan: seeds must be 1 to 1000 and cycles 50 to 10000", file=sys.stderr)
        return 1
    if args.early:
        windows = args.cycles // 16
        print(f"dwell {args.dwell}, lock window {args.lock_window}, start {args.start_ps:+.1f} ps in gear {args.gear}; "
              f"early decisions of 16 in each window, seed 1")
        for offset in OFFSETS:
            counts = early_counts(args.dwell, args.lock_window, args.start_ps * 1e-12, offset, 1, windows, args.gear)
            print(f"{offset:+.2f} unit: " + " ".join(str(count) for count in counts), flush=True)
        return 0
    print(f"dwell {args.dwell}, lock window {args.lock_window}, start {args.start_ps:+.1f} ps in gear {args.gear}; "
          f"lock cycle/hand-on cycle per seed, -1 for none within {args.cycles}")
    for offset, results in scan(args.dwell, args.lock_window, args.start_ps * 1e-12, args.seeds, args.cycles,
                                args.gear).items():
        print(f"{offset:+.2f} unit: " + " ".join(f"{lock}/{hand_on}" for lock, hand_on in results), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
