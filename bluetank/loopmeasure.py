"""Loop figures from detector-input edges"""

import math

import numpy as np


def _checked(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if array.size > 1 and np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return array


def phase_errors(reference_edges, feedback_edges, period):
    """Feedback edge minus reference edge for every reference edge (positive: feedback late).

    A reference edge with no feedback edge within half a period, or with two, gets NaN,
    so that a slipped or doubled cycle shows up instead of being paired across cycles.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    reference = _checked(reference_edges, "reference edges")
    feedback = _checked(feedback_edges, "feedback edges")
    if reference.size == 0:
        raise ValueError("no reference edge")
    errors = np.full(reference.size, np.nan)
    for index, edge in enumerate(reference):
        near = feedback[np.abs(feedback - edge) < period / 2]
        if near.size == 1:
            errors[index] = near[0] - edge
    return errors


def lock_index(reference_edges, lock_rise_time):
    """Index of the first reference edge at or after the lock flag rose."""
    reference = _checked(reference_edges, "reference edges")
    if lock_rise_time is None or not math.isfinite(lock_rise_time):
        return None
    later = np.nonzero(reference >= lock_rise_time)[0]
    return int(later[0]) if later.size else None


def phase_lock(errors, band=10e-12, held_cycles=32, mean_cycles=16):
    """Phase lock from the detector-input error alone.

    The error is settled from the first cycle after which every cycle to the end has one feedback
    edge and lies within the band around the mean of the last held cycles. The loop locked and held
    when at least held_cycles settled cycles end the run and the start lay outside twice the band,
    so that the loop, not the start, brought the error in.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < held_cycles:
        raise ValueError(f"{errors.size} cycles, fewer than the {held_cycles} held cycles")
    if not band > 0:
        raise ValueError("band must be positive")
    finite = np.flatnonzero(np.isfinite(errors))
    if finite.size == 0:
        raise ValueError("no cycle has a feedback edge")
    start = float(errors[finite[0]])
    tail = errors[-held_cycles:]
    if not np.all(np.isfinite(tail)):
        return {"settled_cycle": -1, "settled_cycles": 0, "start_error": start,
                "mean_error": float("nan"), "held": 0}
    centre = float(np.mean(tail))
    outside = ~np.isfinite(errors) | (np.abs(errors - centre) > band)
    last_outside = np.flatnonzero(outside)
    settled = int(last_outside[-1]) + 1 if last_outside.size else int(finite[0])
    settled_cycles = errors.size - settled
    pulled_in = abs(start - centre) > 2 * band
    held = int(settled_cycles >= held_cycles and pulled_in)
    return {"settled_cycle": settled, "settled_cycles": int(settled_cycles), "start_error": start,
            "mean_error": float(np.mean(errors[-mean_cycles:])), "held": held}


def mean_power(time, currents_and_volts, start, stop):
    """Mean power drawn from supplies over [start, stop]; each current is into the supply's plus node."""
    time = _checked(time, "time")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError("power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("power window holds fewer than two points")
    total = 0.0
    for current, volts in currents_and_volts:
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise ValueError("current and time differ in length")
        drawn = -current[inside] * volts
        total += np.trapezoid(drawn, time[inside]) / (time[inside][-1] - time[inside][0])
    return total


def flag_cycle(reference_edges, rises, falls):
    """First reference edge from which the lock flag stayed up to the end of the run, or None."""
    reference = _checked(reference_edges, "reference edges")
    rises = _checked(rises, "lock flag rises")
    falls = _checked(falls, "lock flag falls")
    if rises.size == 0:
        return None
    if falls.size and falls[-1] > rises[-1]:
        return None
    return lock_index(reference, float(rises[-1]))


def lock_verdict(phase, flag_at, cycles, held_cycles=32):
    """Locked when the phase settled and held, and the lock flag stayed up for the held cycles to the end."""
    if flag_at is not None and not 0 <= flag_at <= cycles:
        raise ValueError(f"lock flag cycle {flag_at} lies outside the {cycles} cycles of the run")
    flag_cycles = cycles - flag_at if flag_at is not None else 0
    locked = int(bool(phase["held"]) and flag_at is not None and flag_cycles >= held_cycles)
    return {"locked": locked, "flag_cycle": -1 if flag_at is None else int(flag_at), "flag_cycles": int(flag_cycles)}


def cycle_frequencies(tank_edges, reference_edges):
    """Mean oscillator frequency over each reference cycle, from the interpolated count of tank cycles."""
    tank = _checked(tank_edges, "tank edges")
    reference = _checked(reference_edges, "reference edges")
    if reference.size < 2:
        raise ValueError("fewer than two reference edges")
    if tank.size < 2 or reference[0] < tank[0] or reference[-1] > tank[-1]:
        raise ValueError("the tank edges do not cover the reference cycles")
    phase = np.interp(reference, tank, np.arange(tank.size, dtype=float))
    return np.diff(phase) / np.diff(reference)


def count_check(reference_edges, feedback_edges, tank_edges, ndiv):
    """Whether the oscillator made exactly ndiv cycles in every reference cycle of the window.

    Every reference edge must pair with exactly one feedback edge, and every feedback period
    must hold exactly ndiv tank cycles. Together they give ndiv tank cycles a reference cycle.
    """
    if ndiv not in (24, 32):
        raise ValueError(f"ndiv must be 32 or 24, not {ndiv!r}")
    reference = _checked(reference_edges, "reference edges")
    feedback = _checked(feedback_edges, "feedback edges")
    tank = _checked(tank_edges, "tank edges")
    if reference.size < 2:
        raise ValueError("fewer than two reference edges")
    period = float(np.median(np.diff(reference)))
    errors = phase_errors(reference, feedback, period)
    paired = bool(np.all(np.isfinite(errors)))
    inside = feedback[(feedback >= reference[0] - period / 2) & (feedback < reference[-1] + period / 2)]
    counts = [int(np.count_nonzero((tank >= start) & (tank < stop))) for start, stop in zip(inside[:-1], inside[1:])]
    ok = paired and inside.size == reference.size and len(counts) > 0 and all(count == ndiv for count in counts)
    return {"ok": int(ok), "errors": errors, "tank_counts": counts,
            "feedback_edges": int(inside.size), "reference_edges": int(reference.size)}


def sign_check(errors, fine_codes, fine_gain, smallest=5e-12, least_motion=1.0):
    """Whether the fine code moved to reduce the phase error that the window started with.

    errors and fine_codes hold one value a reference cycle from the start of the window. A late
    feedback edge (positive error) needs a higher frequency, so the fine code must move by at least
    least_motion units in the direction of the fine gain's sign.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(fine_codes, dtype=float)
    if errors.ndim != 1 or codes.shape != errors.shape or errors.size < 3:
        raise ValueError("the sign check needs at least three cycles of errors and fine codes")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise ValueError("the sign check holds a cycle with no feedback edge or no fine code")
    if fine_gain == 0 or not math.isfinite(fine_gain):
        raise ValueError("the fine gain must be finite and not zero")
    start = float(errors[0])
    if abs(start) < smallest:
        raise ValueError(f"start error {start * 1e12:.1f} ps is too small to show a sign")
    motion = float(codes[-1] - codes[0])
    wanted = math.copysign(1.0, start) * math.copysign(1.0, fine_gain)
    ok = abs(motion) >= least_motion and math.copysign(1.0, motion) == wanted
    return {"ok": int(ok), "start_error": start, "end_error": float(errors[-1]), "fine_motion": motion}


def step_response(errors):
    """Cycles from the phase step to the first zero crossing of the error, and the mean slew before it.

    errors starts at the first cycle after the step. The crossing is interpolated between the last
    cycle on the starting side and the first on the other, and the slew is the mean change a cycle
    over the cycles before the crossing.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3:
        raise ValueError("the step response needs at least three cycles")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the step response holds a cycle with no feedback edge")
    start = errors[0]
    if start == 0:
        raise ValueError("the step starts at zero error")
    other = np.flatnonzero(np.sign(errors) != np.sign(start))
    if other.size == 0:
        raise ValueError("the error never crosses zero")
    after = int(other[0])
    before = after - 1
    crossing = before + errors[before] / (errors[before] - errors[after])
    slew = (errors[before] - start) / before if before > 0 else (errors[after] - start)
    return {"crossing_cycles": float(crossing), "slew": float(slew)}


def agreement_pct(measured, modelled):
    """The larger relative error of the model's crossing time and slew against the measured ones, in percent."""
    worst = 0.0
    for key in ("crossing_cycles", "slew"):
        reference = measured[key]
        if reference == 0 or not math.isfinite(reference) or not math.isfinite(modelled[key]):
            raise ValueError(f"{key} cannot be compared")
        worst = max(worst, abs(modelled[key] - reference) / abs(reference))
    return 100.0 * worst


def step_pattern(time, largest):
    """Mean time step and the share of steps within 1% of the largest allowed step."""
    time = _checked(time, "time")
    if time.size < 2:
        raise ValueError("fewer than two time points")
    if not largest > 0:
        raise ValueError("the largest step must be positive")
    steps = np.diff(time)
    if np.any(steps > largest * 1.01):
        raise ValueError(f"a step of {steps.max() * 1e12:.2f} ps exceeds the largest allowed step")
    return {"mean_step": float(steps.mean()), "full_share": float(np.mean(steps >= largest * 0.99))}


def settled_level(time, values, start, window=4e-9, taus=None):
    """Final level and time constant of a node that settles as one exponential, from window means.

    Means over windows of whole ripple periods remove the oscillator's ripple. The fit takes the time
    constant that best fits the means from start on, and fails when that constant is longer than the
    span, because the final level is then a guess.
    """
    time = _checked(time, "time")
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape or not np.all(np.isfinite(values)):
        raise ValueError("node voltages do not match the time points or are not finite")
    if not window > 0 or not start >= time[0]:
        raise ValueError("window must be positive and start inside the run")
    edges = np.arange(start, time[-1] - window / 2, window)
    if edges.size < 6:
        raise ValueError(f"the run holds {edges.size} windows after {start * 1e9:.1f} ns, fewer than 6")

    # Average each window
    means = np.array([np.mean(values[(time >= edge) & (time < edge + window)]) for edge in edges])
    centres = edges + window / 2 - edges[0]
    span = centres[-1]

    # Fit a level plus one exponential over a grid of time constants
    taus = np.geomspace(window / 4, 4 * span, 400) if taus is None else np.asarray(taus, dtype=float)
    best = None
    for tau in taus:
        basis = np.vstack([np.exp(-centres / tau), np.ones_like(centres)]).T
        coefficients, *_ = np.linalg.lstsq(basis, means, rcond=None)
        residual = float(np.sum((basis @ coefficients - means) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(tau), coefficients)
    residual, tau, coefficients = best
    if tau > span:
        raise ValueError(f"the node settles with {tau * 1e9:.0f} ns, too slowly for a {span * 1e9:.0f} ns fit")
    return {"level": float(coefficients[1]), "tau": tau, "step": float(-coefficients[0]),
            "rms": math.sqrt(residual / means.size)}
