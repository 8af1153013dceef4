"""Unit tests of the loop measurements (gerspan/measure.py)."""

import numpy as np
import pytest

from gerspan import measure
from gerspan.measure import MeasurementError

T_REF = 6.6667e-9
T_VCO = 260.4e-12
ICP = 250e-6
PS = 1e-12


def approx(expected, **tolerance):
    # pytest's default absolute tolerance of 1e-12 would pass any picosecond or femtocoulomb value
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)


def pwl_clock(rising, width, rise=50e-12, high=1.2, stop=None):
    """Piecewise-linear clock that crosses high/2 exactly at each rising edge and width later."""
    points = [(0.0, 0.0)]
    for edge in rising:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, high),
                   (edge + width - rise / 2, high), (edge + width + rise / 2, 0.0)]
    points.append((stop, 0.0))
    time, value = np.array(points).T
    return time, value


def mash11(cycles, numerator=3, denominator=5):
    """MASH 1-1 carry sequence for the fraction numerator/denominator, exact integer arithmetic."""
    first = second = 0
    previous = 0
    out = np.zeros(cycles, dtype=int)
    for k in range(cycles):
        first += numerator
        carry1 = int(first >= denominator)
        first -= denominator * carry1
        second += first
        carry2 = int(second >= denominator)
        second -= denominator * carry2
        out[k] = carry1 + carry2 - previous
        previous = carry2
    return out


def locked_record(cycles=400, offset=0.5e-9, swap=False):
    """Locked loop with the bleed offset and the MASH 1-1 dither of a 0.6 fraction.

    The divider phase is the running sum of (N_k - 25.6) VCO periods. Each reference cycle
    the pump puts Icp times (error - mean error) onto the loop filter (C1 and C2 both move
    with it), shortly after the reference edge.
    """
    t_ref = 5e-9 + T_REF * np.arange(cycles)
    dither = T_VCO * np.concatenate(([0.0], np.cumsum(mash11(cycles) - 0.6)[:-1]))
    t_div = t_ref + offset + dither
    stop = t_ref[-1] + 2 * T_REF
    ref = pwl_clock(t_ref, T_REF / 2, stop=stop)
    div = pwl_clock(t_div, T_REF / 2, stop=stop)

    error = t_div - t_ref
    charge = ICP * (error - error.mean())
    if swap:
        charge = -charge
    caps = {"c1": 150e-12, "in": 4.5e-12}
    steps = np.concatenate(([0.6], 0.6 + np.cumsum(charge / sum(caps.values()))))
    filter_time = [0.0]
    filter_volts = [steps[0]]
    for k, edge in enumerate(t_ref):
        filter_time += [edge + 0.1e-9, edge + 0.6e-9]
        filter_volts += [steps[k], steps[k + 1]]
    filter_time.append(stop)
    filter_volts.append(steps[-1])
    nodes = {name: np.array(filter_volts) for name in caps}
    return ref, div, (np.array(filter_time), nodes, caps)


def loop_wrong_sign(swap):
    ref, div, (time, nodes, caps) = locked_record(swap=swap)
    ref_edges = measure.crossings(*ref, 0.6)
    div_edges = measure.crossings(*div, 0.6)
    t_ref, error = measure.phase_errors(ref_edges, div_edges)
    from_settled = error - measure.settled_value(error)
    t_charge, charge = measure.cycle_charge(time, nodes, caps, t_ref, T_REF)
    assert np.array_equal(t_charge, t_ref)
    return measure.wrong_sign(from_settled, charge), np.count_nonzero(np.abs(from_settled) > 20 * PS), error


# Locked record with bleed offset and dither

def test_locked_record_has_no_wrong_sign_cycle():
    wrong, large, error = loop_wrong_sign(swap=False)
    assert error.size == 400
    assert large > 200
    assert wrong == 0


def test_swapped_pump_makes_most_cycles_wrong():
    wrong, large, _ = loop_wrong_sign(swap=True)
    assert large > 200
    assert wrong > large / 2


