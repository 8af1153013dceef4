import numpy as np
import pytest

from gerspan.divider_measure import MeasureError
from gerspan.prescaler_measure import fastest_clean, modulus_changes, prescaler_periods

PERIOD = 1 / 4.4e9
VDD = 1.2
SEQUENCE = [9, 8, 9, 8, 8, 9, 9, 8, 9, 9, 9, 8, 8, 8, 9, 8]


def record(moduli, commanded=None, extra=None, phase=0.3, jitter=None, step=PERIOD / 50, direct=False):
    """Differential clock, pout and the sequence for a prescaler that divides by moduli.

    pout rises `phase` of a cycle after a clock crossing, plus jitter[k] seconds at edge k.
    commanded is what the sequence asks for (default: moduli). It changes 30% into the period before,
    for a flip-flop that samples it at the edge, or, if direct, 70 ps after the period's own edge.
    extra[k] cycles are added to period k.
    """
    counts = list(moduli)
    for index, cycles in (extra or {}).items():
        counts[index] += cycles
    commanded = list(moduli if commanded is None else commanded)
    starts = np.concatenate([[0], np.cumsum(counts)]) + 2
    time = np.arange(0, (starts[-1] + 12) * PERIOD, step)
    clock = np.sin(2 * np.pi * time / PERIOD)
    pout = np.zeros_like(time)
    sequence = np.zeros_like(time)
    edges = (starts + phase) * PERIOD
    if jitter is not None:
        edges = edges + np.asarray(jitter)
    for k, edge in enumerate(edges):
        pout[(time >= edge) & (time < edge + 4 * PERIOD)] = VDD
        if k < len(commanded):
            change = edges[k] + 70e-12 if direct else edges[k - 1] + 0.3 * 8 * PERIOD
            change = change if k else 0.0
            sequence[time >= change] = VDD * (commanded[k] == 9)
    return time, clock, pout, sequence


def test_known_record_has_no_error():
    result = prescaler_periods(*record(SEQUENCE), VDD)
    assert result["periods"] == len(SEQUENCE)
    assert result["errors"] == 0
    assert list(result["counts"]) == SEQUENCE
    assert result["offset"] < 0.03


def test_extra_and_missing_cycles_are_errors():
    assert prescaler_periods(*record(SEQUENCE, extra={4: 1}), VDD)["errors"] == 1
    result = prescaler_periods(*record(SEQUENCE, extra={6: -1}), VDD)
    assert result["errors"] == 1 and result["counts"][6] == 8


def test_modulus_a_period_late_is_caught():
    late = [8] + SEQUENCE[:-1]
    assert prescaler_periods(*record(late, commanded=SEQUENCE), VDD)["errors"] >= 6


def test_sequence_driving_mc_is_read_late_in_the_period():
    result = prescaler_periods(*record(SEQUENCE, direct=True), VDD, sample=0.9)
    assert result["errors"] == 0
    assert prescaler_periods(*record(SEQUENCE, direct=True), VDD, sample=0.0)["errors"] >= 6
    assert prescaler_periods(*record(SEQUENCE), VDD, sample=0.9)["errors"] >= 6


@pytest.mark.parametrize("sample", [-0.1, 1.0])
def test_sample_point_outside_a_period_raises(sample):
    with pytest.raises(MeasureError):
        prescaler_periods(*record(SEQUENCE), VDD, sample=sample)


def test_inverted_sequence_is_wrong_everywhere():
    inverted = [17 - modulus for modulus in SEQUENCE]
    result = prescaler_periods(*record(SEQUENCE, commanded=inverted), VDD)
    assert result["errors"] == len(SEQUENCE)


def test_half_rate_output_is_caught():
    doubled = [2 * modulus for modulus in SEQUENCE]
    assert prescaler_periods(*record(doubled, commanded=SEQUENCE), VDD)["errors"] == len(SEQUENCE)


def test_edges_on_a_clock_crossing_count_right():
    # pout a picosecond either side of the crossing: counting edges would move cycles between periods
    jitter = [(-1) ** k * 1e-12 for k in range(len(SEQUENCE) + 1)]
    result = prescaler_periods(*record(SEQUENCE, phase=0.0, jitter=jitter), VDD)
    assert result["errors"] == 0
    assert list(result["counts"]) == SEQUENCE


def test_half_cycle_step_is_an_error():
    jitter = np.zeros(len(SEQUENCE) + 1)
    jitter[5:] = 0.4 * PERIOD
    result = prescaler_periods(*record(SEQUENCE, jitter=jitter), VDD)
    assert result["errors"] == 1
    assert result["wrong"][4] and result["offset"] == pytest.approx(0.4, abs=0.03)


def test_skip_drops_start_up_periods():
    result = prescaler_periods(*record([7, 10] + SEQUENCE, commanded=[9, 9] + SEQUENCE), VDD, skip=2)
    assert result["periods"] == len(SEQUENCE)
    assert result["errors"] == 0


def test_edge_in_the_last_part_cycle_is_dropped():
    time, clock, pout, sequence = record(SEQUENCE)
    last = np.nonzero(np.diff((pout > VDD / 2).astype(int)) > 0)[0][-1]
    end = last + 10
    result = prescaler_periods(time[:end], clock[:end], pout[:end], sequence[:end], VDD)
    assert result["periods"] == len(SEQUENCE) - 1
    assert result["errors"] == 0


def test_flat_output_raises():
    time, clock, pout, sequence = record(SEQUENCE)
    with pytest.raises(MeasureError):
        prescaler_periods(time, clock, np.zeros_like(pout), sequence, VDD)


def test_garbled_input_raises():
    time, clock, pout, sequence = record(SEQUENCE)
    with pytest.raises(MeasureError):
        prescaler_periods(time, clock, pout, sequence[:-3], VDD)
    bad = clock.copy()
    bad[200] = np.nan
    with pytest.raises(MeasureError):
        prescaler_periods(time, bad, pout, sequence, VDD)
    with pytest.raises(MeasureError):
        prescaler_periods(time[::-1], clock, pout, sequence, VDD)
    with pytest.raises(MeasureError):
        prescaler_periods(time, np.zeros_like(clock), pout, sequence, VDD)


def test_modulus_changes_known_answer():
    assert modulus_changes(SEQUENCE) == (9, len(SEQUENCE) - 1, 3)


@pytest.mark.parametrize("moduli", [[9, 8] * 8, [9, 9, 8, 8] * 4, [9, 8, 9, 9, 8, 8, 7, 9, 8]])
def test_modulus_changes_refuses_a_poor_sequence(moduli):
    with pytest.raises(MeasureError):
        modulus_changes(moduli)


def test_fastest_clean_in_either_order():
    points = [(4.4e9, 0), (4.65e9, 0), (4.9e9, 3), (4.775e9, 0)]
    assert fastest_clean(points) == 4.775e9
    assert fastest_clean(points[::-1]) == 4.775e9


def test_fastest_clean_stops_at_the_first_failure():
    assert fastest_clean([(4.4e9, 0), (4.65e9, 1), (4.9e9, 0)]) == 4.4e9
    assert fastest_clean([(4.4e9, 2), (4.65e9, 0)]) is None


@pytest.mark.parametrize("points", [[], [(4.4e9, 0), (4.4e9, 1)], [(float("nan"), 0)], [(4.4e9, -1)]])
def test_fastest_clean_refuses_bad_points(points):
    with pytest.raises(MeasureError):
        fastest_clean(points)
