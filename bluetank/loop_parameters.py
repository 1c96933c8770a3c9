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

FIT_RETRIES = 2
# The fine bank spans about five mean coarse steps (dco bench), so the first guess puts fine 0
# half of that below the target.
PLACEMENT_STEPS = 2.5

# Estimates, not simulated: the detector's own input noise, and the white time error that the
# buffer, the quadrature divider and the feedback divider add at each edge.
DETECTOR_NOISE_S = 0.1e-12
DIVIDER_NOISE_S = 0.05e-12

COMMENTS = {
    "frequency_hz": "oscillator at the preset coarse code, fine 0 (dco bench runs)",
    "fine_gain_hz": "a fine unit at the preset coarse code",
    "coarse_step_hz": "mean coarse step over the bank from the bit weights, taken at the preset code",
    "detector_offset_s": "detector bench",
    "detector_history_s": "detector bench",
    "detector_window_s": "detector bench",
    "detector_noise_s": "estimate, not simulated",
    "oscillator_white": "kick sensitivity and .noise, s^2/s",
    "oscillator_flicker": "kick sensitivity and .noise, s^2",
    "divider_noise_s": "estimate, not simulated",
    "coarse_weights": "each bit alone at fine 0 (dco bench runs), in mean coarse steps of 1/f^2",
    "carry_time_constant_s": "lag of a coarse step, twice what the carry bench's worst near-lock carry gives",
}


def log(message):
    print(f"fit: {message}", flush=True)


def inverse_square(frequency):
    # 1/f^2 is linear in the tank capacitance, so codes interpolate in it
    return 1.0 / frequency ** 2


def measure(corner, band, codes, workdir):
    return dco.measure(corner, band, codes, workdir, dco.SHORT_RUN_TIME, dco.SHORT_MEASURE_TIME)


def nearest_code(sums, anchor_code, anchor_u, target_u):
    """Coarse code whose 1/f^2, from the sums anchored at one code, lies nearest a target."""
    return min(range(1, len(sums) - 1),
               key=lambda code: abs(anchor_u + sums[anchor_code] - sums[code] - target_u))


def fit_oscillator(corner, band, workdir):
    """Bit weights, preset coarse code, frequency at fine 0, fine gain and mean coarse step.

    Each coarse bit runs alone at fine 0 as in the dco bench, the weights place the coarse code,
    and two runs at that code give the anchor and the fine gain, every run as long as the dco
    bench's. Code 0 is solved from the anchor, which saves its run, unless the anchor has a single
    bit set.
    """
    target = dco.TARGET[band]

    def bench_runs(codes):
        return dco.measure(corner, band, codes, workdir, dco.BENCH_RUN_TIME, dco.BENCH_MEASURE_TIME)

    found = bench_runs(dco.BIT_CODES)

    # place the coarse code from rough weights, code 0 taken from the two lowest bits
    u = {code: inverse_square(result["frequency"]) for code, result in found.items()}
    zero = 2 * u[(1, 0)] - u[(2, 0)]
    sums = model.coarse_sums([zero - u[code] for code in dco.BIT_CODES])
    mean = sums[-1] / (2 ** dco.COARSE_BITS - 1)
    if not mean > 0:
        raise spice.SimulationError("the coarse bank does not raise the frequency")
    coarse = nearest_code(sums, 0, zero, inverse_square(target) + PLACEMENT_STEPS * mean)

    # move the coarse code until the target sits inside the fine bank's middle
    for _ in range(FIT_RETRIES + 1):
        codes = [(coarse, 0), (coarse, dco.FINE_UNITS)]
        if sum(coarse >> bit & 1 for bit in range(dco.COARSE_BITS)) < 2:
            codes.append((0, 0))
        found.update(bench_runs([code for code in codes if code not in found]))
        bottom = found[(coarse, 0)]["frequency"]
        gain = (found[(coarse, dco.FINE_UNITS)]["frequency"] - bottom) / dco.FINE_UNITS
        if not gain > 0:
            raise spice.SimulationError(f"fine gain {gain:.4g} Hz at coarse {coarse} is not positive")
        try:
            weights, _ = dco.bit_weights(found, (coarse, 0))
        except ValueError as error:
            raise spice.SimulationError(f"bit weights: {error}") from None
        sums = model.coarse_sums(weights)
        mean = sums[-1] / (2 ** dco.COARSE_BITS - 1)
        if not (mean > 0 and min(weights) > 0):
            raise spice.SimulationError(f"bit weights {weights} do not all raise the frequency")
        step = 1.0 / math.sqrt(inverse_square(bottom) - mean) - bottom
        needed = (target - bottom) / gain
        carries = [1.0 / math.sqrt(inverse_square(bottom) + sums[coarse] - sums[code]) - bottom
                   for code in (coarse - 1, coarse + 1) if 0 <= code < 2 ** dco.COARSE_BITS]
        log(f"coarse {coarse}: {bottom / 1e9:.5f} GHz at fine 0, {gain / 1e3:.1f} kHz a unit, "
            f"{step / 1e6:.3f} MHz a mean coarse step, neighbours at "
            + ", ".join(f"{carry / 1e6:+.3f}" for carry in carries) + f" MHz, target at fine {needed:.2f}")
        margin = 0.5 * step / gain + 2
        if margin <= needed <= dco.FINE_UNITS - margin:
            log("bit weights in mean steps: " + ", ".join(f"{weight / mean:.3f}" for weight in weights))
            return {"coarse": coarse, "frequency_hz": bottom, "fine_gain_hz": gain, "coarse_step_hz": step,
                    "coarse_weights": tuple(float(weight / mean) for weight in weights),
                    "needed": needed, "runs": len(found)}
        moved = nearest_code(sums, coarse, inverse_square(bottom),
                             inverse_square(target - dco.FINE_UNITS / 2 * gain))
        coarse = moved if moved != coarse else coarse + (1 if needed > dco.FINE_UNITS / 2 else -1)
        if not 0 < coarse < 2 ** dco.COARSE_BITS - 1:
            raise spice.SimulationError(f"the target {target / 1e9:g} GHz needs coarse code {coarse}")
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
        coarse_weights=tuple(oscillator.get("coarse_weights", model.BINARY_WEIGHTS)),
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
