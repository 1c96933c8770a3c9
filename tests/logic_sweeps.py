"""Long runs of the logic model around the plant"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from bluetank.logic_model import ALIGN, FAILED, Controller  # noqa: E402
from plant import Plant  # noqa: E402

PLANT_INPUTS = ("band", "sel16", "div_rst_n", "en_dco", "coarse", "code")


class ClosedLoop:
    """The logic model and the plant, stepped once a reference cycle as the cocotb bench does."""

    def __init__(self, plant):
        self.plant = plant
        self.logic = Controller()
        self.sampled = 0
        self.decision = 0
        self.presented = 0
        self.cycles = 0

    def step(self, write=None):
        self.logic.step(self.sampled, self.presented, write)
        self.sampled = self.decision
        self.plant.advance({name: getattr(self.logic, name) for name in PLANT_INPUTS})
        self.presented = self.plant.state()
        self.decision = self.plant.decide()
        self.cycles += 1

    def run(self, cycles, until=None):
        """Step up to a count of cycles, stopping once until(logic) holds; return the cycles run."""
        for count in range(cycles):
            if until is not None and until(self.logic):
                return count
            self.step()
        return cycles


def search(target, mode, release_ps, seed):
    """Enable from reset and run to the end of the band search; return the logic model."""
    loop = ClosedLoop(Plant(target_coarse=target, seed=seed, release_ps=release_ps))
    loop.step((0, 1 | mode << 1))
    loop.run(6000, lambda logic: logic.sequence_state in (ALIGN, FAILED))
    return loop.logic


def grid():
    """Targets 4 codes either side of 8, 16, 32, 64 and 96 at 16 divider phases, both modes."""
    began, misses, worst, count = time.time(), [], 0.0, 0
    for mode in (0, 1):
        for centre in (8, 16, 32, 64, 96):
            for step in range(17):
                for phase in range(16):
                    target = centre - 4 + 0.5 * step + 0.01 * phase
                    logic = search(target, mode, 500.0 * phase, count)
                    count += 1
                    worst = max(worst, abs(logic.coarse - target))
                    if logic.search_fail or abs(logic.coarse - target) > 0.65:
                        misses.append((mode, round(target, 2), phase, logic.coarse, logic.search_fail))
            print(f"mode {mode}, code {centre}: {count} searches, worst distance {worst:.3f} codes", flush=True)
    print(f"{count} searches in {time.time() - began:.0f} s, worst distance {worst:.3f} codes, misses {misses}")
    return not misses


def hold(cycles=1000000, ramp=7e-5):
    """Lock from a cold start, then ramp the target up and down for a count of cycles."""
    good = True
    for mode, hysteresis in ((0, 0.5), (1, 1.0)):
        loop = ClosedLoop(Plant(target_coarse=70.3, hysteresis=hysteresis, seed=31 + mode))
        loop.step((0, 1 | mode << 1))
        locked_at = loop.run(12000, lambda logic: logic.lock)
        losses, moves, worst, previous, was_locked = 0, 0, 0.0, loop.logic.coarse, loop.logic.lock
        for count in range(cycles):
            loop.plant.needed += ramp if count < cycles // 2 else -ramp
            loop.step()
            worst = max(worst, abs(loop.plant.lead()))
            losses += was_locked and not loop.logic.lock
            was_locked = loop.logic.lock
            moves += loop.logic.coarse != previous
            previous = loop.logic.coarse
            if count % 200000 == 0:
                print(f"mode {mode}: cycle {count}", flush=True)
        print(f"mode {mode}, hysteresis {hysteresis} ps: lock {locked_at} cycles after enable, then {cycles} cycles "
              f"with a ramp of {ramp:g} a cycle: {losses} losses of lock, {moves} recentres, largest phase error "
              f"{worst:.1f} ps", flush=True)
        good &= losses == 0
    return good


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["grid", "hold"])
    arguments = parser.parse_args()
    sys.exit(0 if (grid() if arguments.run == "grid" else hold()) else 1)
