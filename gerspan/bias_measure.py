"""Settling and averaging measurements for the bias bench."""

import numpy as np

from model.noise import NoiseError, interpolate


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


def _noise_vectors(raw):
    """The frequencies, the output spectrum and every per-device vector of one .noise run, as root
    densities, checked for a usable sweep."""
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise MeasurementError("noise run holds no frequency or onoise_spectrum vector")
    frequency = np.asarray(raw["frequency"], dtype=float)
    vectors = {name: np.asarray(value, dtype=float) for name, value in raw.items()
               if name.startswith("onoise_")}
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError("noise run holds fewer than two frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise frequencies are not positive and rising")
    for name, value in vectors.items():
        if value.shape != frequency.shape:
            raise MeasurementError(f"noise vector {name} differs in length from the frequencies")
        if not np.all(np.isfinite(value)) or np.any(value < 0):
            raise MeasurementError(f"noise vector {name} holds a negative or non-finite density")
    return frequency, vectors


def _at(frequency, density, at):
    """Power density at `at`, read log-log between the sweep's points."""
    try:
        return float(interpolate(at, frequency, density))
    except NoiseError as error:
        raise MeasurementError(str(error)) from None


def noise_density(raw, at):
    """Output noise density (unit/sqrt(Hz)) of one .noise run at frequency `at`."""
    frequency, vectors = _noise_vectors(raw)
    return float(np.sqrt(_at(frequency, vectors["onoise_spectrum"] ** 2, at)))


def noise_shares(raw, at, tolerance=0.02):
    """Each device's share and each kind of source's share of the output noise power at `at`.

    ngspice writes a device's total as onoise_<kind>.<path> and its separate sources under that name
    with a suffix (idid for channel thermal noise, flicker, body for a resistor). Devices come back by
    instance path, kinds by that suffix, both largest first. The devices must add up to the spectrum.
    """
    frequency, vectors = _noise_vectors(raw)
    total = _at(frequency, vectors.pop("onoise_spectrum") ** 2, at)
    if total <= 0:
        raise MeasurementError("output noise is zero")
    totals = [name for name in vectors if not any(name.startswith(other + "_") for other in vectors if other != name)]
    if not totals:
        raise MeasurementError("noise run holds no per-device vectors")
    devices, kinds = {}, {}
    for name in totals:
        path = name[len("onoise_"):].partition(".")[2]
        if not path:
            raise MeasurementError(f"noise vector {name} names no device")
        devices[path] = _at(frequency, vectors[name] ** 2, at) / total
        for source in vectors:
            if source.startswith(name + "_"):
                kind = source[len(name) + 1:]
                kinds[kind] = kinds.get(kind, 0.0) + _at(frequency, vectors[source] ** 2, at) / total
    if abs(sum(devices.values()) - 1) > tolerance:
        raise MeasurementError(f"device noise adds to {sum(devices.values()):.3f} of the output's")
    return _largest_first(devices), _largest_first(kinds)


def _largest_first(shares):
    return dict(sorted(shares.items(), key=lambda item: -item[1]))
