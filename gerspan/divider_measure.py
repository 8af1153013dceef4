"""Divider period counts from a transient record."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time needs at least two samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not finite and strictly rising")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"signal of shape {signal.shape} against time of shape {time.shape}")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a value that is not finite")
        out.append(signal)
    return time, out


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, by linear interpolation."""
    time, (signal,) = _checked(time, signal)
    below = signal < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def levels_at(time, signal, instants, threshold):
    """Logic level (0 or 1) of signal at each instant."""
    time, (signal,) = _checked(time, signal)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return (np.interp(instants, time, signal) > threshold).astype(int)


# A period may differ from a whole number of input cycles by this much before it counts as wrong. The
# divider's delay moves with the modulus history (up to 0.29 cycles at ss and -40 C), so an edge that
# lies near an input edge would flip a plain count of edges by one in pairs that sum right.
RESIDUAL_LIMIT = 0.35


def count_periods(clock_edges, div_edges, moduli):
    """Input cycles in each divider period against the modulus it was given.

    Period k runs from div edge k to div edge k + 1. Its length in input cycles comes from
    the fractional position of each div edge among the clock edges, and it counts as
    wrong when it rounds to another modulus than moduli[k] or lies more than
    RESIDUAL_LIMIT from a whole number of cycles.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    moduli = np.asarray(moduli)
    if div_edges.ndim != 1 or div_edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    if np.any(np.diff(div_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("edge times are not strictly rising")
    if moduli.shape != (div_edges.size - 1,):
        raise MeasureError(f"{moduli.size} moduli for {div_edges.size - 1} periods")
    if clock_edges.size < 2 or clock_edges[0] > div_edges[0] or clock_edges[-1] < div_edges[-1]:
        raise MeasureError("clock edges do not span the divider periods")
    position = np.interp(div_edges, clock_edges, np.arange(clock_edges.size))
    cycles = np.diff(position)
    counts = np.rint(cycles).astype(int)
    wrong = (counts != moduli) | (np.abs(cycles - counts) > RESIDUAL_LIMIT)
    return {"counts": counts, "cycles": cycles, "moduli": moduli, "errors": int(np.sum(wrong)),
            "periods": int(counts.size)}


def divider_periods(time, clock, div, s0, s1, vdd, start=0.0):
    """Check every divider period of a record against 24 + s sampled at its starting edge.

    clock is the differential input (rising through zero), div, s0 and s1 are CMOS
    levels on vdd. Periods that begin before `start` are start-up and are not judged.
    """
    time, (clock, div, s0, s1) = _checked(time, clock, div, s0, s1)
    clock_edges = rising_edges(time, clock, 0.0)
    div_edges = rising_edges(time, div, vdd / 2)
    div_edges = div_edges[div_edges >= start]
    if div_edges.size < 2:
        raise MeasureError("fewer than two divider edges after start-up")
    s = 2 * levels_at(time, s1, div_edges[:-1], vdd / 2) + levels_at(time, s0, div_edges[:-1], vdd / 2)
    result = count_periods(clock_edges, div_edges, 24 + s)
    result["div_edges"] = div_edges
    return result


def modulus_margins(time, mc_gate, gate_clock, pout_edges, threshold):
    """Time from each change of mc at the gating pair to the edge that opens the gate.

    In every prescaler cycle (pout edge to pout edge) in which mc_gate crosses
    threshold, the margin is the first rising zero crossing of gate_clock in that
    cycle less the last mc crossing. A late mc gives a negative margin.
    """
    time, (mc_gate, gate_clock) = _checked(time, mc_gate, gate_clock)
    pout_edges = np.asarray(pout_edges, dtype=float)
    if pout_edges.size < 2:
        raise MeasureError("fewer than two prescaler output edges")
    above = mc_gate > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - mc_gate[index]) / (mc_gate[index + 1] - mc_gate[index])
    mc_changes = time[index] + fraction * (time[index + 1] - time[index])
    gate_edges = rising_edges(time, gate_clock, 0.0)
    margins = []
    for start, stop in zip(pout_edges[:-1], pout_edges[1:]):
        changes = mc_changes[(mc_changes > start) & (mc_changes <= stop)]
        if changes.size == 0:
            continue
        opening = gate_edges[(gate_edges > start) & (gate_edges <= stop)]
        if opening.size == 0:
            raise MeasureError(f"no gate edge in the prescaler cycle at {start:.4g} s")
        margins.append(opening[0] - changes[-1])
    if not margins:
        raise MeasureError("mc never changed")
    return np.array(margins)


def half_swing(time, signal, start, stop):
    """Half the peak-to-peak of signal from start to stop: a CML pair's swing from its difference."""
    time, (signal,) = _checked(time, signal)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    return float(np.ptp(signal[window]) / 2)


