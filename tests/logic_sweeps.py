"""Long runs of the logic model around the plant"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from bluetank.logic_model import ALIGN, FAILED, FINISHED, GAIN_SPAN, GAIN_WINDOW, NEIGHBOUR_WINDOW, UNIT, Controller  # noqa: E402
from plant import REFERENCE_PS, TT_4G_HZ, TT_4G_WEIGHTS_MHZ, Plant, carries, weights_ps  # noqa: E402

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


def expected_step_error(fine_ps, step_units, halved=False, states=16):
    """Worst and rms error (units) of a counted carry step from the count quantisation alone.

    Every window count is within one state of the truth, uniformly, so a count has an rms of
    0.41 states. A 512-cycle count is doubled against a 1024-cycle one, in the gain and in the
    second carry.
    """
    per_unit = states * NEIGHBOUR_WINDOW * fine_ps / REFERENCE_PS
    span = GAIN_SPAN * per_unit
    doubling = NEIGHBOUR_WINDOW // GAIN_WINDOW
    count_worst, count_variance = (1 + doubling, 1 + doubling ** 2) if halved else (2, 2)
    worst = count_worst / per_unit + step_units * (1 + doubling) / span
    rms = ((count_variance / 6) ** 0.5 / per_unit) + step_units * ((1 + doubling ** 2) / 6) ** 0.5 / span
    return worst, rms


def calibration():
    """Carry steps that the search counts, over the tt 4G bit weights at both fitted fine gains."""
    steps_mhz = carries(TT_4G_WEIGHTS_MHZ)
    good = True
    for fine_ps in (0.88, 1.17):
        unit_mhz = fine_ps / REFERENCE_PS * TT_4G_HZ / 1e6
        largest = max(steps_mhz) / unit_mhz
        errors = {"next": [], "second": []}
        for number in range(48):
            target = 4.3 + 2.55 * number
            loop = ClosedLoop(Plant(target_coarse=target, seed=60 + number, fine_ps=fine_ps,
                                    weights=weights_ps(TT_4G_WEIGHTS_MHZ), release_ps=170.0 * number))
            loop.step((0, 1))
            loop.run(8000, lambda logic: logic.sequence_state in (ALIGN, FAILED))
            loop.run(100, lambda logic: logic.search.phase == FINISHED)
            loop.step()
            logic = loop.logic
            code = logic.coarse
            if logic.search_fail or abs(code - target) > 0.65:
                print(f"{fine_ps} ps a unit: target {target:.2f} ended on code {code}, search_fail {logic.search_fail}")
                good = False
                continue
            counted = [("next", logic.carries.step(code, True), steps_mhz[code]),
                       ("next", logic.carries.step(code, False), steps_mhz[code - 1])]
            if code & 1:
                counted.append(("second", logic.carries.step(code - 1, False), steps_mhz[code - 2]))
            else:
                counted.append(("second", logic.carries.step(code + 1, True), steps_mhz[code + 1]))
            for kind, step, true_mhz in counted:
                errors[kind].append(abs(step / UNIT - true_mhz / unit_mhz))
        for kind, values in errors.items():
            worst_bound, rms_bound = expected_step_error(fine_ps, largest, halved=kind == "second")
            rms = (sum(value ** 2 for value in values) / len(values)) ** 0.5
            print(f"{fine_ps} ps a unit ({unit_mhz * 1e3:.0f} kHz), {kind} carries: {len(values)} counted, step "
                  f"error worst {max(values):.2f} units, rms {rms:.2f}; the counts allow {worst_bound:.2f} worst "
                  f"and {rms_bound:.2f} rms on the largest carry ({largest:.1f} units)", flush=True)
            good &= max(values) <= worst_bound
    return good


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["grid", "hold", "calibration"])
    arguments = parser.parse_args()
    runs = {"grid": grid, "hold": hold, "calibration": calibration}
    sys.exit(0 if runs[arguments.run]() else 1)
