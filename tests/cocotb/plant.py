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


class PlantError(AssertionError):
    pass


class Plant:
    """Oscillator and feedback divider as a phase in divider states, sampled at reference edges.

    The oscillator runs 16 divider states a reference cycle with band high and 12 with band low,
    scaled by 1 + (coarse * step + code - needed) / 8000, so one fine unit is 1 ps a cycle and a
    coarse code is step fine units. needed is the target in fine units (target coarse code times
    step plus 32). The divider holds its phase at zero in reset and starts release_ps after the
    reference edge that releases it. Its state at a reference edge is the Johnson state of the
    phase, and within metastable_ps of a state change either neighbour is taken at random.
    """

    def __init__(self, target_coarse=64.0, step=12.8, jitter=0.45, hysteresis=0.0, offset=0.0,
                 release_ps=50.0, metastable_ps=2.0, seed=1, start_phase=0.0):
        self.step = step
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

    def set_target(self, target_coarse):
        self.needed = target_coarse * self.step + 32.0

    def rate(self, band, coarse, code):
        nominal = 16 if band else 12
        return nominal * (1.0 + (coarse * self.step + code - self.needed) * FINE_RELATIVE)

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
        rate = self.rate(outputs["band"], outputs["coarse"], outputs["code"]) if outputs["en_dco"] else 0.0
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
