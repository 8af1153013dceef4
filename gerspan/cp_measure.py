"""Pump current, matching and waveform measurements for the charge-pump bench."""

import numpy as np


class MeasurementError(RuntimeError):
    pass


def _values(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError("input is empty, not one-dimensional or not finite")
        out.append(array)
    if len({array.size for array in out}) != 1:
        raise MeasurementError("inputs differ in length")
    return out


def pump_currents(idle, up, down):
    """UP and DN currents from the current into out with the pump idle, UP on and DN on.

    Currents are taken as flowing into out. The idle current is the bleed, so UP is the rise above
    it and DN the fall below it. Both come back positive.
    """
    idle, up, down = _values(idle, up, down)
    source = up - idle
    sink = idle - down
    if np.any(source <= 0) or np.any(sink <= 0):
        raise MeasurementError("UP does not source or DN does not sink")
    return source, sink


def mismatch_percent(source, sink):
    """Worst |Iup - Idn| over the points, in percent of their mean at that point."""
    source, sink = _values(source, sink)
    mean = (source + sink) / 2
    return float(np.max(np.abs(source - sink) / mean) * 100)


def largest_deviation(time, signal, reference, begin, end):
    """Largest |signal - reference| between `begin` and `end`, signed as it occurs."""
    time, signal, reference = _values(time, signal, reference)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {begin:g} and {end:g} s")
    error = (signal - reference)[inside]
    return float(error[np.argmax(np.abs(error))])


def value_at(time, signal, instant):
    """Signal interpolated at `instant`, which must lie inside the record."""
    time, signal = _values(time, signal)
    if time.size < 2 or instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"{instant:g} s lies outside the record")
    return float(np.interp(instant, time, signal))


def step_across(time, signal, edge, fit_begin, fit_end):
    """Step of `signal` at `edge`, with the drift after it removed.

    A line fitted to the signal between `fit_begin` and `fit_end` (after the edge) is carried back to the
    edge, and the step is that line's value there minus the signal's value at the edge.
    """
    time, signal = _values(time, signal)
    if not fit_begin > edge or not fit_end > fit_begin:
        raise MeasurementError("fit window must follow the edge")
    inside = (time >= fit_begin) & (time <= fit_end)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three samples between {fit_begin:g} and {fit_end:g} s")
    slope, offset = np.polyfit(time[inside], signal[inside], 1)
    return float(slope * edge + offset - value_at(time, signal, edge))
