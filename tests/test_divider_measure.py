import numpy as np
import pytest

from gerspan.divider_measure import (MeasureError, count_periods, divider_periods, half_swing, modulus_margins,
                                     rising_edges, settled_swing)

PERIOD = 1 / 4.4e9
VDD = 1.2


def record(s_values, extra=None, step=PERIOD / 50):
    """Differential clock, div and s0/s1 for a divider that counts 24 + s.

    extra[k] cycles are added to period k. s changes half a period after each div edge.
    """
    counts = [24 + s for s in s_values]
    if extra:
        for index, cycles in extra.items():
            counts[index] += cycles
    div_cycles = np.concatenate([[0], np.cumsum(counts)]) + 3
    total = div_cycles[-1] + 5
    time = np.arange(0, total * PERIOD, step)
    clock = np.sin(2 * np.pi * time / PERIOD - 0.3)
    div = np.zeros_like(time)
    s0 = np.zeros_like(time)
    s1 = np.zeros_like(time)
    for k, start in enumerate(div_cycles):
        edge = start * PERIOD + 0.1 * PERIOD
        div[(time >= edge) & (time < edge + 8 * PERIOD)] = VDD
        if k < len(s_values):
            hold = (time >= edge - 12 * PERIOD) & (time < edge + 12 * PERIOD)
            s0[hold] = VDD * (s_values[k] & 1)
            s1[hold] = VDD * (s_values[k] >> 1)
    return time, clock, div, s0, s1


SEQUENCE = [0, 3, 1, 2, 3, 0, 2, 1, 1, 3, 0, 0, 2]


def test_known_record_has_no_error():
    result = divider_periods(*record(SEQUENCE), VDD)
    assert result["periods"] == len(SEQUENCE)
    assert result["errors"] == 0
    assert list(result["counts"]) == [24 + s for s in SEQUENCE]


def test_one_cycle_too_many_is_one_error():
    result = divider_periods(*record(SEQUENCE, extra={5: 1}), VDD)
    assert result["errors"] == 1
    assert result["counts"][5] == 24 + SEQUENCE[5] + 1


def test_one_cycle_too_few_is_one_error():
    result = divider_periods(*record(SEQUENCE, extra={2: -1}), VDD)
    assert result["errors"] == 1


def test_moduli_shifted_by_one_period_are_caught():
    time, clock, div, s0, s1 = record(SEQUENCE)
    clock_edges = rising_edges(time, clock, 0.0)
    div_edges = rising_edges(time, div, VDD / 2)
    moduli = np.array([24 + s for s in SEQUENCE])
    assert count_periods(clock_edges, div_edges, moduli)["errors"] == 0
    assert count_periods(clock_edges, div_edges, np.roll(moduli, 1))["errors"] >= 5
    assert count_periods(clock_edges, div_edges, np.roll(moduli, -1))["errors"] >= 5


def test_start_drops_start_up_periods():
    result = divider_periods(*record(SEQUENCE, extra={0: 2}), VDD, start=5 * PERIOD)
    assert result["periods"] == len(SEQUENCE) - 1
    assert result["errors"] == 0


def test_edges_interpolate():
    time = np.linspace(0, 4, 401)
    edges = rising_edges(time, np.sin(2 * np.pi * time), 0.0)
    assert np.allclose(edges, [1, 2, 3], atol=1e-6)


def test_missing_divider_edges_raise():
    time, clock, div, s0, s1 = record(SEQUENCE)
    with pytest.raises(MeasureError):
        divider_periods(time, clock, np.zeros_like(div), s0, s1, VDD)


def test_garbled_input_raises():
    time, clock, div, s0, s1 = record(SEQUENCE)
    with pytest.raises(MeasureError):
        divider_periods(time, clock[:-3], div, s0, s1, VDD)
    bad = clock.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        divider_periods(time, bad, div, s0, s1, VDD)
    with pytest.raises(MeasureError):
        divider_periods(time[::-1], clock, div, s0, s1, VDD)
    with pytest.raises(MeasureError):
        count_periods([1.0, 2.0], [0.5, 1.5, 2.5], [24])


