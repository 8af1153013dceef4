import pathlib

import numpy as np
import pytest

from gerspan.vco_measure import (MeasurementError, band_overlap_fraction_min, band_overlap_min, choose_band,
                                 failed_transients, forward_peak, frequency_from_crossings, gain_at, gain_segments,
                                 gain_spread, range_margin, reach_min, stress_peak, vtune_for)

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


# gain flatness

def test_flat_gain_has_no_spread():
    vtune = np.linspace(0.5, 1.9, 9)
    mean, spread = gain_spread(vtune, 3.7e9 + 80e6 * vtune)
    assert mean == pytest.approx(80e6)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_gain_spread_known_answer_both_orders():
    vtune = np.array([0.5, 1.0, 1.5, 1.9])
    freq = np.array([3.70e9, 3.74e9, 3.79e9, 3.812e9])
    mean, spread = gain_spread(vtune, freq)
    assert mean == pytest.approx(80e6)
    assert spread == pytest.approx(0.3125)
    assert gain_spread(vtune[::-1], freq[::-1]) == pytest.approx((mean, spread))


def test_falling_curve_has_no_spread():
    with pytest.raises(MeasurementError):
        gain_spread([0.5, 1.2, 1.9], [3.9e9, 3.8e9, 3.7e9])


# tuning voltage for a frequency

def test_vtune_for_inside():
    vtune = [0.5, 1.2, 1.9]
    freq = [3.78e9, 3.84e9, 3.92e9]
    assert vtune_for(vtune, freq, 3.84e9) == pytest.approx(1.2)
    assert vtune_for(vtune, freq, 3.88e9) == pytest.approx(1.55)
    assert vtune_for(vtune[::-1], freq[::-1], 3.81e9) == pytest.approx(0.85)


def test_vtune_for_outside_extrapolates():
    vtune = [0.5, 1.2, 1.9]
    freq = [3.78e9, 3.84e9, 3.92e9]
    assert vtune_for(vtune, freq, 3.75e9) == pytest.approx(0.15)
    assert vtune_for(vtune, freq, 3.96e9) == pytest.approx(2.25)


def test_vtune_for_falling_curve_fails():
    with pytest.raises(MeasurementError):
        vtune_for([0.5, 1.2, 1.9], [3.9e9, 3.8e9, 3.85e9], 3.84e9)


def test_vtune_for_nan_fails():
    with pytest.raises(MeasurementError):
        vtune_for([0.5, 1.2, 1.9], [3.78e9, np.nan, 3.92e9], 3.84e9)


# band choice

CENTRES = {0: 3.50e9, 1: 3.58e9, 2: 3.66e9, 3: 3.74e9, 4: 3.82e9, 5: 3.90e9, 6: 3.98e9, 7: 4.06e9}


def test_choose_band_nearer_of_bracket():
    assert choose_band(CENTRES, 3.83e9) == 4
    assert choose_band(CENTRES, 3.87e9) == 5


def test_choose_band_end_codes():
    assert choose_band(CENTRES, 3.40e9) == 0
    assert choose_band(CENTRES, 4.20e9) == 7


def test_choose_band_subset():
    subset = {band: CENTRES[band] for band in (3, 4, 5)}
    assert choose_band(subset, 3.8304e9) == 4


def test_choose_band_subset_not_bracketed_fails():
    subset = {band: CENTRES[band] for band in (3, 4, 5)}
    with pytest.raises(MeasurementError):
        choose_band(subset, 3.95e9)
    with pytest.raises(MeasurementError):
        choose_band(subset, 3.70e9)


def test_choose_band_gap_or_disorder_fails():
    with pytest.raises(MeasurementError):
        choose_band({3: 3.74e9, 5: 3.90e9}, 3.8e9)
    with pytest.raises(MeasurementError):
        choose_band({3: 3.74e9, 4: 3.70e9, 5: 3.90e9}, 3.8e9)


# overlap as a share of the step

def test_overlap_fraction_picks_worst_both_orders():
    first = {0: {0.5: 3.50, 1.2: 3.56, 1.9: 3.62}, 1: {0.5: 3.58, 1.2: 3.64, 1.9: 3.70},
             2: {0.5: 3.67, 1.2: 3.74, 1.9: 3.80}}
    assert band_overlap_fraction_min(first, 0.5, 1.2, 1.9) == pytest.approx(0.3)
    second = {0: {0.5: 3.50, 1.2: 3.56, 1.9: 3.60}, 1: first[1], 2: first[2]}
    assert band_overlap_fraction_min(second, 0.5, 1.2, 1.9) == pytest.approx(0.25)


