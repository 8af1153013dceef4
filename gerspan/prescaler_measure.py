"""Prescaler period counts and speed from transient records."""

import itertools

import numpy as np

from gerspan.divider_measure import MeasureError, levels_at, rising_edges

# patterns the modulus sequence must hold: both alternations and both repeats
PATTERNS = ((9, 8, 9), (8, 9, 8), (9, 9), (8, 8))


def prescaler_periods(time, clock, pout, sequence, vdd, skip=0, sample=0.0, tolerance=0.25):
    """Check every prescaler output period against 8 + the sequence level read in that period.

    clock is the differential input (rising through zero), pout and sequence are CMOS levels on vdd.
    A period runs from one pout rising edge to the next, and the sequence is read `sample` of the way
    through it. Where a flip-flop launches mc, it samples the sequence at the edge that starts the
    period, so 0 reads the modulus commanded there. Where the sequence drives mc itself, it changes
    just after that edge, and a late point such as 0.9 reads it. The first `skip` edges are start-up
    and begin no judged period.

    Each pout edge is placed among the clock edges by interpolation, and a period's length in input
    cycles is the difference of two such places. pout can land within a picosecond of a clock
    crossing, where counting the edges between two pout edges would move a cycle from one period to
    the next, so the length is rounded instead. A period whose length lies more than `tolerance` of
    a cycle from a whole number is wrong too.
    """
    clock_edges = rising_edges(time, clock, 0.0)
    if clock_edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    # a pout edge in the record's first or last part-cycle has no clock edge on one side
    pout_edges = rising_edges(time, pout, vdd / 2)
    pout_edges = pout_edges[(pout_edges >= clock_edges[0]) & (pout_edges <= clock_edges[-1])]
    if pout_edges.size < skip + 2:
        raise MeasureError(f"{pout_edges.size} prescaler output edges inside the clock edges, {skip + 2} needed")
    pout_edges = pout_edges[skip:]
    if not 0 <= sample < 1:
        raise MeasureError(f"sample point {sample} lies outside a period")
    moduli = 8 + levels_at(time, sequence, pout_edges[:-1] + sample * np.diff(pout_edges), vdd / 2)
    lengths = np.diff(np.interp(pout_edges, clock_edges, np.arange(clock_edges.size)))
    counts = np.rint(lengths).astype(int)
    offsets = np.abs(lengths - counts)
    wrong = (counts != moduli) | (offsets > tolerance)
    return {"counts": counts, "moduli": moduli, "wrong": wrong, "errors": int(np.sum(wrong)),
            "periods": int(counts.size), "pout_edges": pout_edges, "offset": float(np.max(offsets))}


def modulus_changes(moduli):
    """Changes of modulus between cycles, the boundaries, and the longest run of one modulus.

    A sequence that lacks any of PATTERNS does not change the modulus on consecutive cycles in
    both ways, and is refused.
    """
    moduli = [int(value) for value in np.asarray(moduli).ravel()]
    if any(value not in (8, 9) for value in moduli):
        raise MeasureError("a modulus other than 8 or 9")
    text = "".join(str(value) for value in moduli)
    missing = [pattern for pattern in PATTERNS if "".join(map(str, pattern)) not in text]
    if missing:
        raise MeasureError("the modulus sequence lacks " + ", ".join(",".join(map(str, p)) for p in missing))
    changes = int(np.count_nonzero(np.diff(moduli)))
    runs = max(len(list(run)) for _, run in itertools.groupby(moduli))
    return changes, len(moduli) - 1, runs


def fastest_clean(points):
    """Highest input frequency that divided with no error, with no failure at or below it.

    points holds (frequency, errors) pairs in any order. Returns None when the lowest fails.
    """
    points = sorted((float(frequency), int(errors)) for frequency, errors in points)
    if not points:
        raise MeasureError("no sweep points")
    frequencies = [frequency for frequency, _ in points]
    if not np.all(np.isfinite(frequencies)) or len(set(frequencies)) != len(frequencies):
        raise MeasureError("sweep frequencies are not finite and distinct")
    if any(errors < 0 for _, errors in points):
        raise MeasureError("a negative error count")
    best = None
    for frequency, errors in points:
        if errors:
            break
        best = frequency
    return best
