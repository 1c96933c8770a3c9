"""Sampled phase loop around the logic model"""

import sys
from dataclasses import dataclass

import numpy as np


@dataclass
class Detector:
    """Sign detector with an offset and a decision history (hysteresis) in ps.

    early is 1 when the feedback edge leads the reference edge by more than the threshold. The
    threshold sits h/2 below the offset after an early decision and h/2 above it after a late one,
    so the detector repeats its last decision inside a band of width h.
    """

    offset: float = 0.0
    hysteresis: float = 0.0
    previous: bool = False

    def decide(self, lead):
        threshold = self.offset - self.hysteresis / 2 if self.previous else self.offset + self.hysteresis / 2
        self.previous = bool(lead > threshold)
        return self.previous


class SampledLoop:
    """Phase of the feedback edge against the reference, one step a reference cycle.

    lead is the feedback edge's lead in ps. Every cycle it grows by the fine code applied during
    the cycle less the needed code (target), times the fine gain of 1 ps a cycle, and the
    detector sees it with white reference jitter added. The logic gets each decision one edge
    after it was made, so a decision moves the phase two edges later.
    """

    def __init__(self, logic, target, lead=0.0, jitter=0.45, hysteresis=0.0, offset=0.0, seed=1,
                 gain=1.0):
        self.logic = logic
        self.target = target
        self.lead = lead
        self.jitter = jitter
        self.gain = gain
        self.detector = Detector(offset, hysteresis)
        self.random = np.random.default_rng(seed)
        self.decision = self.detector.decide(lead)
        self.cycle = 0

    def step(self):
        """Apply the last decision to the logic, advance the phase and decide again."""
        code = self.logic.step(self.decision)
        self.lead += (code - self.target) * self.gain
        self.cycle += 1
        self.decision = self.detector.decide(self.lead + self.jitter * self.random.standard_normal())
        return code

    def run(self, cycles, target=None):
        """Step a count of cycles, with the target optionally given per cycle; return the decisions fed."""
        fed = []
        for n in range(cycles):
            if target is not None:
                self.target = target(self.cycle)
            fed.append(int(self.decision))
            self.step()
        return fed


def record(path, cycles=10000):
    """Write a sign sequence from a closed run that saturates, acquires, locks and follows a ramp."""
    from bluetank.logic_model import UNIT, Logic

    logic = Logic(dwell=32, lock_window=32)
    logic.start(2 * UNIT + 1000, 0)
    loop = SampledLoop(logic, target=0.7, lead=-300.0, hysteresis=0.5, seed=7)

    def target(cycle):
        if cycle < 3000:
            return 0.7 if cycle < 600 else 23.37
        return 23.37 + (cycle - 3000) * 2e-4

    signs = loop.run(cycles, target)
    with open(path, "w") as handle:
        handle.write("".join(f"{sign}\n" for sign in signs))
    print(f"recorded {len(signs)} signs to {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "record":
        print("usage: python3 tests/sampled_loop.py record FILE", file=sys.stderr)
        sys.exit(2)
    record(sys.argv[2])