def test_overlap_fraction_missing_point_fails():
    partial = {0: {0.5: 3.50, 1.9: 3.62}, 1: {0.5: 3.58, 1.2: 3.64, 1.9: 3.70}}
    with pytest.raises(MeasurementError):
        band_overlap_fraction_min(partial, 0.5, 1.2, 1.9)


# range margin and junction peaks

def test_range_margin_both_sides():
    assert range_margin([0.7, 1.6], 0.5, 1.9) == pytest.approx(0.2)
    assert range_margin([1.6, 0.7], 0.5, 1.9) == pytest.approx(0.2)
    assert range_margin([0.45, 1.2], 0.5, 1.9) == pytest.approx(-0.05)
    assert range_margin([1.2, 1.95], 0.5, 1.9) == pytest.approx(-0.05)


def test_range_margin_empty_fails():
    with pytest.raises(MeasurementError):
        range_margin([], 0.5, 1.9)


def test_forward_peak_known_sine():
    time = np.linspace(0, 1e-9, 400)
    base = 2.7 + 0.25 * np.sin(2 * np.pi * 4e9 * time)
    collector = 3.0 - 0.15 * np.sin(2 * np.pi * 4e9 * time)
    assert forward_peak(base, collector) == pytest.approx(0.1, abs=1e-3)
    assert forward_peak(collector, base) == pytest.approx(0.7, abs=1e-3)


def test_forward_peak_length_mismatch_fails():
    with pytest.raises(MeasurementError):
        forward_peak(np.zeros(5), np.zeros(4))


def test_stress_peak_takes_either_sign():
    gate = np.array([1.0, 1.4, 0.6])
    channel = np.array([1.9, 1.9, 1.9])
    assert stress_peak(gate, channel) == pytest.approx(1.3)
    assert stress_peak(channel, gate) == pytest.approx(1.3)
    assert stress_peak(np.array([2.9, 3.1]), np.array([0.5, 0.5])) == pytest.approx(2.6)


def test_stress_peak_nan_fails():
    with pytest.raises(MeasurementError):
        stress_peak(np.array([1.0, np.nan]), np.array([0.5, 0.5]))


# transients stopped by the step control

LOG = (pathlib.Path(__file__).parent / "cases/vco/timestep.log").read_text()


def test_failed_transients_known_log():
    assert failed_transients(LOG) == {1, 3}


def test_clean_log_has_no_failure():
    clean = "\n".join(line for line in LOG.splitlines() if "Timestep" not in line)
    assert failed_transients(clean) == set()


def test_failure_before_any_transient_fails():
    with pytest.raises(MeasurementError):
        failed_transients("doAnalyses: TRAN:  Timestep too small; time = 0\n" + LOG)


# the ladder's filter after start-up

from gerspan.vco_measure import falling_edge, ladder_change, ladder_error, ladder_gain, settle_time  # noqa: E402


def edge_signal():
    time = np.linspace(0, 10e-6, 1001)
    return time, np.where(time < 6.005e-6, 1.2, 0.0)


def test_falling_edge_after_a_moment():
    time, signal = edge_signal()
    signal = np.where(time < 1e-6, 0.0, signal)
    assert falling_edge(time, signal, 0.6, 2e-6) == pytest.approx(6.005e-6, abs=1e-9)


def test_rising_edge_is_not_a_falling_edge():
    time, signal = edge_signal()
    with pytest.raises(MeasurementError, match="no falling edge"):
        falling_edge(time, 1.2 - signal, 0.6, 0.0)


def test_edge_before_the_moment_is_skipped():
    time, signal = edge_signal()
    with pytest.raises(MeasurementError):
        falling_edge(time, signal, 0.6, 7e-6)


def settling_taps():
    # two taps settling towards 1.0 and 2.0 V with a 1 us time constant from -0.1 and +0.05 V away
    time = np.linspace(0, 10e-6, 10001)
    low = 1.0 - 0.1 * np.exp(-time / 1e-6)
    high = 2.0 + 0.05 * np.exp(-time / 1e-6)
    return time, [low, high], [1.0, 2.0]


