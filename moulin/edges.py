import numpy as np


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_edges(time, phases, level, start, stop):
    """Rising edges of each phase inside [start, stop), and the falling edges that follow them."""
    edges = []
    for value in phases:
        rise = crossings(time, value, level, +1)
        rise = rise[(rise >= start) & (rise < stop)]
        fall = crossings(time, value, level, -1)
        fall = fall[fall > rise[0]] if rise.size else fall[:0]
        edges.append((rise, fall))
    return edges


def duty(rise, fall, period):
    """High time over period for each rising edge that has a falling edge after it."""
    result = []
    for edge in rise:
        later = fall[fall > edge]
        if later.size:
            result.append((later[0] - edge) / period)
    return np.array(result)


def good_phases(edges, period, step, duty_tolerance=0.02, time_tolerance=0.1):
    """Count the phases that rise once a period, at 1/8 duty, each one clock step after the one before.

    edges holds (rise, fall) arrays per phase over a whole number of periods. A phase counts only if it
    rises exactly once per period, its duty lies within 1/8 +- duty_tolerance, and its rising edges lie
    one step after those of the phase before it (within time_tolerance of a step).
    """
    count = len(edges)
    good = 0
    for index, (rise, fall) in enumerate(edges):
        before_rise = edges[(index - 1) % count][0]
        if rise.size == 0 or np.any(np.diff(rise) < period * (1 - time_tolerance)):
            continue
        high = duty(rise, fall, period)
        if high.size != rise.size or np.any(np.abs(high - 1 / len(edges)) > duty_tolerance):
            continue
        if before_rise.size == 0:
            continue
        lag = np.array([edge - before_rise[before_rise < edge].max() for edge in rise if np.any(before_rise < edge)])
        if lag.size == 0 or np.any(np.abs(lag - step) > time_tolerance * step):
            continue
        good += 1
    return good


def skew(edges, period, step):
    """Each phase's mean rising-edge error against an ideal grid fitted to phase 0, in seconds."""
    reference = edges[0][0]
    if reference.size == 0:
        raise ValueError("phase 0 has no rising edge")
    errors = []
    for index, (rise, _) in enumerate(edges):
        offsets = (rise - reference[0] - index * step) % period
        offsets = np.where(offsets > period / 2, offsets - period, offsets)
        errors.append(offsets.mean() if offsets.size else np.nan)
    return np.array(errors)