def test_raw_error_under_bleed_offset_would_fail_by_construction():
    ref, div, (time, nodes, caps) = locked_record()
    t_ref, error = measure.phase_errors(measure.crossings(*ref, 0.6), measure.crossings(*div, 0.6))
    _, charge = measure.cycle_charge(time, nodes, caps, t_ref, T_REF)
    assert measure.settled_value(error) == approx(0.5e-9, abs=1 * PS)
    assert measure.wrong_sign(error, charge) > 100


def test_locked_record_lock_error_is_the_dither_remainder():
    _, _, error = loop_wrong_sign(swap=False)
    # a 32-cycle mean keeps two cycles of the 5-cycle dither pattern, at most 0.8 VCO periods together
    assert measure.lock_error(error) == approx(0.8 * T_VCO / 32, rel=1e-3)


# Edges

def test_crossings_rising_and_falling_on_triangle():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert measure.crossings(time, value, 0.5) == approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.5, direction=-1) == approx([1.75, 3.75])


def test_crossings_sample_on_level_counts_once():
    assert measure.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 0.5, 1.0], 0.5) == approx([1.0])
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 0.0], 0.5) == approx([1.0])
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 0.0], 0.5, direction=-1) == approx([1.0])


def test_crossings_of_a_level_never_reached_is_empty():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 2.0).size == 0


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_crossings_rejects_garbled_input(time, value):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, 0.5)


def test_crossings_rejects_bad_direction():
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, direction=0)


def test_frequency_from_rising_edges_not_both():
    rng = np.random.default_rng(3)
    steps = (0.5 + rng.random(3000)) * (1 / 150e6) / 100
    time = np.cumsum(steps)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 150e6 * time)
    rising = measure.crossings(time, value, 0.6)
    both = np.sort(np.concatenate((rising, measure.crossings(time, value, 0.6, -1))))
    assert measure.frequency(rising) == approx(150e6, rel=1e-5)
    assert measure.frequency(both) == approx(300e6, rel=1e-5)


@pytest.mark.parametrize("edges", [[], [1.0, 2.0], [1.0, 2.0, 2.0], [1.0, 3.0, 2.0], [1.0, np.nan, 3.0]])
def test_frequency_rejects_garbled_edges(edges):
    with pytest.raises(MeasurementError):
        measure.frequency(edges)


# Phase error

def test_phase_error_sign_follows_divider_lag():
    ref = 1e-9 + T_REF * np.arange(10)
    t_ref, error = measure.phase_errors(ref, ref + 0.4e-9)
    assert np.array_equal(t_ref, ref)
    assert error == approx(np.full(10, 0.4e-9), abs=1e-18)
    _, error = measure.phase_errors(ref, ref - 0.3e-9)
    assert error == approx(np.full(10, -0.3e-9), abs=1e-18)


@pytest.mark.parametrize("early, late, expected", [(-1.0e-9, 0.4e-9, 0.4e-9), (-0.4e-9, 1.0e-9, -0.4e-9)])
def test_phase_error_picks_nearest_divider_edge(early, late, expected):
    ref = T_REF * np.arange(1, 6)
    div = np.sort(np.concatenate((ref[:2], [ref[2] + early, ref[2] + late], ref[3:])))
    _, error = measure.phase_errors(ref, div)
    assert error[2] == approx(expected, abs=1e-18)


def test_phase_error_missing_edge_is_strict_by_default():
    ref = T_REF * np.arange(1, 101)
    div = np.delete(ref + 0.2e-9, 40)
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, div)
    t_ref, error = measure.phase_errors(ref, div, max_missing=0.02)
    assert t_ref.size == 99 and ref[40] not in t_ref
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, np.delete(div, [10, 20, 30]), max_missing=0.02)


def test_phase_error_with_no_match_fails_even_when_missing_allowed():
    ref = T_REF * np.arange(1, 11)
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, [ref[-1] + 3 * T_REF], max_missing=1)


