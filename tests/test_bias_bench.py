import numpy as np
import pytest

from gerspan.bias_measure import MeasurementError, final_value, latest_settling, settling_time, window_mean

STEP = 0.5e-9
START = 1e-6
TAU = 30e-9
FINAL = 20e-6


def record(tau=TAU, final=FINAL, stop=3e-6):
    time = np.arange(0, stop, STEP)
    rise = 1 - np.exp(-np.clip(time - START, 0, None) / tau)
    return time, final * rise


# settling of one current

def test_exponential_settles_at_known_time():
    time, current = record()
    expected = TAU * np.log(50)
    assert settling_time(time, current, START, 0.02, 0.2e-6) == pytest.approx(expected, abs=2 * STEP)


def test_factor_of_two_in_time_constant_is_caught():
    time, current = record(tau=2 * TAU)
    measured = settling_time(time, current, START, 0.02, 0.2e-6)
    assert measured == pytest.approx(2 * TAU * np.log(50), abs=2 * STEP)
    assert measured > 1.5 * TAU * np.log(50)


def test_negative_current_settles_alike():
    time, current = record()
    assert settling_time(time, -current, START, 0.02, 0.2e-6) == pytest.approx(
        settling_time(time, current, START, 0.02, 0.2e-6))


def test_later_start_shortens_the_time():
    time, current = record()
    early = settling_time(time, current, START, 0.02, 0.2e-6)
    late = settling_time(time, current, START + 50e-9, 0.02, 0.2e-6)
    assert late == pytest.approx(early - 50e-9, abs=2 * STEP)


def test_overshoot_counts_until_the_last_exit():
    time = np.arange(0, 3e-6, STEP)
    after = np.clip(time - START, 0, None)
    current = FINAL * (1 - np.exp(-after / TAU) * np.cos(2 * np.pi * after / 100e-9))
    current[time < START] = 0
    measured = settling_time(time, current, START, 0.02, 0.2e-6)
    outside = np.abs(current - FINAL) > 0.02 * FINAL
    assert measured == pytest.approx(time[outside][-1] + STEP - START, abs=STEP)
    assert measured > TAU * np.log(50) - 100e-9


def test_already_settled_gives_zero():
    time, current = record()
    assert settling_time(time, current, 2e-6, 0.02, 0.2e-6) == 0.0


def test_slow_rise_still_moving_at_the_end_fails():
    time, current = record(tau=1e-6)
    with pytest.raises(MeasurementError):
        settling_time(time, current, START, 0.005, 0.2e-6)


def test_ramp_still_moving_fails():
    time = np.arange(0, 3e-6, STEP)
    with pytest.raises(MeasurementError):
        settling_time(time, FINAL * time / time[-1], START, 0.02, 0.2e-6)


def test_zero_final_fails():
    time = np.arange(0, 3e-6, STEP)
    with pytest.raises(MeasurementError):
        settling_time(time, np.zeros_like(time), START, 0.02, 0.2e-6)


def test_garbled_inputs_fail():
    time, current = record()
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        settling_time(time, broken, START, 0.02, 0.2e-6)
    with pytest.raises(MeasurementError):
        settling_time(time, current[:-5], START, 0.02, 0.2e-6)
    with pytest.raises(MeasurementError):
        settling_time(time[:1], current[:1], START, 0.02, 0.2e-6)
    with pytest.raises(MeasurementError):
        settling_time(time, current, 5e-6, 0.02, 0.2e-6)
    with pytest.raises(MeasurementError):
        settling_time(time, current, START, 0.02, 4e-6)


# the slowest of several currents

def test_slowest_current_wins_in_either_order():
    time, fast = record(tau=TAU)
    _, slow = record(tau=3 * TAU)
    expected = 3 * TAU * np.log(50)
    first = latest_settling(time, {"fast": fast, "slow": slow}, START, 0.02, 0.2e-6)
    second = latest_settling(time, {"slow": slow, "fast": fast}, START, 0.02, 0.2e-6)
    assert first == pytest.approx(expected, abs=2 * STEP)
    assert second == pytest.approx(expected, abs=2 * STEP)


def test_no_currents_fail():
    time, _ = record()
    with pytest.raises(MeasurementError):
        latest_settling(time, {}, START, 0.02, 0.2e-6)


# averages

def test_final_value_is_the_tail_mean():
    time, current = record()
    assert final_value(time, current, 0.2e-6) == pytest.approx(FINAL, rel=1e-6)


def test_window_mean_of_a_step():
    time = np.arange(0, 2e-6, STEP)
    signal = np.where(time < 1e-6, 0.3e-6, 20e-6)
    assert window_mean(time, signal, 0.5e-6, 0.9e-6) == pytest.approx(0.3e-6)
    assert window_mean(time, signal, 1.2e-6, 1.9e-6) == pytest.approx(20e-6)


def test_window_without_samples_fails():
    time, current = record()
    with pytest.raises(MeasurementError):
        window_mean(time, current, 5e-6, 6e-6)
    broken = current.copy()
    broken[-10] = np.inf
    with pytest.raises(MeasurementError):
        window_mean(time, broken, 2e-6, 3e-6)
