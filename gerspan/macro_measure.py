"""Lock from reset through the analog macro's Verilog view, against the same lock around the model."""

import json
import math
import pathlib

from gerspan.measure import MeasurementError

LOCK_TOLERANCE_PCT = 20.0

# Over 2048 reference cycles the modulator's running sum stays within 2 counts of its mean (38 ppm) and a phase
# error held inside the late thresholds moves the count by at most 5 oscillator cycles (88 ppm).
FREQUENCY_TOLERANCE_PPM = 200.0

BANDS = 8
TAPS = 7


def locked_rise_s(locked, f_ref, release_cycle):
    """Time from the release of reset to the first sample of locked at 1, entry i taken at reference edge i + 1."""
    if not math.isfinite(f_ref) or f_ref <= 0:
        raise MeasurementError(f"reference frequency {f_ref!r} is not a positive number")
    if any(value not in (0, 1) for value in locked):
        raise MeasurementError("locked holds a value other than 0 or 1")
    for index, value in enumerate(locked):
        if value == 1:
            return (index + 1 - release_cycle) / f_ref
    raise MeasurementError(f"locked never rose in {len(locked)} cycles")


def frequency_error_ppm(edges, span_s, n, f_ref):
    """Mean output frequency, edges counted over span_s seconds, against n times f_ref, in ppm."""
    if isinstance(edges, bool) or not isinstance(edges, int) or edges < 1:
        raise MeasurementError(f"edge count {edges!r} is not a positive integer")
    for name, value in (("span", span_s), ("N", n), ("reference frequency", f_ref)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} {value!r} is not a positive number")
    return (edges / span_s / (n * f_ref) - 1) * 1e6


def _lock_record(name, record):
    figures = {}
    for key, low, high in (("band", 0, BANDS - 1), ("tap", 0, TAPS - 1)):
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise MeasurementError(f"{name}: {key} {value!r} is not a code in {low}..{high}")
        figures[key] = value
    value = record.get("locked_us")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name}: locked_us {value!r} is not a positive number")
    figures["locked_us"] = float(value)
    return figures


def model_reference(path, case="lock_from_reset"):
    """band, tap and locked_us of one case in the logic bench's results, a JSON record a line."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"model results {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise MeasurementError(f"model results {path}, line {number}: {error}") from None
        if isinstance(record, dict) and record.get("case") == case:
            figures = record.get("figures")
            if not isinstance(figures, dict):
                raise MeasurementError(f"model results {path}: {case} has no figures")
            return _lock_record(f"model {case}", figures)
    raise MeasurementError(f"model results {path}: no record of {case}")


def compare_lock(macro, model, tolerance_pct=LOCK_TOLERANCE_PCT):
    """Figures and failures of the macro's lock against the model's.

    Both must choose the same band and tap, and locked must rise within tolerance_pct of the model's time.
    """
    macro = _lock_record("macro", macro)
    model = _lock_record("model", model)
    error_pct = (macro["locked_us"] - model["locked_us"]) / model["locked_us"] * 100
    figures = {"macro_band": macro["band"], "model_band": model["band"],
               "macro_tap": macro["tap"], "model_tap": model["tap"],
               "macro_locked_us": macro["locked_us"], "model_locked_us": model["locked_us"],
               "macro_lock_error_pct": error_pct}
    failures = []
    if macro["band"] != model["band"]:
        failures.append(f"band {macro['band']} through the view, {model['band']} around the model")
    if macro["tap"] != model["tap"]:
        failures.append(f"tap {macro['tap']} through the view, {model['tap']} around the model")
    if abs(error_pct) > tolerance_pct:
        failures.append(f"locked at {macro['locked_us']:.2f} us through the view against {model['locked_us']:.2f} us "
                        f"around the model ({error_pct:+.1f}%, limit {tolerance_pct:g}%)")
    return figures, failures