@pytest.mark.parametrize("ref, div", [
    ([], [1.0]),
    ([1.0, 2.0, 3.0], []),
    ([1.0, 3.0, 2.0], [1.1, 2.1, 3.1]),
    ([1.0, 2.0, 3.0], [1.1, 1.1, 3.1]),
    ([1.0, np.nan, 3.0], [1.1, 2.1, 3.1]),
])
def test_phase_error_rejects_garbled_edges(ref, div):
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, div)


# Settled value and lock error

def test_settled_value_uses_last_window():
    error = np.concatenate((np.full(100, 1e-9), np.full(64, 2e-12)))
    assert measure.settled_value(error) == approx(2e-12, rel=1e-12)
    assert measure.settled_value(error, window=128) == approx((64e-9 + 128e-12) / 128, rel=1e-12)


@pytest.mark.parametrize("error", [[], np.ones(63), np.concatenate((np.ones(63), [np.nan]))])
def test_settled_value_rejects_short_or_garbled(error):
    with pytest.raises(MeasurementError):
        measure.settled_value(error)


@pytest.mark.parametrize("window, expected", [
    ([0, 6, 0, 0, 0, -2, 0, 0], 2.5),
    ([0, 0, -2, 0, 0, 0, 6, 0], 2.5),
    ([0, 2, 0, 0, 0, -6, 0, 0], 2.5),
    ([0, 0, -6, 0, 0, 0, 2, 0], 2.5),
])
def test_lock_error_picks_worst_run_in_either_order(window, expected):
    error = np.concatenate(([1000.0, -1000.0], window)) * PS
    assert measure.lock_error(error, window=8, average=2) == approx(expected * PS, rel=1e-9)


def ringing_mean(amplitude, tau, omega, start, stop):
    """Mean of amplitude exp(-t/tau) sin(omega t) over [start, stop], in closed form."""
    rate = 1 / tau

    def integral(t):
        return np.exp(-rate * t) * (-rate * np.sin(omega * t) - omega * np.cos(omega * t)) / (rate**2 + omega**2)

    return amplitude * (integral(stop) - integral(start)) / (stop - start)


def test_lock_error_of_ringing_loop_matches_analytic():
    amplitude, tau, omega = 100 * PS, 2e-6, 2 * np.pi * 1e6
    time = T_REF * np.arange(400)
    error = amplitude * np.exp(-time / tau) * np.sin(omega * time)

    # each sample stands for one reference period centred on it
    settled = ringing_mean(amplitude, tau, omega, time[-64] - T_REF / 2, time[-1] + T_REF / 2)
    ends = time[-33:]
    runs = ringing_mean(amplitude, tau, omega, ends - 31.5 * T_REF, ends + 0.5 * T_REF)
    expected = np.max(np.abs(runs - settled))

    assert expected > 10 * PS
    assert measure.lock_error(error) == approx(expected, rel=1e-3)


def test_lock_error_of_settled_loop_is_zero():
    assert measure.lock_error(np.full(200, 533 * PS)) < 1e-6 * PS


@pytest.mark.parametrize("error, window, average", [
    (np.ones(63), 64, 32),
    (np.ones(100), 32, 64),
    (np.ones(100), 64, 0),
    (np.concatenate((np.ones(99), [np.nan])), 64, 32),
])
def test_lock_error_rejects_bad_input(error, window, average):
    with pytest.raises(MeasurementError):
        measure.lock_error(error, window=window, average=average)


# Settling time

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_exponential_matches_analytic(sign):
    amplitude, tau, tolerance = 500 * PS, 300e-9, 10 * PS
    t_ref = 2e-9 + T_REF * np.arange(400)
    error = sign * amplitude * np.exp(-t_ref / tau)

    def mean(start, stop):
        return amplitude * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)

    settled = mean(t_ref[-64] - T_REF / 2, t_ref[-1] + T_REF / 2)
    # trailing 32-cycle mean at t covers t - 31.5 T to t + 0.5 T
    span = np.exp(31.5 * T_REF / tau) - np.exp(-0.5 * T_REF / tau)
    expected = tau * np.log(amplitude * tau * span / (32 * T_REF * (tolerance + settled)))

    measured = measure.settling_time(t_ref, error, tolerance)
    assert 0 <= measured - expected < T_REF


