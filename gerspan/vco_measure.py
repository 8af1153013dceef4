"""Oscillator frequency, gain, reach and band overlap from simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _clean(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return values


def rising_crossings(time, signal):
    """Times where signal crosses zero upwards, linearly interpolated between samples."""
    time = _clean("time", time)
    signal = _clean("signal", signal)
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} samples, signal {signal.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency_from_crossings(time, signal, settle_cycles, cycles, spread=0.05):
    """Mean frequency over `cycles` periods that follow the first `settle_cycles` periods.

    Every period in the window must lie within `spread` of the mean, so a waveform with
    extra or missing crossings (a harmonic, a glitch, a stopped oscillator) fails.
    """
    if settle_cycles < 0 or cycles < 2:
        raise MeasurementError("need settle_cycles >= 0 and cycles >= 2")
    crossings = rising_crossings(time, signal)
    needed = settle_cycles + cycles + 1
    if crossings.size < needed:
        raise MeasurementError(f"{crossings.size} rising crossings, {needed} needed")
    window = crossings[settle_cycles:needed]
    periods = np.diff(window)
    mean = (window[-1] - window[0]) / cycles
    if np.max(np.abs(periods - mean)) > spread * mean:
        raise MeasurementError("periods in the window differ by more than "
                               f"{spread:.0%} of their mean")
    return 1.0 / mean


def _curve(vtune, freq):
    vtune = _clean("vtune", vtune)
    freq = _clean("frequency", freq)
    if vtune.size != freq.size or vtune.size < 2:
        raise MeasurementError("need at least two (vtune, frequency) points of equal count")
    order = np.argsort(vtune)
    vtune, freq = vtune[order], freq[order]
    if np.any(np.diff(vtune) <= 0):
        raise MeasurementError("repeated vtune point")
    return vtune, freq


def gain_segments(vtune, freq):
    """Slope of frequency against vtune between neighbouring points, in the units given.

    Returns the midpoints and the slopes, sorted by vtune whatever the input order.
    """
    vtune, freq = _curve(vtune, freq)
    return 0.5 * (vtune[1:] + vtune[:-1]), np.diff(freq) / np.diff(vtune)


def gain_at(vtune, freq, point):
    """Slope of the segment or pair of points that straddles `point`."""
    vtune, freq = _curve(vtune, freq)
    if not vtune[0] <= point <= vtune[-1]:
        raise MeasurementError(f"{point} is outside the tuned range")
    index = np.searchsorted(vtune, point)
    if index < vtune.size and vtune[index] == point and 0 < index < vtune.size - 1:
        low, high = index - 1, index + 1
    else:
        low, high = max(index - 1, 0), max(index, 1)
    return (freq[high] - freq[low]) / (vtune[high] - vtune[low])


def frequency_at(table, band, vtune):
    try:
        return table[band][vtune]
    except KeyError:
        raise MeasurementError(f"no frequency for band {band} at {vtune} V") from None


def band_overlap_min(table, low, high):
    """Smallest f(b, high) - f(b + 1, low) over neighbouring bands of table[band][vtune]."""
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasurementError(f"bands {bands} are not consecutive")
    return min(frequency_at(table, band, high) - frequency_at(table, band + 1, low)
               for band in bands[:-1])


def reach_min(table, low, centre, high):
    """Smallest reach below and above the centre point over all bands."""
    if not table:
        raise MeasurementError("empty table")
    below = min(frequency_at(table, band, centre) - frequency_at(table, band, low) for band in table)
    above = min(frequency_at(table, band, high) - frequency_at(table, band, centre) for band in table)
    return below, above
