"""Loop measurements on simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


# Input checks

def _series(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a numeric array ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < least:
        raise MeasurementError(f"{name}: {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or infinity")
    return array


def _times(name, values, least=2):
    array = _series(name, values, least)
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name}: times are not strictly increasing")
    return array


def _same_length(*pairs):
    lengths = {name: array.size for name, array in pairs}
    if len(set(lengths.values())) != 1:
        raise MeasurementError("length mismatch: " + ", ".join(f"{k} {v}" for k, v in lengths.items()))


def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasurementError(f"{name}: expected an integer of at least {least}, got {value!r}")
    return int(value)


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name}: not finite")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise MeasurementError(f"{name}: expected a positive number, got {value!r}")
    return number


# Edges and frequency

def crossings(time, value, level, direction=+1):
    """Linearly interpolated times where value crosses level upward (+1) or downward (-1).

    A sample exactly at the level counts as above it, so a waveform that touches the
    level gives one rising and one falling crossing at the same time.
    """
    time = _times("time", time)
    value = _series("value", value, 2)
    _same_length(("time", time), ("value", value))
    if direction not in (1, -1):
        raise MeasurementError(f"direction must be +1 or -1, got {direction!r}")
    level = _finite("level", level)

    offset = value - level
    above = offset >= 0
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edge_times):
    """Mean frequency (Hz) from consecutive edges of one direction."""
    edges = _times("edge_times", edge_times, 3)
    return (edges.size - 1) / (edges[-1] - edges[0])


# Phase error

def phase_errors(ref_edges, div_edges, max_missing=0):
    """Divider edge minus nearest reference edge (s), positive when the divider lags.

    Returns (t_ref, error) for the reference edges that have a divider edge closer than
    half the mean reference period. More unmatched reference edges than the fraction
    max_missing is an error.
    """
    ref = _times("ref_edges", ref_edges, 2)
    div = _times("div_edges", div_edges, 1)
    max_missing = _finite("max_missing", max_missing)
    if not 0 <= max_missing <= 1:
        raise MeasurementError(f"max_missing must lie in 0..1, got {max_missing}")
    half_period = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)

    # nearest divider edge on either side
    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    error = np.where(np.abs(early) < np.abs(late), early, late)
    matched = np.abs(error) < half_period

    missing = ref.size - np.count_nonzero(matched)
    if missing > max_missing * ref.size or missing == ref.size:
        raise MeasurementError(
            f"{missing} of {ref.size} reference edges have no divider edge within half a period")
    return ref[matched], error[matched]


def settled_value(error, window=64):
    """Mean of the last window cycles."""
    window = _count("window", window)
    error = _series("error", error, window)
    return float(np.mean(error[-window:]))


def _running_mean(values, length):
    total = np.concatenate(([0.0], np.cumsum(values)))
    return (total[length:] - total[:-length]) / length


def lock_error(error, window=64, average=32):
    """Largest departure (s) of an average-cycle mean from the settled value in the last window cycles."""
    window = _count("window", window)
    average = _count("average", average)
    if average > window:
        raise MeasurementError(f"average ({average}) longer than window ({window})")
    error = _series("error", error, window)
    settled = settled_value(error, window)
    means = _running_mean(error[-window:], average)
    return float(np.max(np.abs(means - settled)))


def settling_time(t_ref, error, tolerance, average=32, window=64):
    """Earliest time after which the trailing average-cycle mean stays within tolerance of the settled value.

    The trailing mean at cycle k covers cycles k - average + 1 to k and carries the time t_ref[k].
    """
    average = _count("average", average)
    window = _count("window", window)
    t_ref = _times("t_ref", t_ref, max(average, window))
    error = _series("error", error, max(average, window))
    _same_length(("t_ref", t_ref), ("error", error))
    tolerance = _positive("tolerance", tolerance)

    settled = settled_value(error, window)
    outside = np.abs(_running_mean(error, average) - settled) > tolerance
    if outside[-1]:
        raise MeasurementError("the phase error never settles within the tolerance")
    last_outside = np.flatnonzero(outside)
    first = last_outside[-1] + 1 if last_outside.size else 0
    return float(t_ref[first + average - 1])


def drift(t_ref, error, window=64, average=32):
    """Slope (s/s) of the phase error over the last window cycles, fitted to its average-cycle means.

    The means take out most of the modulator's dither, whose own slope over 64 single cycles can
    reach 46 ps a microsecond at N = 25.6.
    """
    window = _count("window", window, 2)
    average = _count("average", average)
    if average >= window:
        raise MeasurementError(f"average ({average}) must be shorter than window ({window})")
    t_ref = _times("t_ref", t_ref, window)
    error = _series("error", error, window)
    _same_length(("t_ref", t_ref), ("error", error))
    means = _running_mean(error[-window:], average)
    centres = _running_mean(t_ref[-window:], average)
    return float(np.polyfit(centres, means, 1)[0])


# Pump charge

def cycle_charge(t, nodes, caps, t_ref, period):
    """Net charge (C) into the loop filter in a period centred on every reference edge.

    Returns (t_ref, charge) for the cycles whose window lies inside the record.
    """
    t = _times("t", t)
    t_ref = _times("t_ref", t_ref, 1)
    period = _positive("period", period)
    if not nodes or set(nodes) != set(caps):
        raise MeasurementError(f"nodes {sorted(nodes)} and caps {sorted(caps)} must name the same nodes")

    start = t_ref - period / 2
    end = t_ref + period / 2
    inside = (start >= t[0]) & (end <= t[-1])
    if not np.any(inside):
        raise MeasurementError("no reference cycle lies inside the record")
    start, end = start[inside], end[inside]

    charge = np.zeros(start.size)
    for name, voltage in nodes.items():
        voltage = _series(f"node {name}", voltage, 2)
        _same_length(("t", t), (f"node {name}", voltage))
        capacitance = _positive(f"cap {name}", caps[name])
        charge += capacitance * (np.interp(end, t, voltage) - np.interp(start, t, voltage))
    return t_ref[inside], charge


def cycle_current_charge(t, current, t_ref, period):
    """Net charge (C) that a sensed pump current carries in a period centred on every reference edge.

    Returns (t_ref, charge) for the cycles whose window lies inside the record.
    """
    t = _times("t", t)
    current = _series("current", current, 2)
    _same_length(("t", t), ("current", current))
    t_ref = _times("t_ref", t_ref, 1)
    period = _positive("period", period)

    start = t_ref - period / 2
    end = t_ref + period / 2
    inside = (start >= t[0]) & (end <= t[-1])
    if not np.any(inside):
        raise MeasurementError("no reference cycle lies inside the record")
    accumulated = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    charge = np.interp(end[inside], t, accumulated) - np.interp(start[inside], t, accumulated)
    return t_ref[inside], charge


def wrong_sign(error_from_settled, charge, threshold=20e-12):
    """Cycles whose phase error exceeds threshold while the charge does not push against it.

    A positive error (divider late) needs positive charge (UP). Zero charge counts as wrong.
    """
    error = _series("error_from_settled", error_from_settled)
    charge = _series("charge", charge)
    _same_length(("error_from_settled", error), ("charge", charge))
    threshold = _finite("threshold", threshold)
    if threshold < 0:
        raise MeasurementError(f"threshold must not be negative, got {threshold}")

    large = np.abs(error) > threshold
    right = np.sign(charge) == np.sign(error)
    return int(np.count_nonzero(large & ~right))


# Input capacitance

def step_capacitance(t, current, starts, steps, hold):
    """Capacitance (F) of a node from the charge that each voltage step of its source pushes into it.

    current flows into the node. Step k starts at starts[k], changes the source by steps[k] volts and
    is held for hold seconds, which must be long enough for the node to settle.
    """
    t = _times("t", t)
    current = _series("current", current, 2)
    _same_length(("t", t), ("current", current))
    starts = _times("starts", starts, 1)
    steps = _series("steps", steps)
    _same_length(("starts", starts), ("steps", steps))
    hold = _positive("hold", hold)
    if np.any(steps == 0):
        raise MeasurementError("a step of 0 V gives no capacitance")
    if np.any(np.diff(starts) < hold * (1 - 1e-9)):
        raise MeasurementError("the steps overlap")
    if starts[0] < t[0] or starts[-1] + hold > t[-1]:
        raise MeasurementError("a step lies outside the record")

    accumulated = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    charge = np.interp(starts + hold, t, accumulated) - np.interp(starts, t, accumulated)
    capacitance = charge / steps
    if np.any(capacitance <= 0):
        raise MeasurementError(f"charge against the step: {capacitance}")
    return capacitance


# Divider count

def count_errors(vco_edges, div_edges, moduli):
    """Divider periods [div_k, div_k+1) whose count of VCO edges differs from moduli[k]."""
    vco = _times("vco_edges", vco_edges, 2)
    div = _times("div_edges", div_edges, 2)
    moduli = _series("moduli", moduli)
    if moduli.size != div.size - 1:
        raise MeasurementError(f"{moduli.size} moduli for {div.size - 1} divider periods")
    if np.any(moduli != np.round(moduli)) or np.any(moduli < 1):
        raise MeasurementError("moduli must be positive integers")
    if vco[0] >= div[0] or vco[-1] < div[-1]:
        raise MeasurementError("the VCO edges do not span the divider periods")

    counts = np.diff(np.searchsorted(vco, div, side="left"))
    return int(np.count_nonzero(counts != moduli))


# Oscillator gain and spur

def kvco(vtune, freq):
    """Least-squares slope df/dV (Hz/V)."""
    vtune = _series("vtune", vtune, 2)
    freq = _series("freq", freq, 2)
    _same_length(("vtune", vtune), ("freq", freq))
    if np.unique(vtune).size < 2:
        raise MeasurementError("kvco needs at least 2 distinct tuning voltages")
    dv = vtune - vtune.mean()
    return float(np.sum(dv * (freq - freq.mean())) / np.sum(dv * dv))


SPUR_POINTS_PER_CYCLE = 512
SPUR_LEAST_SAMPLES_PER_CYCLE = 8


def spur_dbc(t, vtune, f_ref, kvco_hz_per_v, cycles):
    """Reference sideband (dBc) from the f_ref ripple on vtune over the last whole reference cycles.

    The straight line through the window's end values is taken off first, so that a slow
    drift of vtune does not leak into the f_ref component. A ripple made of whole
    reference periods has equal end values and is left unchanged.
    """
    t = _times("t", t)
    vtune = _series("vtune", vtune, 2)
    _same_length(("t", t), ("vtune", vtune))
    f_ref = _positive("f_ref", f_ref)
    gain = abs(_finite("kvco_hz_per_v", kvco_hz_per_v))
    if gain == 0:
        raise MeasurementError(f"kvco_hz_per_v must be finite and not zero, got {kvco_hz_per_v!r}")
    cycles = _count("cycles", cycles)

    span = cycles / f_ref
    begin = t[-1] - span
    if begin < t[0]:
        raise MeasurementError(f"record of {t[-1] - t[0]:.4g} s is shorter than {cycles} reference cycles")
    if np.count_nonzero(t >= begin) < SPUR_LEAST_SAMPLES_PER_CYCLE * cycles:
        raise MeasurementError("too few samples in the spur window")

    # uniform resampling over whole cycles
    points = SPUR_POINTS_PER_CYCLE * cycles
    grid = begin + span * np.arange(points + 1) / points
    ripple = np.interp(grid, t, vtune)
    ripple = ripple - (ripple[0] + (ripple[-1] - ripple[0]) * np.arange(points + 1) / points)
    ripple = ripple[:-1]

    phase = 2 * np.pi * cycles * np.arange(points) / points
    amplitude = 2 * abs(np.sum(ripple * np.exp(-1j * phase))) / points
    if amplitude == 0:
        raise MeasurementError("vtune has no ripple at f_ref")
    return float(20 * np.log10(gain * amplitude / (2 * f_ref)))


# Power

def average_power(t, supplies):
    """Time-averaged power (W) from (volts, current) pairs, current flowing out of the supply.

    A supply whose mean power is negative fails, because no supply of the chip takes power back.
    """
    t = _times("t", t)
    if not supplies:
        raise MeasurementError("no supplies given")
    power = np.zeros(t.size)
    for index, pair in enumerate(supplies):
        try:
            volts, current = pair
        except (TypeError, ValueError):
            raise MeasurementError(f"supply {index}: expected a (volts, current) pair") from None
        volts = _finite(f"supply {index} volts", volts)
        current = _series(f"supply {index} current", current, 2)
        _same_length(("t", t), (f"supply {index} current", current))
        supply = volts * current
        mean = np.sum(0.5 * (supply[1:] + supply[:-1]) * np.diff(t)) / (t[-1] - t[0])
        if mean < 0:
            raise MeasurementError(f"supply {index} takes {mean:.4g} W back on average: a current of the wrong sign")
        power += supply
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(t))
    return float(energy / (t[-1] - t[0]))