@pytest.mark.parametrize("error, first", [
    ([5, 0, 0, 5, 0, 0, 0, 0], 4),
    ([5, 5, 5, 0, 5, 0, 0, 0], 5),
    ([0, 0, 0, 0, 0, 0, 0, 0], 0),
])
def test_settling_time_takes_last_entry(error, first):
    t_ref = 10.0 + np.arange(8)
    assert measure.settling_time(t_ref, error, 1, average=1, window=3) == t_ref[first]


def test_settling_time_stamps_trailing_mean_at_its_last_cycle():
    t_ref = 10.0 + np.arange(8)
    assert measure.settling_time(t_ref, [4, 4, 0, 0, 0, 0, 0, 0], 1, average=2, window=4) == 13.0


def test_settling_time_raises_when_never_settled():
    t_ref = T_REF * np.arange(200)
    with pytest.raises(MeasurementError):
        measure.settling_time(t_ref, PS * np.arange(200.0), 5 * PS)


@pytest.mark.parametrize("t_ref, error, tolerance", [
    (np.arange(100.0), np.zeros(99), 1.0),
    (np.arange(100.0)[::-1], np.zeros(100), 1.0),
    (np.arange(100.0), np.full(100, np.nan), 1.0),
    (np.arange(100.0), np.zeros(100), 0.0),
    (np.arange(50.0), np.zeros(50), 1.0),
])
def test_settling_time_rejects_bad_input(t_ref, error, tolerance):
    with pytest.raises(MeasurementError):
        measure.settling_time(t_ref, error, tolerance)


@pytest.mark.parametrize("slope", [-86e-12 / 1e-6, 26e-12 / 1e-6])
def test_drift_of_a_ramp_under_the_dither(slope):
    t_ref = 1e-6 + T_REF * np.arange(200)
    dither = T_VCO * np.concatenate(([0.0], np.cumsum(mash11(199) - 0.6)))
    error = 0.33e-9 + slope * (t_ref - t_ref[0]) + dither
    assert measure.drift(t_ref, error, 64) == approx(slope, abs=4e-12 / 1e-6)
    assert measure.drift(t_ref, error - dither, 64) == approx(slope, rel=1e-9)


def test_drift_uses_the_last_window_only():
    t_ref = T_REF * np.arange(100)
    error = np.where(t_ref < t_ref[36], 1e-9 - 1e-3 * t_ref, 0.5e-9)
    assert measure.drift(t_ref, error, 64) == approx(0.0, abs=1e-15)
    assert measure.drift(t_ref, error, 70) < 0


@pytest.mark.parametrize("t_ref, error, window", [
    (T_REF * np.arange(10), np.zeros(10), 64),
    (T_REF * np.arange(10), np.zeros(9), 8),
    (T_REF * np.arange(10)[::-1], np.zeros(10), 8),
    (T_REF * np.arange(10), np.full(10, np.nan), 8),
    (T_REF * np.arange(10), np.zeros(10), 1),
])
def test_drift_rejects_bad_input(t_ref, error, window):
    with pytest.raises(MeasurementError):
        measure.drift(t_ref, error, window, 4)


def test_drift_rejects_an_average_as_long_as_the_window():
    with pytest.raises(MeasurementError):
        measure.drift(T_REF * np.arange(100), np.zeros(100), 64, 64)


# Pump charge

