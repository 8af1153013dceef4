"""Divider patterns, PFD leads, pump charge and late-flag measurements for the pump bench."""

import numpy as np

from gerspan.measure import MeasurementError, _same_length, _series, _times  # noqa: F401
from model import mash

FRACTION_BITS = 24


# Modulator and divider edges

def mash_moduli(n_int, n_frac, cycles):
    """Divider moduli N = 24 + s from the MASH twin (model/mash.py), one a reference cycle, from reset."""
    if n_int not in (25, 26) or not 0 <= n_frac < 2**FRACTION_BITS or cycles < 1:
        raise MeasurementError(f"divider word {n_int} + {n_frac} / 2^24 or {cycles} cycles out of range")
    return 24 + np.array(mash.codes(n_int, n_frac, cycles), dtype=int)


def excursion(moduli, mean_modulus):
    """Divider edge displacement in VCO periods, taken about its mean over the whole sequence.

    The edge that ends period k has moved by the sum of (N - mean) over periods 0 to k.
    """
    moduli = _series("moduli", moduli, 2)
    shift = np.cumsum(moduli - float(mean_modulus))
    return shift - shift.mean()


def window_with_extremes(shift, length, tolerance, sides=("low", "high")):
    """Start of a window of `length` cycles whose shifts come within tolerance of the named extremes.

    Of the first run of such windows the middle one is taken, so the extremes sit away from its ends.
    """
    shift = _series("shift", shift, length)
    if not sides or set(sides) - {"low", "high"}:
        raise MeasurementError(f"sides must name low, high or both, got {sides!r}")
    near = {"low": shift <= shift.min() + tolerance, "high": shift >= shift.max() - tolerance}
    holds = np.ones(shift.size - length + 1, dtype=bool)
    for side in sides:
        count = np.concatenate(([0], np.cumsum(near[side])))
        holds &= count[length:] - count[:-length] > 0
    starts = np.flatnonzero(holds)
    if not starts.size:
        raise MeasurementError(f"no window of {length} cycles comes within {tolerance:g} of the "
                               f"{' and '.join(sides)} extremes")
    run_end = np.flatnonzero(np.diff(starts) > 1)
    first_run = starts[:run_end[0] + 1] if run_end.size else starts
    return int(first_run[first_run.size // 2])


# PFD and pump

def nearest_edges(anchors, edges, span):
    """For every anchor the edge nearest to it, which must lie within span."""
    anchors = _series("anchors", anchors)
    edges = _times("edges", edges, 1)
    after = np.clip(np.searchsorted(edges, anchors), 0, edges.size - 1)
    before = np.clip(after - 1, 0, edges.size - 1)
    pick = np.where(np.abs(edges[before] - anchors) < np.abs(edges[after] - anchors), before, after)
    found = edges[pick]
    far = np.abs(found - anchors) > span
    if np.any(far):
        raise MeasurementError(f"{np.count_nonzero(far)} of {anchors.size} anchors have no edge within {span:g} s")
    return found


def up_leads(ref_edges, up_rises, dn_rises, period):
    """How long UP rises ahead of DN (s) in the cycle of each reference edge; negative when DN leads."""
    ref = _times("ref_edges", ref_edges, 1)
    period = float(period)
    if not period > 0:
        raise MeasurementError(f"period must be positive, got {period!r}")
    up = nearest_edges(ref, up_rises, period / 2)
    dn = nearest_edges(ref, dn_rises, period / 2)
    return dn - up


def cycle_charges(time, current, starts, period):
    """Charge (C) that the current carries in one period from each start."""
    time = _times("time", time)
    current = _series("current", current, 2)
    _same_length(("time", time), ("current", current))
    starts = _series("starts", starts)
    if np.any(starts < time[0]) or np.any(starts + period > time[-1]):
        raise MeasurementError("a charge window lies outside the record")
    accumulated = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return np.interp(starts + period, time, accumulated) - np.interp(starts, time, accumulated)


def balancing_lead(leads, charges):
    """Lead at which the straight line through (lead, charge) gives no net charge, and its slope (A).

    The slope is the UP current, so it must be positive.
    """
    leads = _series("leads", leads, 3)
    charges = _series("charges", charges, 3)
    _same_length(("leads", leads), ("charges", charges))
    if np.ptp(leads) <= 0:
        raise MeasurementError("the leads do not vary, so no slope can be fitted")
    slope, intercept = np.polyfit(leads, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"charge falls as UP leads (slope {slope:.3e} A)")
    return float(-intercept / slope), float(slope)


# Late flag

def late_threshold(leads, flags):
    """Lead (s) at which late rises: midway between the largest lead without it and the smallest with it.

    Every lead with late must lie above every lead without it, and both kinds must be present.
    """
    leads = _series("leads", leads, 2)
    flags = np.asarray(flags)
    if flags.shape != leads.shape or flags.dtype != bool:
        raise MeasurementError("flags must be booleans, one for each lead")
    if flags.all() or not flags.any():
        raise MeasurementError("the sweep does not bracket the late threshold")
    highest_quiet = leads[~flags].max()
    lowest_late = leads[flags].min()
    if lowest_late <= highest_quiet:
        raise MeasurementError(f"late rose at {lowest_late:.4g} s but not at {highest_quiet:.4g} s")
    return float((highest_quiet + lowest_late) / 2)


def missed_cases(expected, flags):
    """Cases where late differs from what was expected."""
    expected = np.asarray(expected)
    flags = np.asarray(flags)
    if expected.dtype != bool or flags.dtype != bool or expected.shape != flags.shape or expected.ndim != 1:
        raise MeasurementError("expected and flags must be boolean arrays of the same length")
    return int(np.count_nonzero(expected != flags))
