"""Known answers for the step comparison between the model and a transistor run (model/compare.py)."""

import numpy as np
import pytest

from model import compare
from model.parameters import plan

PERIOD = 1 / 150e6
STEP = 0.5e-9


def ringing(cycles=600, tau=0.4e-6, omega=2 * np.pi * 0.8e6, offset=300e-12, dither=True):
    """A decaying cosine from +STEP about a settled offset, with a five-cycle dither that the smoothing removes."""
    times = np.arange(cycles) * PERIOD
    error = offset + STEP * np.exp(-times / tau) * np.cos(omega * times)
    if dither:
        error += 150e-12 * np.tile([-2, -1, 0, 1, 2], cycles // 5 + 1)[:cycles] / 2
    return times, error


def test_features_of_a_decaying_cosine():
    tau, omega = 0.4e-6, 2 * np.pi * 0.8e6
    times, error = ringing(tau=tau, omega=omega)
    features = compare.step_features(times, error, STEP)
    assert features["first_crossing"] == pytest.approx(np.pi / (2 * omega), abs=PERIOD)
    # first trough where tan(wt) = -1 / (w tau)
    trough = (np.pi - np.arctan(1 / (omega * tau))) / omega
    depth = -STEP * np.exp(-trough / tau) * np.cos(omega * trough)
    assert features["overshoot"] == pytest.approx(depth, rel=0.03)
    # the envelope falls below 5% at tau ln 20; the last excursion outside lies within half a period of it
    assert tau * np.log(20) - np.pi / omega < features["settling"] <= tau * np.log(20) + PERIOD


def test_features_scale_with_time_and_model_error_catches_a_factor_of_two():
    slow = compare.step_features(*ringing(cycles=1200, tau=0.8e-6, omega=np.pi * 0.8e6), STEP)
    fast = compare.step_features(*ringing(cycles=1200), STEP)
    assert slow["first_crossing"] == pytest.approx(2 * fast["first_crossing"], rel=0.02)
    assert slow["settling"] == pytest.approx(2 * fast["settling"], rel=0.1)
    assert slow["overshoot"] == pytest.approx(fast["overshoot"], rel=0.03)


def test_step_of_the_wrong_sign_or_size_fails():
    times, error = ringing(offset=0.0)
    with pytest.raises(compare.ComparisonError):
        compare.step_features(times, -error, STEP)
    with pytest.raises(compare.ComparisonError):
        compare.step_features(times, 3 * error, STEP)


def test_record_that_does_not_settle_or_is_garbled_fails():
    times, error = ringing(tau=5e-6)
    with pytest.raises(compare.ComparisonError):
        compare.step_features(times, error, STEP)
    times, error = ringing()
    broken = error.copy()
    broken[100] = np.nan
    with pytest.raises(compare.ComparisonError):
        compare.step_features(times, broken, STEP)
    with pytest.raises(compare.ComparisonError):
        compare.step_features(times[:100], error[:100], STEP)
    with pytest.raises(compare.ComparisonError):
        compare.step_features(times[::-1], error, STEP)


def test_model_against_itself_and_against_a_slower_loop():
    p = plan()
    times, error = compare.model_record(p, 4, 3.84e9, STEP, 700)
    # the bleed pulls vtune down a little before the first edge
    assert error[0] == pytest.approx(p.locked_offset(6) + STEP, abs=5e-12)
    result = compare.model_error(times, error, p, 4, 3.84e9)
    assert result["model_error_pct"] == pytest.approx(0, abs=1e-9)

    # a pump at half current: the model with the full pump must differ by far more than 20%
    weak = plan()
    weak.icp_up = [value / 2 for value in weak.icp_up]
    weak.icp_dn = [value / 2 for value in weak.icp_dn]
    weak.bleed = [value / 2 for value in weak.bleed]
    times, error = compare.model_record(weak, 4, 3.84e9, STEP, 900)
    assert compare.model_error(times, error, p, 4, 3.84e9)["model_error_pct"] > 30


def test_start_frequency_outside_the_band_fails():
    with pytest.raises(compare.ComparisonError):
        compare.vtune_for(plan(), 0, 3.84e9)
    assert plan().frequency(4, compare.vtune_for(plan(), 4, 3.85e9)) == pytest.approx(3.85e9)
