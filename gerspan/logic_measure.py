"""Measurements of the logic bench: band choice, lock times, divider means and the simulator's results."""

import xml.etree.ElementTree as ElementTree

import numpy as np

from gerspan.measure import MeasurementError, settling_time

WINDOW = 256


def acceptable_bands(frequency, f_target, tap_voltage, margin=1.0):
    """Bands whose count error at the centre tap lies within margin counts of the nearest band's.

    A count of WINDOW reference cycles resolves one count, so bands that close to the best one are equally
    right for the search.
    """
    if not np.isfinite(f_target) or f_target <= 0:
        raise MeasurementError(f"target frequency {f_target!r} is not a positive number")
    errors = []
    for band in range(8):
        value = frequency(band, tap_voltage)
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"band {band} gives {value!r} Hz")
        errors.append(abs(WINDOW * value / f_target - WINDOW))
    best = min(errors)
    return {band for band in range(8) if errors[band] <= best + margin}


def lock_times(locked, phase_error, f_ref, release_cycle, tolerance=100e-12):
    """(locked_s, settled_s, lock_s) from reset release, with one entry of each list a reference cycle.

    Entry i belongs to reference edge i + 1. locked_s is when locked first rose, settled_s when the 32-cycle
    mean of the phase error came within tolerance of its settled value (the mean of the last 64 cycles) and
    stayed there, and lock_s is the later of the two.
    """
    if len(locked) != len(phase_error):
        raise MeasurementError(f"{len(locked)} locked samples against {len(phase_error)} phase errors")
    if any(value not in (0, 1) for value in locked):
        raise MeasurementError("locked holds a value other than 0 or 1")
    rises = [index for index, value in enumerate(locked) if value == 1]
    if not rises:
        raise MeasurementError("locked never rose")
    times = (np.arange(len(phase_error)) + 1 - release_cycle) / f_ref
    settled = settling_time(times, phase_error, tolerance)
    locked_s = float(times[rises[0]])
    return locked_s, settled, max(locked_s, settled)


def block_mean_error(moduli, wanted, block=WINDOW):
    """Largest difference between the block means of the divider ratios and of the ratios asked for."""
    moduli = np.asarray(moduli, dtype=float)
    wanted = np.asarray(wanted, dtype=float)
    if moduli.size != wanted.size:
        raise MeasurementError(f"{moduli.size} moduli against {wanted.size} wanted ratios")
    if moduli.size < block:
        raise MeasurementError(f"{moduli.size} cycles, at least one block of {block} needed")
    if not np.all(np.isfinite(moduli)) or not np.all(np.isfinite(wanted)):
        raise MeasurementError("moduli or wanted ratios hold NaN")
    blocks = moduli.size // block
    moduli_means = moduli[:blocks * block].reshape(blocks, block).mean(axis=1)
    wanted_means = wanted[:blocks * block].reshape(blocks, block).mean(axis=1)
    difference = moduli_means - wanted_means
    return float(np.max(np.abs(difference)))


def read_results(path):
    """(name, passed, first line of the message) for every test case of a cocotb xUnit file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise MeasurementError(f"results {path}: {error}") from None
    cases = []
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise MeasurementError(f"results {path}: a test case has no name")
        problems = [child for child in testcase if child.tag in ("failure", "error")]
        if problems:
            text = problems[0].get("message") or problems[0].text or "failed"
            cases.append((name, False, text.strip().splitlines()[0] if text.strip() else "failed"))
        elif testcase.find("skipped") is not None:
            cases.append((name, False, "skipped"))
        else:
            cases.append((name, True, ""))
    if not cases:
        raise MeasurementError(f"results {path}: no test case")
    return cases
