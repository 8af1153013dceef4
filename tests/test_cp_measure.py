import numpy as np
import pytest

from gerspan.cp_measure import (MeasurementError, largest_deviation, mismatch_percent, pump_currents,
                                step_across, value_at)

BLEED = -20e-6


# pump currents from the three states

def test_currents_come_back_from_known_states():
    idle = np.full(3, BLEED)
    source, sink = pump_currents(idle, idle + 250e-6, idle - 240e-6)
    assert source == pytest.approx(np.full(3, 250e-6))
    assert sink == pytest.approx(np.full(3, 240e-6))


def test_swapped_up_and_down_fail():
    idle = np.full(3, BLEED)
    with pytest.raises(MeasurementError):
        pump_currents(idle, idle - 250e-6, idle + 250e-6)


def test_dead_pump_fails():
    idle = np.zeros(3)
    with pytest.raises(MeasurementError):
        pump_currents(idle, idle, idle)


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        pump_currents(np.zeros(3), np.ones(2), -np.ones(3))


def test_garbled_input_fails():
    with pytest.raises(MeasurementError):
        pump_currents(np.array([0.0, np.nan]), np.ones(2), -np.ones(2))


# mismatch

def test_mismatch_of_known_pair():
    assert mismatch_percent(np.array([250e-6]), np.array([240e-6])) == pytest.approx(4.0816, rel=1e-4)


def test_worst_point_is_taken_in_either_order():
    source = np.array([250e-6, 250e-6, 250e-6])
    sink = np.array([245e-6, 250e-6, 260e-6])
    worst = mismatch_percent(source, sink)
    assert worst == pytest.approx(10e-6 / 255e-6 * 100)
    assert mismatch_percent(source[::-1], sink[::-1]) == pytest.approx(worst)
    assert mismatch_percent(sink, source) == pytest.approx(worst)


# waveforms

def test_largest_deviation_keeps_its_sign():
    time = np.linspace(0, 10e-9, 101)
    signal = np.where((time > 4e-9) & (time < 5e-9), -0.05, 0.01)
    assert largest_deviation(time, signal, np.zeros_like(time), 0, 10e-9) == pytest.approx(-0.05)
    assert largest_deviation(time, -signal, np.zeros_like(time), 0, 10e-9) == pytest.approx(0.05)


def test_largest_deviation_outside_record_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        largest_deviation(time, time, time, 20e-9, 30e-9)


def test_value_outside_record_fails():
    time = np.linspace(0, 10e-9, 11)
    assert value_at(time, time * 1e9, 2.5e-9) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        value_at(time, time, 11e-9)


def test_step_is_found_under_a_drift():
    time = np.linspace(0, 10e-9, 1001)
    edge = 4e-9
    drift = -4e6 * np.clip(time - edge, 0, None)
    for step in (3e-3, -3e-3):
        signal = 1.2 + drift + np.where(time > edge, step, 0)
        assert step_across(time, signal, edge, 5e-9, 8e-9) == pytest.approx(step, abs=1e-5)


def test_step_needs_its_fit_after_the_edge():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        step_across(time, time, 5e-9, 2e-9, 4e-9)
