"""Oscillator, divider and detector around pll_ctrl"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from bluetank.logic_model import johnson_state  # noqa: E402
from sampled_loop import Detector  # noqa: E402

REFERENCE_PS = 8000.0
FINE_RELATIVE = 1.0 / REFERENCE_PS
COARSE_BITS = 7

# Coarse bit weights in MHz at tt in 4G, chosen to give the carries that the oscillator bench reports
# there (9.63 MHz into bit 2, the largest, in the datasheet's oscillator table, and 4.7 MHz into bit 6
# in the oscillator failure notes) with a mean step of 6.84 MHz. The bench's own weights are not kept.
TT_4G_WEIGHTS_MHZ = (6.6, 13.0, 29.2, 55.3, 109.3, 218.6, 436.7)
TT_4G_HZ = 4.0e9


def weights_ps(weights_mhz, frequency_hz=TT_4G_HZ):
    """Bit weights in MHz as phase moved in ps a reference cycle."""
    return tuple(weight * 1e6 / frequency_hz * REFERENCE_PS for weight in weights_mhz)


def carries(weights):
    """The step of every carry k to k + 1 from additive bit weights."""
    totals = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(128)]
    return [high - low for low, high in zip(totals, totals[1:])]


class PlantError(AssertionError):
    pass


class Plant:
    """Oscillator and feedback divider as a phase in divider states, sampled at reference edges.

    The oscillator runs 16 divider states a reference cycle with band high and 12 with band low,
    scaled by 1 + (bank - needed) / 8000, where bank is the phase that the codes move in ps a
    reference cycle: fine_ps a fine unit, and step a coarse code, or the sum of the set bits'
    weights (ps) when weights are given. needed is the bank at the target coarse code (between
    codes on the straight line) with the fine code at 32. A coarse change reaches the oscillator
    with a first-order lag of settle_ps. The divider holds its phase at zero in reset and starts
    release_ps after the reference edge that releases it. Its state at a reference edge is the
    Johnson state of the phase, and within metastable_ps of a state change either neighbour is
    taken at random.
    """

    def __init__(self, target_coarse=64.0, step=12.8, jitter=0.45, hysteresis=0.0, offset=0.0,
                 release_ps=50.0, metastable_ps=2.0, seed=1, start_phase=0.0, fine_ps=1.0, weights=None,
                 settle_ps=3000.0):
        self.step = step
        self.fine_ps = fine_ps
        self.weights = None if weights is None else tuple(float(weight) for weight in weights)
        if self.weights is not None and len(self.weights) != COARSE_BITS:
            raise PlantError(f"need {COARSE_BITS} bit weights, not {len(self.weights)}")
        if settle_ps < 0:
            raise PlantError(f"settle_ps must not be negative, not {settle_ps}")
        self.settle_ps = settle_ps
        self.coarse = None
        self.lag = 0.0
        self.set_target(target_coarse)
        self.jitter = jitter
        self.detector = Detector(offset, hysteresis)
        self.release_ps = release_ps
        self.metastable_ps = metastable_ps
        self.random = np.random.default_rng(seed)
        self.phase = start_phase
        self.running = False
        self.sel16 = True
        self.cycles = 0
        self.violations = []

    def coarse_ps(self, coarse):
        """The coarse bank's part of the phase moved a cycle at an integer code."""
        if self.weights is None:
            return coarse * self.step
        return sum(weight for bit, weight in enumerate(self.weights) if int(coarse) >> bit & 1)

    def set_target(self, target_coarse):
        below = math.floor(target_coarse)
        low, high = self.coarse_ps(below), self.coarse_ps(below + 1)
        if self.weights is not None and not 0 <= below < 127:
            raise PlantError(f"target code {target_coarse} is outside the weighted bank")
        self.needed = low + (target_coarse - below) * (high - low) + 32.0 * self.fine_ps

    def settled_part(self):
        """The share of a coarse change that a reference cycle sees, and the lag left after it."""
        if self.settle_ps == 0:
            return 0.0, 0.0
        remaining = math.exp(-REFERENCE_PS / self.settle_ps)
        return self.settle_ps / REFERENCE_PS * (1.0 - remaining), remaining

    def rate(self, band, coarse, code, transient=0.0):
        nominal = 16 if band else 12
        bank = self.coarse_ps(coarse) + transient + code * self.fine_ps
        return nominal * (1.0 + (bank - self.needed) * FINE_RELATIVE)

    def coarse_transient(self, coarse):
        """The lagging part of the coarse changes that this reference cycle sees, in ps."""
        if self.coarse is not None and coarse != self.coarse:
            self.lag += self.coarse_ps(self.coarse) - self.coarse_ps(coarse)
        self.coarse = coarse
        share, remaining = self.settled_part()
        transient = self.lag * share
        self.lag *= remaining
        return transient

    def period(self):
        return 16 if self.sel16 else 12

    def lead(self):
        """Feedback lead over the reference edge in ps."""
        period = self.period()
        wrapped = (self.phase + period / 2) % period - period / 2
        return wrapped * REFERENCE_PS / period

    def advance(self, outputs):
        """Move the phase over one reference cycle with the outputs that the logic holds in it."""
        if outputs["sel16"] != self.sel16 and (self.running or outputs["div_rst_n"]):
            self.violations.append(f"sel16 changed with the divider running at cycle {self.cycles}")
        self.sel16 = outputs["sel16"]
        transient = self.coarse_transient(outputs["coarse"])
        rate = self.rate(outputs["band"], outputs["coarse"], outputs["code"], transient) if outputs["en_dco"] else 0.0
        if not outputs["div_rst_n"]:
            self.phase = 0.0
            self.running = False
        elif not self.running:
            self.running = True
            self.phase = max(0.0, rate * (1.0 - self.release_ps / REFERENCE_PS))
        else:
            self.phase += rate
        self.cycles += 1

    def state(self):
        """The divider's eight stage outputs at the reference edge, as an integer with st0 the LSB."""
        if not self.running:
            return 0
        position = math.floor(self.phase)
        fraction = self.phase - position
        window = self.metastable_ps * self.period() / REFERENCE_PS
        if fraction < window and self.random.random() < 0.5:
            position -= 1
        elif fraction > 1.0 - window and self.random.random() < 0.5:
            position += 1
        bits = johnson_state(position, self.sel16)
        return sum(bit << k for k, bit in enumerate(bits))

    def decide(self):
        """The detector's decision at this reference edge (1: feedback led)."""
        if not self.running:
            return self.detector.decide(-REFERENCE_PS)
        noise = self.jitter * self.random.standard_normal()
        return int(self.detector.decide(self.lead() + noise))
