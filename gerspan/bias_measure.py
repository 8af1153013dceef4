"""Settling and averaging measurements for the bias bench."""

import numpy as np


class MeasurementError(RuntimeError):
    pass


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != signal.shape:
        raise MeasurementError("record is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("record holds a value that is not finite")
    return time, signal


def final_value(time, signal, window):
    """Mean of `signal` over the last `window` seconds of the record."""
    time, signal = _record(time, signal)
    if window <= 0 or window >= time[-1] - time[0]:
        raise MeasurementError("averaging window does not fit in the record")
    tail = time >= time[-1] - window
    return float(np.mean(signal[tail]))


def settling_time(time, signal, start, tolerance, window):
    """Time from `start` until `signal` stays within `tolerance` (a fraction) of its final value.

    The final value is the mean over the last `window` seconds. A signal already inside the band
    at `start` gives zero. A signal that leaves the band inside the averaging window, or whose
    final value is zero, has no settling time.
    """
    time, signal = _record(time, signal)
    final = final_value(time, signal, window)
    if final == 0:
        raise MeasurementError("final value is zero, so a relative band means nothing")
    outside = np.abs(signal - final) > tolerance * abs(final)
    after = time >= start
    if not np.any(after):
        raise MeasurementError("start lies beyond the record")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    if time[last] >= time[-1] - window:
        raise MeasurementError("signal still leaves its band at the end of the record")
    return float(time[last + 1] - start)


def window_mean(time, signal, begin, end):
    """Mean of `signal` between `begin` and `end`."""
    time, signal = _record(time, signal)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {begin:g} and {end:g} s")
    return float(np.mean(signal[inside]))


def latest_settling(time, signals, start, tolerance, window):
    """Settling time of the slowest of several signals sharing one time axis."""
    if not signals:
        raise MeasurementError("no signals to settle")
    return max(settling_time(time, signal, start, tolerance, window) for signal in signals.values())
