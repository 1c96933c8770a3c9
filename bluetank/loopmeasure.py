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


def summary(errors, lock_at, lock_fell, held_cycles=32, mean_cycles=16, bound=25e-12):
    """Lock cycle, held cycles, the mean of the last cycles and whether the loop held.

    The loop holds when the lock flag rose and never fell, at least held_cycles reference
    cycles followed it, each of them paired with exactly one feedback edge, and the error
    stayed within the bound.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("no phase error")
    if lock_at is None:
        return {"lock_cycle": -1, "held_cycles": 0, "mean_error": float("nan"), "held": 0}
    after = errors[lock_at:]
    held_count = after.size
    clean = bool(np.all(np.isfinite(after))) and bool(np.all(np.abs(after) <= bound))
    held = int(held_count >= held_cycles and clean and not lock_fell)
    tail = errors[-mean_cycles:]
    mean = float(np.mean(tail)) if np.all(np.isfinite(tail)) and errors.size >= mean_cycles else float("nan")
    return {"lock_cycle": int(lock_at), "held_cycles": int(held_count), "mean_error": mean, "held": held}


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
