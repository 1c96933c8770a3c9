"""Waveform measurements"""

import numpy as np


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size == 0:
        raise ValueError("empty waveform")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points but value has {value.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a non-finite point")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def crossings(time, value, level, edge):
    """Times where value crosses level on the given edge, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before = value[index] - level
    after = value[index + 1] - level
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level):
    """Mean frequency over the whole periods between the first and last rising crossing."""
    edges = crossings(time, value, level, "rise")
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings, fewer than two whole periods")
    return (edges.size - 1) / (edges[-1] - edges[0])


def amplitude(time, value):
    """Half the peak-to-peak of value over the whole periods between its first and last rising mean crossing."""
    time, value = _checked(time, value)
    level = value.mean()
    edges = crossings(time, value, level, "rise")
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings, fewer than one whole period")
    inside = (time >= edges[0]) & (time <= edges[-1])
    return (value[inside].max() - value[inside].min()) / 2
