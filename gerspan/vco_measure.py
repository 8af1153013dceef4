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


def _trace(time, signal):
    """time and signal as clean arrays of one length, time strictly increasing."""
    time = _clean("time", time)
    signal = _clean("signal", signal)
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} samples, signal {signal.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, signal


def rising_crossings(time, signal):
    """Times where signal crosses zero upwards, linearly interpolated between samples."""
    time, signal = _trace(time, signal)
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


def gain_spread(vtune, freq):
    """Mean gain over the whole curve and the largest departure of any segment from it, as a fraction."""
    vtune, freq = _curve(vtune, freq)
    mean = (freq[-1] - freq[0]) / (vtune[-1] - vtune[0])
    if mean <= 0:
        raise MeasurementError("frequency does not rise over the tuned range")
    _, slopes = gain_segments(vtune, freq)
    return mean, float(np.max(np.abs(slopes - mean)) / mean)


def vtune_for(vtune, freq, target):
    """Tuning voltage that gives `target`, linear between points and along the end segment beyond them.

    A target outside the curve gives a voltage outside it, so a band that does not reach fails a range check.
    """
    vtune, freq = _curve(vtune, freq)
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency is not rising with vtune")
    index = int(np.clip(np.searchsorted(freq, target), 1, freq.size - 1))
    low, high = index - 1, index
    return float(vtune[low] + (target - freq[low]) * (vtune[high] - vtune[low]) / (freq[high] - freq[low]))


def choose_band(centre_freq, target, bands=8):
    """The band that band search picks: of the two bands that bracket `target` at the centre tap, the nearer.

    centre_freq maps consecutive band codes to their frequency at the centre tap. Outside every band the
    end code wins, but only where the measured bands include that end code.
    """
    codes = sorted(centre_freq)
    if not codes or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasurementError(f"bands {codes} are not consecutive")
    freq = [centre_freq[code] for code in codes]
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("band frequencies do not rise with the band code")
    if target <= freq[0]:
        if codes[0] == 0:
            return 0
        raise MeasurementError(f"target below band {codes[0]}, the lowest one measured")
    if target >= freq[-1]:
        if codes[-1] == bands - 1:
            return bands - 1
        raise MeasurementError(f"target above band {codes[-1]}, the highest one measured")
    index = int(np.searchsorted(freq, target))
    below, above = index - 1, index
    return codes[below] if target - freq[below] <= freq[above] - target else codes[above]


def range_margin(values, low, high):
    """Smallest distance of any value inside [low, high]; negative when one lies outside."""
    values = _clean("values", values)
    return float(min(np.min(values - low), np.min(high - values)))


def forward_peak(anode, cathode):
    """Largest anode-to-cathode voltage of a junction over a waveform."""
    anode = _clean("anode", anode)
    cathode = _clean("cathode", cathode)
    if anode.size != cathode.size:
        raise MeasurementError(f"anode has {anode.size} samples, cathode {cathode.size}")
    return float(np.max(anode - cathode))


def stress_peak(first, second):
    """Largest magnitude of the voltage between two terminals over a waveform."""
    first = _clean("first terminal", first)
    second = _clean("second terminal", second)
    if first.size != second.size:
        raise MeasurementError(f"terminals have {first.size} and {second.size} samples")
    return float(np.max(np.abs(first - second)))


def band_overlap_fraction_min(table, low, centre, high):
    """Smallest overlap of neighbouring bands as a fraction of their step at the centre point."""
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasurementError(f"bands {bands} are not consecutive")
    fractions = []
    for band in bands[:-1]:
        step = frequency_at(table, band + 1, centre) - frequency_at(table, band, centre)
        if step <= 0:
            raise MeasurementError(f"band {band + 1} is not above band {band} at {centre} V")
        fractions.append((frequency_at(table, band, high) - frequency_at(table, band + 1, low)) / step)
    return min(fractions)


def failed_transients(text):
    """Indices of the transients in an ngspice log, in order, that stopped with "timestep too small"."""
    failed, count = set(), 0
    for line in text.splitlines():
        if line.startswith("Initial Transient Solution"):
            count += 1
        elif "timestep too small" in line.lower():
            if count == 0:
                raise MeasurementError("timestep too small before any transient")
            failed.add(count - 1)
    return failed


# The ladder's filter after start-up

def falling_edge(time, signal, level, after):
    """Time at which signal first falls through level after `after`, linearly interpolated."""
    time, signal = _trace(time, signal)
    index = np.nonzero((signal[:-1] >= level) & (signal[1:] < level) & (time[1:] > after))[0]
    if index.size == 0:
        raise MeasurementError(f"no falling edge through {level:g} after {after:g} s")
    first = index[0]
    fraction = (signal[first] - level) / (signal[first] - signal[first + 1])
    return float(time[first] + fraction * (time[first + 1] - time[first]))


def _ladder(time, taps, final):
    """time, the tap waveforms and their final values as clean arrays, one final value a tap."""
    time = _clean("time", time)
    final = _clean("final taps", final)
    if len(taps) != final.size:
        raise MeasurementError(f"{len(taps)} tap waveforms, {final.size} final values")
    taps = [_clean("tap", tap) for tap in taps]
    if any(tap.size != time.size for tap in taps):
        raise MeasurementError("a tap waveform differs in length from time")
    return time, taps, final


def ladder_error(time, taps, final, moment):
    """Largest distance of any tap from its final value at `moment` (V), with its sign.

    taps is a list of tap waveforms and final the taps' final values in the same order.
    """
    time, taps, final = _ladder(time, taps, final)
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:g} s lies outside the run")
    errors = np.array([np.interp(moment, time, tap) for tap in taps]) - final
    return float(errors[np.argmax(np.abs(errors))])


def ladder_change(time, taps, final, moment):
    """Largest change of any tap from its value at `moment`, over the run after it and the final values (V)."""
    time, taps, final = _ladder(time, taps, final)
    after = time > moment
    if not np.any(after):
        raise MeasurementError(f"no samples after {moment:g} s")
    worst = 0.0
    for tap, last in zip(taps, final):
        start = np.interp(moment, time, tap)
        changes = np.append(tap[after], last) - start
        largest = changes[np.argmax(np.abs(changes))]
        if abs(largest) > abs(worst):
            worst = float(largest)
    return worst


def ladder_gain(plain, pulled):
    """The oscillator's frequency against the top tap (Hz/V) from two runs, each a (frequency, tap) pair."""
    (freq_plain, tap_plain), (freq_pulled, tap_pulled) = plain, pulled
    values = np.array([freq_plain, tap_plain, freq_pulled, tap_pulled], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a run's frequency or tap is not finite")
    if abs(tap_pulled - tap_plain) < 1e-3:
        raise MeasurementError(f"the pulled run moved the tap by {1e3 * (tap_pulled - tap_plain):.3g} mV only")
    return float((freq_pulled - freq_plain) / (tap_pulled - tap_plain))


def settle_time(time, taps, final, tolerance, start, stop):
    """Time from `start` after which every tap stays within tolerance of its final value up to `stop`."""
    time, taps, final = _ladder(time, taps, final)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"fewer than two samples from {start:g} to {stop:g} s")
    outside = np.zeros(np.count_nonzero(window), dtype=bool)
    for tap, last in zip(taps, final):
        outside |= np.abs(tap[window] - last) > tolerance
    if outside[-1]:
        raise MeasurementError(f"a tap is still beyond {tolerance:g} V of its final value at {stop:g} s")
    if not np.any(outside):
        return 0.0
    return float(time[window][np.nonzero(outside)[0][-1] + 1] - start)
