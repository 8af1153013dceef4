"""Tests of the logic bench's measurements (gerspan/logic_measure.py)."""

import numpy as np
import pytest

from gerspan.logic_measure import acceptable_bands, block_mean_error, lock_times, read_results
from gerspan.measure import MeasurementError

F_REF = 150e6
F_TARGET = 3.84e9


def placed(lower, fraction):
    return lambda band, vtune: F_TARGET + 82e6 * (band - lower - fraction) + 80e6 * (vtune - 1.2)


def test_nearer_band_in_both_orders():
    assert acceptable_bands(placed(3, 0.3), F_TARGET, 1.2) == {3}
    assert acceptable_bands(placed(3, 0.7), F_TARGET, 1.2) == {4}


def test_band_margin_is_one_count():
    # 2.19 against 3.28 counts: one count apart, so a count scaled by two would accept both
    assert acceptable_bands(placed(3, 0.4), F_TARGET, 1.2) == {3}
    assert acceptable_bands(placed(3, 0.5), F_TARGET, 1.2) == {3, 4}


def test_band_tap_voltage_is_used():
    # at 0.63 V every band is 45.6 MHz lower, so band 4 lies 11.8 MHz above the target and band 3 far below
    assert acceptable_bands(placed(3, 0.3), F_TARGET, 0.63) == {4}


def test_band_garbled_input_fails():
    with pytest.raises(MeasurementError):
        acceptable_bands(lambda band, vtune: float("nan"), F_TARGET, 1.2)
    with pytest.raises(MeasurementError):
        acceptable_bands(placed(3, 0.3), 0.0, 1.2)


def stepped_error(cycles=2000, step_until=700):
    """Locked offset of 0.5 ns with 200 ps of dither, and 1 ns more before step_until."""
    dither = np.where(np.arange(cycles) % 2 == 0, 200e-12, -200e-12)
    error = 0.5e-9 + dither
    error[:step_until] += 1e-9
    return error


def test_lock_times_settled_later():
    error = stepped_error()
    locked = [0] * 300 + [1] * 1700
    locked_s, settled_s, lock_s = lock_times(locked, error, F_REF, 4.5)
    # the trailing 32-cycle mean holds three stepped cycles or fewer from the window ending at entry 728
    assert settled_s == pytest.approx((728 + 1 - 4.5) / F_REF, rel=1e-9)
    assert locked_s == pytest.approx((300 + 1 - 4.5) / F_REF, rel=1e-9)
    assert lock_s == settled_s


def test_lock_times_locked_later():
    error = stepped_error()
    locked = [0] * 900 + [1] * 1100
    locked_s, settled_s, lock_s = lock_times(locked, error, F_REF, 4.5)
    assert locked_s == pytest.approx((900 + 1 - 4.5) / F_REF, rel=1e-9)
    assert lock_s == locked_s > settled_s


def test_lock_times_garbled_input_fails():
    error = stepped_error()
    with pytest.raises(MeasurementError):
        lock_times([0] * 2000, error, F_REF, 4.5)
    with pytest.raises(MeasurementError):
        lock_times([1] * 1999, error, F_REF, 4.5)
    with pytest.raises(MeasurementError):
        lock_times([2] * 2000, error, F_REF, 4.5)
    with pytest.raises(MeasurementError):
        lock_times([1] * 2000, np.full(2000, np.nan), F_REF, 4.5)


def test_block_mean_error_known_answer():
    moduli = [25, 26] * 256
    assert block_mean_error(moduli, [25.5] * 512) == pytest.approx(0, abs=1e-12)
    assert block_mean_error(moduli, [25.6] * 512) == pytest.approx(0.1, abs=1e-12)


def test_block_mean_error_worst_block_in_both_orders():
    moduli = [25, 26] * 256
    wanted = [25.6] * 256 + [25.2] * 256
    assert block_mean_error(moduli, wanted) == pytest.approx(0.3, abs=1e-12)
    assert block_mean_error(moduli, wanted[::-1]) == pytest.approx(0.3, abs=1e-12)


def test_block_mean_error_garbled_input_fails():
    with pytest.raises(MeasurementError):
        block_mean_error([25] * 100, [25] * 100)
    with pytest.raises(MeasurementError):
        block_mean_error([25] * 256, [25] * 255)
    with pytest.raises(MeasurementError):
        block_mean_error([25] * 256, [float("nan")] * 256)


RESULTS = """<?xml version="1.0" ?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="lock_from_reset" classname="test_cases" time="3.1"/>
    <testcase name="calibration_fails" classname="test_cases" time="1.0">
      <failure message="calibration_fails: cal_fail not set&#10;more"/>
    </testcase>
    <testcase name="spread_at_26" classname="test_spread" time="0.1">
      <skipped/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_read_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert read_results(path) == [("lock_from_reset", True, ""),
                                  ("calibration_fails", False, "calibration_fails: cal_fail not set"),
                                  ("spread_at_26", False, "skipped")]


def test_read_results_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_results(tmp_path / "missing.xml")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(MeasurementError):
        read_results(path)
    path.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(MeasurementError):
        read_results(path)