def test_cycle_charge_sums_cap_times_step_and_drops_edge_cycles():
    time = np.array([0.0, 10e-9, 10.1e-9, 20e-9, 20.1e-9, 30e-9])
    nodes = {"c1": np.array([1.0, 1.0, 1.001, 1.001, 1.001, 1.001]),
             "in": np.array([1.0, 1.0, 1.001, 1.001, 0.997, 0.997])}
    caps = {"c1": 100e-12, "in": 5e-12}
    t_ref, charge = measure.cycle_charge(time, nodes, caps, [1e-9, 10e-9, 20e-9, 29e-9], T_REF)
    assert t_ref == approx([10e-9, 20e-9])
    assert charge == approx([105e-12 * 1e-3, -5e-12 * 4e-3], rel=1e-9)


@pytest.mark.parametrize("nodes, caps, t_ref", [
    ({"c1": [0.0, 1.0, 1.0]}, {"c2": 1e-12}, [1.5]),
    ({}, {}, [1.5]),
    ({"c1": [0.0, 1.0]}, {"c1": 1e-12}, [1.5]),
    ({"c1": [0.0, np.nan, 1.0]}, {"c1": 1e-12}, [1.5]),
    ({"c1": [0.0, 1.0, 1.0]}, {"c1": -1e-12}, [1.5]),
    ({"c1": [0.0, 1.0, 1.0]}, {"c1": 1e-12}, [0.2, 2.8]),
    ({"c1": [0.0, 1.0, 1.0]}, {"c1": 1e-12}, []),
])
def test_cycle_charge_rejects_bad_input(nodes, caps, t_ref):
    with pytest.raises(MeasurementError):
        measure.cycle_charge([0.0, 1.0, 3.0], nodes, caps, t_ref, 1.0)


def pump_current(t_ref, widths, amplitude=ICP, rise=20e-12, bleed=0.0):
    """Sensed pump current: a trapezoid pulse after each reference edge, less a steady bleed."""
    points = [(0.0, 0.0)]
    for edge, width in zip(t_ref, widths):
        if width == 0:
            continue
        sign = 1.0 if width > 0 else -1.0
        start = edge + 0.1e-9
        points += [(start, 0.0), (start + rise, sign * amplitude), (start + abs(width), sign * amplitude),
                   (start + abs(width) + rise, 0.0)]
    points.append((t_ref[-1] + 2 * T_REF, 0.0))
    time, current = np.array(points).T
    return time, current - bleed


def test_cycle_current_charge_of_known_pulses_and_sign():
    t_ref = 5e-9 + T_REF * np.arange(4)
    time, current = pump_current(t_ref, [0.4e-9, -0.2e-9, 0.0, 0.8e-9])
    cycles, charge = measure.cycle_current_charge(time, current, t_ref, T_REF)
    assert cycles == approx(t_ref)
    assert charge == approx(ICP * np.array([0.4e-9, -0.2e-9, 0.0, 0.8e-9]), rel=1e-9, abs=1e-24)


def test_cycle_current_charge_nets_the_bleed_and_drops_edge_cycles():
    t_ref = 2e-9 + T_REF * np.arange(4)
    time, current = pump_current(t_ref, [0.4e-9] * 4, bleed=10e-6)
    cycles, charge = measure.cycle_current_charge(time, current, t_ref, T_REF)
    assert cycles == approx(t_ref[1:])
    assert charge == approx(ICP * 0.4e-9 - 10e-6 * T_REF, rel=1e-9)


@pytest.mark.parametrize("time, current, t_ref", [
    ([0.0, 1.0, 3.0], [0.0, 1.0], [1.5]),
    ([0.0, 1.0, 3.0], [0.0, np.nan, 1.0], [1.5]),
    ([0.0, 3.0, 1.0], [0.0, 1.0, 1.0], [1.5]),
    ([0.0, 1.0, 3.0], [0.0, 1.0, 1.0], [0.2, 2.8]),
    ([0.0, 1.0, 3.0], [0.0, 1.0, 1.0], []),
])
def test_cycle_current_charge_rejects_bad_input(time, current, t_ref):
    with pytest.raises(MeasurementError):
        measure.cycle_current_charge(time, current, t_ref, 1.0)