def gate_record(mc_delays, opening=0.9e-9, cycle=2e-9):
    """mc toggles mc_delays[k] after pout edge k; the gate opens `opening` after it."""
    time = np.arange(0, (len(mc_delays) + 1) * cycle, 1e-12)
    mc = np.zeros_like(time)
    gate = -np.ones_like(time)
    level = 0.0
    for k, delay in enumerate(mc_delays):
        start = k * cycle
        if delay is not None:
            level = VDD - level
            mc[time >= start + delay] = level
        gate[(time >= start + opening) & (time < start + opening + cycle / 2)] = 1.0
    pout_edges = np.arange(len(mc_delays) + 1) * cycle
    return time, mc, gate, pout_edges


def test_margin_known_answer():
    time, mc, gate, pout_edges = gate_record([0.3e-9, None, 0.5e-9])
    margins = modulus_margins(time, mc, gate, pout_edges, VDD / 2)
    assert np.allclose(margins, [0.6e-9, 0.4e-9], atol=2e-12)


def test_margin_worst_in_either_order():
    for delays, worst in (([0.2e-9, 0.7e-9], 0.2e-9), ([0.7e-9, 0.2e-9], 0.2e-9)):
        margins = modulus_margins(*gate_record(delays), VDD / 2)
        assert np.min(margins) == pytest.approx(worst, abs=2e-12)


def test_late_mc_gives_negative_margin():
    margins = modulus_margins(*gate_record([0.3e-9, 1.1e-9]), VDD / 2)
    assert margins[1] == pytest.approx(-0.2e-9, abs=2e-12)


def test_margin_without_mc_change_raises():
    with pytest.raises(MeasureError):
        modulus_margins(*gate_record([None, None]), VDD / 2)


def test_half_swing_known_answer():
    time = np.linspace(0, 10e-9, 20001)
    wave = 0.3 * np.sin(2 * np.pi * 1e9 * time) + 2.9
    wave[time > 6e-9] *= 1.5
    assert half_swing(time, wave, 1e-9, 5e-9) == pytest.approx(0.3, rel=1e-4)
    assert half_swing(time, wave - 2.9, 1e-9, 5e-9) == pytest.approx(0.3, rel=1e-4)


def test_half_swing_empty_window_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        half_swing(time, np.sin(time), 2e-9, 3e-9)


def tank(positive_peak, negative_peak, growth=0.0, frequency=3.6e9, cycles=20):
    time = np.arange(0, cycles / frequency, 1 / frequency / 200)
    envelope = 1 + growth * time * frequency
    phase = 2 * np.pi * frequency * time
    return time, 2.9 + positive_peak * envelope * np.sin(phase), 2.9 - negative_peak * envelope * np.sin(phase)


def test_settled_swing_takes_the_smaller_side_in_either_order():
    for peaks in ((0.25, 0.3), (0.3, 0.25)):
        swing, level, frequency = settled_swing(*tank(*peaks), 6, 0.02)
        assert swing == pytest.approx(0.25, rel=1e-3)
        assert level == pytest.approx(2.9, abs=2e-3)
        assert frequency == pytest.approx(3.6e9, rel=1e-4)


def test_growing_swing_is_refused():
    with pytest.raises(MeasureError):
        settled_swing(*tank(0.25, 0.25, growth=0.01), 6, 0.02)


def test_too_few_cycles_raise():
    with pytest.raises(MeasureError):
        settled_swing(*tank(0.25, 0.25, cycles=8), 6, 0.02)


def test_delay_moving_across_a_clock_edge_counts_right():
    clock_edges = np.arange(200) * PERIOD
    moduli = np.array([25, 26, 25, 26, 25])
    starts = np.concatenate([[3], 3 + np.cumsum(moduli)])
    # each div edge 0.05 cycles before or 0.25 cycles after its clock edge, in turn
    wobble = np.array([-0.05, 0.25, -0.05, 0.25, -0.05, 0.25])
    div_edges = (starts + wobble) * PERIOD
    result = count_periods(clock_edges, div_edges, moduli)
    assert result["errors"] == 0
    assert list(result["counts"]) == list(moduli)


def test_period_between_whole_cycles_is_an_error():
    clock_edges = np.arange(200) * PERIOD
    moduli = np.array([25, 25, 25])
    div_edges = np.array([3, 28, 53.45, 78.45]) * PERIOD
    result = count_periods(clock_edges, div_edges, moduli)
    assert result["errors"] == 1
    assert np.isclose(result["cycles"][1], 25.45)