def test_ladder_error_known_answer_and_sign():
    time, taps, final = settling_taps()
    # at 2 us: -0.1 e^-2 = -13.5 mV against +6.8 mV, so the low tap's error wins with its sign
    assert ladder_error(time, taps, final, 2e-6) == pytest.approx(-0.1 * np.exp(-2), rel=1e-4)
    assert ladder_error(time, taps[::-1], final[::-1], 2e-6) == pytest.approx(-0.1 * np.exp(-2), rel=1e-4)
    assert ladder_error(time, [-tap for tap in taps], [-1.0, -2.0], 2e-6) == pytest.approx(0.1 * np.exp(-2), rel=1e-4)


def test_ladder_error_picks_the_worst_in_both_orders():
    time = np.linspace(0, 1e-6, 11)
    taps = [np.full(11, 1.002), np.full(11, 2.001)]
    assert ladder_error(time, taps, [1.0, 2.0], 0.5e-6) == pytest.approx(0.002)
    assert ladder_error(time, taps[::-1], [2.0, 1.0], 0.5e-6) == pytest.approx(0.002)


def test_ladder_error_fails_on_missing_input():
    time, taps, final = settling_taps()
    with pytest.raises(MeasurementError):
        ladder_error(time, taps[:1], final, 2e-6)
    with pytest.raises(MeasurementError):
        ladder_error(time, taps, final, 20e-6)
    with pytest.raises(MeasurementError):
        ladder_error(time, [np.full(time.size, np.nan), taps[1]], final, 2e-6)


def test_ladder_change_after_the_moment():
    time, taps, final = settling_taps()
    # from 3 us on, the low tap still rises by 0.1 e^-3 to its final value
    assert ladder_change(time, taps, final, 3e-6) == pytest.approx(0.1 * np.exp(-3), rel=1e-3)


def test_ladder_change_sees_a_kick_the_final_value_hides():
    time = np.linspace(0, 2e-6, 201)
    tap = np.where((time > 1e-6) & (time < 1.2e-6), 1.0005, 1.0)
    assert ladder_change(time, [tap], [1.0], 1e-6) == pytest.approx(0.0005)
    assert ladder_change(time, [2 - tap], [1.0], 1e-6) == pytest.approx(-0.0005)


def test_ladder_change_needs_samples_after():
    time, taps, final = settling_taps()
    with pytest.raises(MeasurementError):
        ladder_change(time, taps, final, 10e-6)


def test_ladder_gain_known_answer_and_sign():
    # 4 MHz lower for a tap 0.1 V higher is -40 MHz/V, whichever run comes first
    assert ladder_gain((3.84e9, 2.9), (3.836e9, 3.0)) == pytest.approx(-40e6)
    assert ladder_gain((3.836e9, 3.0), (3.84e9, 2.9)) == pytest.approx(-40e6)


def test_ladder_gain_fails_without_a_tap_step():
    with pytest.raises(MeasurementError, match="moved the tap"):
        ladder_gain((3.84e9, 2.9), (3.836e9, 2.9002))
    with pytest.raises(MeasurementError):
        ladder_gain((np.nan, 2.9), (3.836e9, 3.0))


def test_settle_time_known_answer():
    time, taps, final = settling_taps()
    # the low tap is 0.1 V off and reaches 1 mV at ln(100) = 4.6 us, the high one at ln(50) us
    assert settle_time(time, taps, final, 1e-3, 0.0, 10e-6) == pytest.approx(np.log(100) * 1e-6, abs=2e-9)
    assert settle_time(time, taps[::-1], final[::-1], 1e-3, 0.0, 10e-6) == pytest.approx(np.log(100) * 1e-6,
                                                                                           abs=2e-9)
    assert settle_time(time, taps, final, 1e-3, 1e-6, 10e-6) == pytest.approx((np.log(100) - 1) * 1e-6, abs=2e-9)


def test_settle_time_fails_when_never_settled():
    time, taps, final = settling_taps()
    with pytest.raises(MeasurementError, match="still beyond"):
        settle_time(time, taps, final, 1e-3, 0.0, 3e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, taps[:1], final, 1e-3, 0.0, 10e-6)