def test_wrong_sign_counts_each_way_and_zero_charge():
    error = np.array([30, -30, 30, -30, 10, 30, -30, 20, -20]) * PS
    charge = np.array([1, -1, -1, 1, -1, 0, 0, -1, 1]) * 1e-15
    assert measure.wrong_sign(error, charge) == 4
    assert measure.wrong_sign(-error, -charge) == 4
    assert measure.wrong_sign(error, -charge) == 4
    assert measure.wrong_sign(error, charge, threshold=15 * PS) == 6


@pytest.mark.parametrize("error, charge", [([], []), ([1.0, 2.0], [1.0]), ([np.nan], [1.0])])
def test_wrong_sign_rejects_garbled_input(error, charge):
    with pytest.raises(MeasurementError):
        measure.wrong_sign(error, charge)


# Input capacitance

def rc_steps(levels, capacitance, resistance=1e3, hold=8e-9, start=2e-9, ripple=0.0):
    """Current into a capacitor driven through a resistor by a stepped source, with an optional ripple."""
    time = np.linspace(0.0, start + hold * (len(levels) - 1), 20001)
    source = np.full(time.size, levels[0])
    for index, value in enumerate(levels[1:]):
        source[time >= start + index * hold] = value
    voltage = np.empty(time.size)
    voltage[0] = levels[0]
    tau = resistance * capacitance
    for k in range(1, time.size):
        decay = np.exp(-(time[k] - time[k - 1]) / tau)
        voltage[k] = source[k] + (voltage[k - 1] - source[k]) * decay
    current = capacitance * np.gradient(voltage, time) + ripple * np.sin(2 * np.pi * 7.68e9 * time)
    starts = start + hold * np.arange(len(levels) - 1)
    return time, current, starts, np.diff(levels)


@pytest.mark.parametrize("levels", [(0.5, 0.7, 0.9), (1.9, 1.7, 1.5), (0.5, 1.9, 0.5)])
def test_step_capacitance_of_a_known_capacitor_both_ways(levels):
    time, current, starts, steps = rc_steps(levels, 1.1e-12)
    assert measure.step_capacitance(time, current, starts, steps, 8e-9) == approx(1.1e-12, rel=2e-3)


def test_step_capacitance_averages_out_a_ripple():
    # a part cycle of the ripple is left in each window, about 1 fC against 0.18 pC
    time, current, starts, steps = rc_steps((0.5, 0.7, 0.9), 0.9e-12, ripple=50e-6)
    assert measure.step_capacitance(time, current, starts, steps, 8e-9) == approx(0.9e-12, rel=1e-2)


def test_step_capacitance_fails_on_a_reversed_current():
    time, current, starts, steps = rc_steps((0.5, 0.7, 0.9), 1e-12)
    with pytest.raises(MeasurementError):
        measure.step_capacitance(time, -current, starts, steps, 8e-9)


@pytest.mark.parametrize("change", ["outside", "overlap", "zero_step", "mismatch", "nan", "hold"])
def test_step_capacitance_rejects_bad_input(change):
    time, current, starts, steps = rc_steps((0.5, 0.7, 0.9), 1e-12)
    hold = 8e-9
    if change == "outside":
        starts = starts + 2e-9
    elif change == "overlap":
        hold = 9e-9
    elif change == "zero_step":
        steps = np.array([0.2, 0.0])
    elif change == "mismatch":
        steps = steps[:1]
    elif change == "nan":
        current = current.copy()
        current[100] = np.nan
    elif change == "hold":
        hold = 0.0
    with pytest.raises(MeasurementError):
        measure.step_capacitance(time, current, starts, steps, hold)


# Divider count

def divider_record(periods=60, seed=5):
    moduli = 24 + np.random.default_rng(seed).integers(0, 4, periods)
    vco = T_VCO * np.arange(moduli.sum() + 30)
    div = vco[5 + np.concatenate(([0], np.cumsum(moduli)))] + 100e-12
    return vco, div, moduli


def test_count_errors_clean_record():
    vco, div, moduli = divider_record()
    assert measure.count_errors(vco, div, moduli) == 0


def test_count_errors_catches_extra_and_missing_vco_edge():
    vco, div, moduli = divider_record()
    extra = np.sort(np.append(vco, 0.5 * (div[7] + div[8])))
    assert measure.count_errors(extra, div, moduli) == 1
    both = np.delete(extra, np.searchsorted(extra, div[20]) + 3)
    assert measure.count_errors(both, div, moduli) == 2


def test_count_errors_catches_shifted_moduli():
    vco, div, moduli = divider_record()
    shifted = np.roll(moduli, 1)
    assert measure.count_errors(vco, div, shifted) == np.count_nonzero(moduli != shifted) > 0


@pytest.mark.parametrize("change", ["short_moduli", "long_moduli", "vco_late", "vco_early_end", "unsorted", "fraction"])
def test_count_errors_rejects_bad_input(change):
    vco, div, moduli = divider_record()
    moduli = moduli.astype(float)
    if change == "short_moduli":
        moduli = moduli[:-1]
    elif change == "long_moduli":
        moduli = np.append(moduli, 25)
    elif change == "vco_late":
        vco = vco[vco > div[0]]
    elif change == "vco_early_end":
        vco = vco[vco < div[-1]]
    elif change == "unsorted":
        div = div[[1, 0] + list(range(2, div.size))]
    elif change == "fraction":
        moduli[3] = 25.5
    with pytest.raises(MeasurementError):
        measure.count_errors(vco, div, moduli)


# Oscillator gain

@pytest.mark.parametrize("slope", [80e6, -80e6])
def test_kvco_keeps_sign_with_unsorted_points(slope):
    vtune = np.array([1.2, 0.5, 1.9, 0.8, 1.5])
    freq = 3.8e9 + slope * (vtune - 1.2)
    assert measure.kvco(vtune, freq) == approx(slope, rel=1e-9)


def test_kvco_is_least_squares():
    vtune = np.array([0.5, 1.0, 1.5, 2.0])
    freq = 3.7e9 + 80e6 * vtune + np.array([1e6, -1e6, -1e6, 1e6])
    assert measure.kvco(vtune[::-1], freq[::-1]) == approx(80e6, rel=1e-9)


@pytest.mark.parametrize("vtune, freq", [([], []), ([1.0, 1.0], [3.7e9, 3.8e9]), ([1.0, 2.0], [3.7e9]),
                                         ([1.0, np.nan], [3.7e9, 3.8e9])])
def test_kvco_rejects_bad_points(vtune, freq):
    with pytest.raises(MeasurementError):
        measure.kvco(vtune, freq)


# Reference spur

def uneven_record(cycles=30, per_cycle=100, seed=7):
    rng = np.random.default_rng(seed)
    steps = (0.5 + rng.random(cycles * per_cycle)) / (150e6 * per_cycle)
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_spur_of_one_millivolt_ripple():
    time = uneven_record()
    vtune = 0.9 + 1e-3 * np.sin(2 * np.pi * 150e6 * time + 0.3)
    spur = measure.spur_dbc(time, vtune, 150e6, 80e6, 20)
    assert spur == approx(-71.5, abs=0.2)
    assert spur == approx(20 * np.log10(80e6 * 1e-3 / 300e6), abs=0.01)


def test_spur_uses_last_cycles_only():
    time = uneven_record()
    amplitude = np.where(time < 10 / 150e6, 5e-3, 1e-3)
    vtune = 0.9 + amplitude * np.sin(2 * np.pi * 150e6 * time)
    assert measure.spur_dbc(time, vtune, 150e6, 80e6, 19) == approx(-71.48, abs=0.02)


