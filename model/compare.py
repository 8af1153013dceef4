"""The model against a transistor run on the response to the same phase step from the same start frequency."""

import numpy as np

from model.mash import MODULUS, Mash11
from model.pll import Loop

AVERAGE = 5
WINDOW = 64
SETTLED_SHARE = 0.05


class ComparisonError(ValueError):
    pass


def step_features(times, error, phase_step, average=AVERAGE, window=WINDOW):
    """First zero crossing, peak overshoot and 5% settling time of a phase-error record after a step.

    times are the reference edges from the release of the step (s), error the PFD error of each (s).
    The error is taken from its settled value (the mean of the last `window` cycles) and smoothed over
    `average` cycles, which takes out most of the modulator's dither at N = 25.6. The record must start
    on the side of phase_step, within half of it, and settle inside the record.
    """
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    if times.ndim != 1 or times.shape != error.shape or times.size < 4 * window:
        raise ComparisonError(f"need matching records of at least {4 * window} cycles")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(error))) or np.any(np.diff(times) <= 0):
        raise ComparisonError("record holds a non-finite value or times that do not rise")

    kernel = np.ones(average) / average
    x = np.convolve(error - np.mean(error[-window:]), kernel, mode="valid")
    t = np.convolve(times, kernel, mode="valid")
    start = x[0]
    if start * phase_step <= 0 or not 0.5 <= start / phase_step <= 1.5:
        raise ComparisonError(f"the record starts {start * 1e12:.0f} ps from its settled value, "
                              f"against a step of {phase_step * 1e12:.0f} ps")

    sign = np.sign(phase_step)
    crossed = np.flatnonzero(sign * x <= 0)
    if not crossed.size:
        raise ComparisonError("the error never crosses its settled value")
    index = crossed[0]
    crossing = t[index - 1] + (t[index] - t[index - 1]) * x[index - 1] / (x[index - 1] - x[index])

    overshoot = float(np.max(-sign * x[index:]))

    band = SETTLED_SHARE * abs(phase_step)
    outside = np.flatnonzero(np.abs(x) > band)
    if outside[-1] >= x.size - window // 2:
        raise ComparisonError("the error does not settle within 5% of the step inside the record")
    settling = float(t[outside[-1] + 1])
    return {"first_crossing": float(crossing), "overshoot": overshoot, "settling": settling}


def vtune_for(parameters, band, frequency):
    """vtune at which the band table gives frequency, by bisection along the extended table."""
    low, high = parameters.taps[0] - 1.0, parameters.taps[-1] + 1.0
    if not parameters.frequency(band, low) <= frequency <= parameters.frequency(band, high):
        raise ComparisonError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        if parameters.frequency(band, middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def model_record(parameters, band, f_start, phase_step, cycles, n_int=25, n_frac=round(0.6 * MODULUS)):
    """The model's phase error for `cycles` reference edges after a step, from the start frequency.

    Every filter node starts at the vtune that gives f_start, and the first divider edge is placed
    phase_step behind the locked offset of the pump code for the nearest tap.
    """
    vtune = vtune_for(parameters, band, f_start)
    loop = Loop(parameters)
    loop.band = band
    loop.tap = int(np.argmin([abs(v - vtune) for v in parameters.taps]))
    loop.icp = parameters.icp_table[loop.tap]
    loop.state[:] = vtune
    first_error = parameters.locked_offset(loop.icp) + phase_step
    loop.remaining = f_start * (loop.period + first_error)
    mash = Mash11()
    times, error = [], []
    for cycle in range(cycles):
        mash.rising(n_frac)
        loop.advance((cycle + 1.5) * loop.period, 24 + mash.falling(n_int))
        times.append((cycle + 1) * loop.period)
        error.append(loop.phase_error)
    return np.array(times) - loop.period, np.array(error)


def model_error(times, error, parameters, band, f_start, phase_step=0.5e-9):
    """Largest relative difference (%) between the transistor record and the model in the three features.

    times are the transistor run's reference edges counted from the release of the step, error its PFD
    error at each. The model runs as many cycles from the same start frequency and step.
    """
    measured = step_features(times, error, phase_step)
    model_times, model_errors = model_record(parameters, band, f_start, phase_step, len(times))
    modelled = step_features(model_times, model_errors, phase_step)
    differences = {name: abs(modelled[name] - measured[name]) / abs(measured[name]) for name in measured}
    return {"model_error_pct": 100 * max(differences.values()), "measured": measured, "model": modelled,
            "differences_pct": {name: 100 * value for name, value in differences.items()}}
