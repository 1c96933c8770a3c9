"""Oscillator fit and model parameters shared by the loop benches"""

import math
from dataclasses import replace

from bluetank import dco, model, spice
from bluetank.loop import REFERENCE_PERIOD, reference_offsets

# White edge jitter of the reference: the datasheet's -150 dBc/Hz floor over 62.5 MHz.
# ngspice's devices are silent in transient, so without it the tracking gear walks slowly
# and deterministically, and the sign-sum lock rule is judged on an artefact.
REFERENCE_JITTER = model.REFERENCE_JITTER
SEED = 1

TARGET_CODE = 32
FIT_SPAN = 32
FIT_RETRIES = 2

# Estimates, not simulated: the detector's own input noise, and the white time error that the
# buffer, the quadrature divider and the feedback divider add at each edge.
DETECTOR_NOISE_S = 0.1e-12
DIVIDER_NOISE_S = 0.05e-12

COMMENTS = {
    "frequency_hz": "oscillator at the preset coarse code, fine 0 (dco bench runs)",
    "fine_gain_hz": "a fine unit at the preset coarse code",
    "coarse_step_hz": "mean coarse step of codes 64 to 96, taken at the preset code",
    "detector_offset_s": "detector bench",
    "detector_history_s": "detector bench",
    "detector_window_s": "detector bench",
    "detector_noise_s": "estimate, not simulated",
    "oscillator_white": "kick sensitivity and .noise, s^2/s",
    "oscillator_flicker": "kick sensitivity and .noise, s^2",
    "divider_noise_s": "estimate, not simulated",
}


def log(message):
    print(f"fit: {message}", flush=True)


def inverse_square(frequency):
    # 1/f^2 is linear in the tank capacitance, so codes interpolate in it
    return 1.0 / frequency ** 2


def measure(corner, band, codes, workdir):
    return dco.measure(corner, band, codes, workdir, dco.SHORT_RUN_TIME, dco.SHORT_MEASURE_TIME)


def fit_oscillator(corner, band, workdir):
    """Preset coarse code, frequency at fine 0, fine gain and coarse step from a handful of runs."""
    target = dco.TARGET[band]
    found = measure(corner, band, [(64, TARGET_CODE), (64 + FIT_SPAN, TARGET_CODE)], workdir)
    low, high = found[(64, TARGET_CODE)]["frequency"], found[(64 + FIT_SPAN, TARGET_CODE)]["frequency"]
    slope = (inverse_square(high) - inverse_square(low)) / FIT_SPAN
    if not slope < 0:
        raise spice.SimulationError("the coarse bank does not raise the frequency")
    coarse = int(round(64 + (inverse_square(target) - inverse_square(low)) / slope))

    # move the coarse code until the target sits inside the fine bank's middle
    for _ in range(FIT_RETRIES + 1):
        if not 0 <= coarse <= 126:
            raise spice.SimulationError(f"the target {target / 1e9:g} GHz needs coarse code {coarse}")
        codes = [(coarse, 0), (coarse, dco.FINE_UNITS)]
        found.update(measure(corner, band, [code for code in codes if code not in found], workdir))
        bottom = found[(coarse, 0)]["frequency"]
        gain = (found[(coarse, dco.FINE_UNITS)]["frequency"] - bottom) / dco.FINE_UNITS
        step = 1.0 / math.sqrt(inverse_square(bottom) + slope) - bottom
        if not gain > 0:
            raise spice.SimulationError(f"fine gain {gain:.4g} Hz at coarse {coarse} is not positive")
        needed = (target - bottom) / gain
        log(f"coarse {coarse}: {bottom / 1e9:.5f} GHz at fine 0, {gain / 1e3:.1f} kHz a unit, "
            f"{step / 1e6:.3f} MHz a coarse step, target at fine {needed:.2f}")
        margin = 0.5 * step / gain + 2
        if margin <= needed <= dco.FINE_UNITS - margin:
            return {"coarse": coarse, "frequency_hz": bottom, "fine_gain_hz": gain, "coarse_step_hz": step,
                    "needed": needed, "runs": len(found)}
        coarse += 1 if needed > dco.FINE_UNITS / 2 else -1
    raise spice.SimulationError(f"no coarse code puts the target inside the fine bank after {FIT_RETRIES} moves")


def parameters_of(ndiv, oscillator, detector, terms):
    return model.check(model.Parameters(
        ndiv=ndiv,
        coarse=oscillator["coarse"],
        frequency_hz=oscillator["frequency_hz"],
        fine_gain_hz=oscillator["fine_gain_hz"],
        coarse_step_hz=oscillator["coarse_step_hz"],
        detector_offset_s=detector["offset_s"],
        detector_history_s=detector["history_s"],
        detector_window_s=detector["window_s"],
        detector_noise_s=DETECTOR_NOISE_S,
        oscillator_white=terms["white"],
        oscillator_flicker=terms["flicker"],
        divider_noise_s=DIVIDER_NOISE_S,
    ))


def model_parameters(ndiv, oscillator, detector, dwell=16, lock_window=16):
    """The loop model at this corner, with the run's own windows and no device noise."""
    parameters = parameters_of(ndiv, oscillator, detector, {"white": 0.0, "flicker": 0.0})
    return replace(parameters, dwell=dwell, lock_window=lock_window)


def model_run(parameters, setup, first, cycles, start_error):
    """The model from the run's start, driven by the run's own reference edges from its first cycle on."""
    offsets = reference_offsets(replace(setup, stop=setup.reference_delay + (first + cycles + 1) * REFERENCE_PERIOD))
    offsets = offsets[first:first + cycles]
    preset = setup.fine_integer + setup.fine_fraction / 4096
    return model.simulate(parameters, model.Start(setup.gear, preset, start_error), cycles,
                          reference=offsets - offsets[0])