def test_spur_scales_with_ripple_and_ignores_harmonic_and_drift():
    time = uneven_record()
    ripple = np.sin(2 * np.pi * 150e6 * time)
    one = measure.spur_dbc(time, 0.9 + 1e-3 * ripple, 150e6, 80e6, 20)
    two = measure.spur_dbc(time, 0.9 + 2e-3 * ripple, 150e6, 80e6, 20)
    assert two - one == approx(20 * np.log10(2), abs=0.01)

    harmonic = 0.9 + 1e-3 * ripple + 3e-3 * np.cos(2 * np.pi * 300e6 * time)
    assert measure.spur_dbc(time, harmonic, 150e6, 80e6, 20) == approx(one, abs=0.05)
    drifting = 0.9 + 1e-3 * ripple + 1e5 * time
    assert measure.spur_dbc(time, drifting, 150e6, 80e6, 20) == approx(one, abs=0.05)
    assert measure.spur_dbc(time, 0.9 + 1e-3 * ripple, 150e6, -80e6, 20) == approx(one, abs=1e-9)


@pytest.mark.parametrize("change", ["short", "sparse", "flat", "nan", "zero_gain", "mismatch"])
def test_spur_rejects_bad_input(change):
    time = uneven_record()
    vtune = 0.9 + 1e-3 * np.sin(2 * np.pi * 150e6 * time)
    cycles, gain = 20, 80e6
    if change == "short":
        cycles = 40
    elif change == "sparse":
        time, vtune = time[::50], vtune[::50]
    elif change == "flat":
        vtune = np.full(time.size, 0.9)
    elif change == "nan":
        vtune[100] = np.nan
    elif change == "zero_gain":
        gain = 0.0
    elif change == "mismatch":
        vtune = vtune[:-1]
    with pytest.raises(MeasurementError):
        measure.spur_dbc(time, vtune, 150e6, gain, cycles)


# Power

def test_average_power_of_constant_supply():
    time = np.array([0.0, 1e-9, 5e-9, 6e-9])
    assert measure.average_power(time, [(3.3, np.full(4, 10e-3))]) == approx(33e-3, rel=1e-12)


@pytest.mark.parametrize("supplies", [
    [(3.3, np.full(4, -10e-3))],
    [(3.3, np.full(4, 10e-3)), (1.2, np.full(4, -5e-3))],
    [(1.2, np.full(4, -5e-3)), (3.3, np.full(4, 10e-3))],
])
def test_average_power_fails_on_a_supply_taking_power_back(supplies):
    # a sign slip on either supply, in either order, must not pass as a smaller total
    with pytest.raises(MeasurementError):
        measure.average_power(np.array([0.0, 1e-9, 5e-9, 6e-9]), supplies)


def test_average_power_keeps_a_supply_that_reverses_briefly():
    time = np.array([0.0, 1e-9, 2e-9, 10e-9])
    current = np.array([-5e-3, -5e-3, 10e-3, 10e-3])
    assert measure.average_power(time, [(1.2, current)]) == approx(1.2 * (-5e-3 + 2.5e-3 + 80e-3) / 10, rel=1e-12)


def test_average_power_sums_supplies_on_uneven_steps():
    time = np.array([0.0, 1e-9, 5e-9, 6e-9, 10e-9])
    ramp = 10e-3 * time / time[-1]
    power = measure.average_power(time, [(3.3, ramp), (1.2, np.full(5, 5e-3))])
    assert power == approx(3.3 * 5e-3 + 1.2 * 5e-3, rel=1e-12)


@pytest.mark.parametrize("time, supplies", [
    ([0.0, 1.0], []),
    ([0.0, 1.0], [(3.3, [1.0])]),
    ([0.0, 1.0], [(3.3, [1.0, np.nan])]),
    ([0.0, 1.0], [(np.nan, [1.0, 1.0])]),
    ([0.0, 1.0], [(3.3,)]),
    ([1.0, 0.0], [(3.3, [1.0, 1.0])]),
    ([], [(3.3, [])]),
])
def test_average_power_rejects_garbled_input(time, supplies):
    with pytest.raises(MeasurementError):
        measure.average_power(time, supplies)