def settled_swing(time, positive, negative, cycles, tolerance):
    """Smaller half swing of the two sides of an oscillating pair over its last `cycles` periods.

    The same over the `cycles` periods before must agree within `tolerance` (a fraction), or the
    swing is still moving. Returns the swing, the mean level of both sides and the frequency.
    """
    time, (positive, negative) = _checked(time, positive, negative)
    edges = rising_edges(time, positive - negative, 0.0)
    if edges.size < 2 * cycles + 1:
        raise MeasureError(f"{edges.size} rising crossings, {2 * cycles + 1} needed")
    last, before = edges[-cycles - 1:], edges[-2 * cycles - 1:-cycles]

    def swing(span):
        return min(half_swing(time, positive, span[0], span[-1]), half_swing(time, negative, span[0], span[-1]))

    final, earlier = swing(last), swing(before)
    if final <= 0 or abs(final - earlier) > tolerance * final:
        raise MeasureError(f"swing still moving: {earlier:.4f} then {final:.4f} V")
    window = (time >= last[0]) & (time <= last[-1])
    level = float(np.mean(np.concatenate([positive[window], negative[window]])))
    return final, level, cycles / (last[-1] - last[0])


def edge_delays(clock_edges, div_edges, moduli):
    """Delay of each div edge behind the edge of an ideal divider that counts the same input cycles.

    Period k runs from div edge k to div edge k + 1 and holds moduli[k] input cycles. The ideal
    divider's edges fall on the input edge at or before the first div edge and every moduli[k]
    input edges after it, so the first delay lies within one input period and the others may
    leave it. Every period must count right (count_periods), because a miscounted period would
    move every later delay by a whole input period.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(div_edges))):
        raise MeasureError("an edge time is not finite")
    result = count_periods(clock_edges, div_edges, moduli)
    if result["errors"]:
        wrong = np.nonzero((result["counts"] != result["moduli"])
                           | (np.abs(result["cycles"] - result["counts"]) > RESIDUAL_LIMIT))[0]
        raise MeasureError(f"periods {list(wrong)} do not count their moduli, so the delays would slip")
    first = int(np.searchsorted(clock_edges, div_edges[0], side="right")) - 1
    ideal = first + np.concatenate([[0], np.cumsum(result["moduli"])])
    if ideal[-1] >= clock_edges.size:
        raise MeasureError("clock edges end before the ideal divider's last edge")
    return div_edges - clock_edges[ideal]


def history_delays(clock_edges, div_edges, s_values):
    """Mean delay of the div edge for each modulus history, from a record of div and input edges.

    The counters load s at the div edge that starts a period, so the period from div edge k - 1 to
    div edge k has the modulus 24 + s sampled at edge k - 1. The delay of edge k is tabulated
    against (previous s, s), where s belongs to the period that ends at edge k (its last prescaler
    cycle divides by 9 when s is 3) and previous s to the period before it. s_values[k] is the s
    of the period that ends at div_edges[k], so s_values[0] belongs to a period that ends at the
    record's first edge and serves only as history. The divider bench's run at tt bears this out:
    its periods count right against the s sampled at their first edge, and its delays grouped by
    the s of the period that ends at the edge scatter by 1.5 ps rms, against 11 ps when grouped
    by the s loaded at the edge.

    Returns the mean delay of each history present, less the mean of those means, the
    peak-to-peak spread of the means, the number of edges of each history, the histories of
    s in 0 to 3 that are missing, and the rms of the edge delays about their history's mean.
    """
    s_values = np.asarray(s_values)
    div_edges = np.asarray(div_edges, dtype=float)
    if s_values.ndim != 1 or s_values.shape != div_edges.shape:
        raise MeasureError(f"{s_values.size} values of s for {div_edges.size} div edges")
    if div_edges.size < 3:
        raise MeasureError("fewer than three div edges")
    if not np.all(np.isin(s_values, (0, 1, 2, 3))):
        raise MeasureError(f"s outside 0 to 3: {sorted(set(s_values.tolist()))}")
    delays = edge_delays(clock_edges, div_edges, 24 + s_values[1:])

    histories = {}
    for k in range(1, div_edges.size):
        histories.setdefault((int(s_values[k - 1]), int(s_values[k])), []).append(delays[k])
    means = {history: float(np.mean(values)) for history, values in histories.items()}
    centre = float(np.mean(list(means.values())))
    residual = np.concatenate([np.asarray(values) - means[history] for history, values in histories.items()])
    return {
        "delays": {history: means[history] - centre for history in sorted(means)},
        "spread": max(means.values()) - min(means.values()),
        "edges": {history: len(histories[history]) for history in sorted(histories)},
        "missing": [(before, after) for before in range(4) for after in range(4) if (before, after) not in means],
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }
