import numpy as np
import pytest

from gerspan.vco_measure import (MeasurementError, band_overlap_min, frequency_from_crossings, gain_at,
                                 gain_segments, reach_min)

FREQ = 3.84e9


def sine(freq=FREQ, cycles=40, steps=100, phase=0.7, offset=0.0):
    time = np.arange(cycles * steps) / (steps * freq)
    return time, np.sin(2 * np.pi * freq * time + phase) + offset


# frequency from crossings

def test_known_sine():
    time, signal = sine()
    assert frequency_from_crossings(time, signal, 10, 20) == pytest.approx(FREQ, rel=1e-3)


def test_factor_of_two_is_caught():
    time, signal = sine()
    doubled = np.sin(2 * np.pi * 2 * FREQ * time)
    measured = frequency_from_crossings(time, doubled, 10, 20)
    assert measured == pytest.approx(2 * FREQ, rel=1e-3)
    assert abs(measured - FREQ) > 0.5 * FREQ


def test_swapped_sign_keeps_frequency():
    time, signal = sine()
    assert frequency_from_crossings(time, -signal, 10, 20) == pytest.approx(FREQ, rel=1e-3)


def test_missing_crossings_fail():
    time, signal = sine(cycles=20)
    with pytest.raises(MeasurementError):
        frequency_from_crossings(time, signal, 10, 20)


def test_stopped_oscillator_fails():
    time, _ = sine()
    with pytest.raises(MeasurementError):
        frequency_from_crossings(time, np.full_like(time, 0.3), 0, 5)


def test_glitch_fails():
    time, signal = sine()
    signal[1520:1530] = -1.0
    with pytest.raises(MeasurementError):
        frequency_from_crossings(time, signal, 10, 20)


def test_nan_fails():
    time, signal = sine()
    signal[500] = np.nan
    with pytest.raises(MeasurementError):
        frequency_from_crossings(time, signal, 10, 20)


def test_unsorted_time_fails():
    time, signal = sine()
    time[[100, 101]] = time[[101, 100]]
    with pytest.raises(MeasurementError):
        frequency_from_crossings(time, signal, 10, 20)


def test_length_mismatch_fails():
    time, signal = sine()
    with pytest.raises(MeasurementError):
        frequency_from_crossings(time, signal[:-1], 10, 20)


def test_empty_fails():
    with pytest.raises(MeasurementError):
        frequency_from_crossings([], [], 0, 2)


# gain along vtune

def test_linear_slope():
    vtune = np.array([0.5, 0.85, 1.2, 1.55, 1.9])
    freq = 3.7e9 + 80e6 * vtune
    _, slopes = gain_segments(vtune, freq)
    assert slopes == pytest.approx(np.full(4, 80e6))
    assert gain_at(vtune, freq, 1.2) == pytest.approx(80e6)


def test_swapped_order_same_slope():
    vtune = np.array([0.5, 0.85, 1.2, 1.55, 1.9])
    freq = 3.7e9 + 60e6 * vtune + 20e6 * vtune ** 2
    middle, slopes = gain_segments(vtune, freq)
    middle_reversed, slopes_reversed = gain_segments(vtune[::-1], freq[::-1])
    assert slopes_reversed == pytest.approx(slopes)
    assert middle_reversed == pytest.approx(middle)
    assert gain_at(vtune[::-1], freq[::-1], 1.2) == pytest.approx(gain_at(vtune, freq, 1.2))


def test_falling_curve_gives_negative_slope():
    vtune = np.array([0.5, 1.2, 1.9])
    _, slopes = gain_segments(vtune, 4e9 - 80e6 * vtune)
    assert np.all(slopes < 0)


def test_gain_outside_range_fails():
    with pytest.raises(MeasurementError):
        gain_at([0.5, 1.9], [3.7e9, 3.8e9], 2.0)


def test_gain_repeated_point_fails():
    with pytest.raises(MeasurementError):
        gain_segments([0.5, 0.5, 1.9], [3.7e9, 3.71e9, 3.8e9])


# overlap and reach

def table(low_high):
    return {band: {0.5: low, 1.2: 0.5 * (low + high), 1.9: high} for band, (low, high) in enumerate(low_high)}


def test_overlap_picks_worst_both_orders():
    first = table([(3.50, 3.62), (3.58, 3.70), (3.61, 3.74)])
    assert band_overlap_min(first, 0.5, 1.9) == pytest.approx(0.04)
    second = table([(3.50, 3.62), (3.61, 3.73), (3.65, 3.78)])
    assert band_overlap_min(second, 0.5, 1.9) == pytest.approx(0.01)


def test_overlap_gap_is_negative():
    gap = table([(3.50, 3.60), (3.65, 3.75)])
    assert band_overlap_min(gap, 0.5, 1.9) == pytest.approx(-0.05)


def test_overlap_missing_band_fails():
    partial = table([(3.50, 3.62), (3.58, 3.70), (3.61, 3.74)])
    del partial[1]
    with pytest.raises(MeasurementError):
        band_overlap_min(partial, 0.5, 1.9)


def test_overlap_missing_point_fails():
    partial = table([(3.50, 3.62), (3.58, 3.70)])
    del partial[1][0.5]
    with pytest.raises(MeasurementError):
        band_overlap_min(partial, 0.5, 1.9)


def test_reach_picks_worst_both_orders():
    curves = {0: {0.5: 3.50, 1.2: 3.56, 1.9: 3.64}, 1: {0.5: 3.58, 1.2: 3.66, 1.9: 3.71}}
    assert reach_min(curves, 0.5, 1.2, 1.9) == pytest.approx((0.06, 0.05))
    swapped = {0: curves[1], 1: curves[0]}
    assert reach_min(swapped, 0.5, 1.2, 1.9) == pytest.approx((0.06, 0.05))
