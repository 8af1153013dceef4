"""Known answers for the step comparison between the model and a transistor run (model/compare.py)."""

import numpy as np
import pytest

from model import compare
from model.mash import codes
from model.parameters import plan
from model.pll import Loop

PERIOD = 1 / 150e6
STEP = 0.5e-9
DITHER = 75e-12 * np.array([-2, -1, 0, 1, 2])


def record(shape, cycles=600, offset=300e-12):
    """shape(t) about a settled offset at each reference edge, with a five-cycle dither that the smoothing removes."""
    times = np.arange(cycles) * PERIOD
    return times, offset + shape(times) + np.tile(DITHER, cycles // 5 + 1)[:cycles]


def ringing(tau=0.4e-6, omega=2 * np.pi * 0.8e6, cycles=600, sign=1):
    return record(lambda t: sign * STEP * np.exp(-t / tau) * np.cos(omega * t), cycles)


def creep(tau=0.15e-6):
    """A fast fall and a slow 120 ps tail, which crosses its own final-window mean inside that window."""
    return lambda t: (STEP - 120e-12) * np.exp(-t / tau) + 120e-12 * np.exp(-t / 1.5e-6)


def creeping(tau=0.15e-6, cycles=300):
    return record(creep(tau), cycles)


def lin_oscillator(band, vtune):
    return 3.84e9 + 80e6 * (vtune - 1.2)


# Features

def test_features_of_a_decaying_cosine():
    tau, omega = 0.35e-6, 2 * np.pi * 0.8e6
    features = compare.step_features(*ringing(tau, omega))
    assert features["undecided"] == []
    assert features["initial"] == pytest.approx(STEP, rel=0.05)
    assert features["first_crossing"] == pytest.approx(np.pi / (2 * omega), abs=PERIOD / 2)
    # first trough where tan(wt) = -1 / (w tau)
    trough = (np.pi - np.arctan(1 / (omega * tau))) / omega
    depth = -STEP * np.exp(-trough / tau) * np.cos(omega * trough)
    assert features["overshoots"]
    assert features["overshoot"] == pytest.approx(depth, rel=0.03)
    # last time the cosine leaves the 5% band of the initial error, on a fine grid
    fine = np.arange(0, 4e-6, 1e-11)
    outside = np.abs(STEP * np.exp(-fine / tau) * np.cos(omega * fine)) > compare.SHARE * features["initial"]
    assert features["settling"] == pytest.approx(fine[np.flatnonzero(outside)[-1]], abs=2 * PERIOD)


def test_response_that_never_crosses_is_not_found_crossing_in_the_final_window():
    times, error = creeping()
    # the smoothed record does touch its settled value inside the final window
    _, x = compare.smoothed(times, error)
    assert np.min(x[-compare.WINDOW:]) < 0 < np.min(x[:-compare.WINDOW])
    features = compare.step_features(times, error)
    assert features["first_crossing"] is None
    assert not features["overshoots"]
    assert features["overshoot"] < compare.SHARE * features["initial"]
    assert features["undecided"] == []
    # last time the creep leaves the 5% band about its final-window mean, on a fine grid
    settled = np.mean(error[-compare.WINDOW:]) - 300e-12
    fine = np.arange(0, times[-1], 1e-11)
    outside = np.abs(creep()(fine) - settled) > compare.SHARE * features["initial"]
    assert features["settling"] == pytest.approx(fine[np.flatnonzero(outside)[-1]], abs=2 * PERIOD)


def test_excursion_found_only_inside_the_final_window_is_undecided():
    times, error = creeping()
    error[-compare.WINDOW:] -= np.linspace(0, 100e-12, compare.WINDOW)
    features = compare.step_features(times, error)
    assert features["first_crossing"] is None
    assert any("final window" in reason for reason in features["undecided"])
    result = compare.compare(times, error, *creeping())
    assert result["model_error_pct"] >= compare.FAILED


def test_garbled_records_raise():
    times, error = ringing()
    broken = error.copy()
    broken[100] = np.nan
    for bad in ((times, broken), (times[:100], error[:100]), (times[::-1], error), (times, error[:-1]),
                (times, np.full(times.size, 1e-9))):
        with pytest.raises(compare.ComparisonError):
            compare.step_features(*bad)
    with pytest.raises(compare.ComparisonError):
        compare.compare(times, error, times[:-10], error[:-10])


# Comparison

def test_same_response_agrees_and_shape_error_is_zero():
    result = compare.compare(*ringing(), *ringing())
    assert result["model_error_pct"] == 0 and result["shape_error_pct"] == 0 and result["failures"] == []


def test_time_scaled_by_two_is_caught_both_ways():
    fast, slow = ringing(), ringing(tau=0.8e-6, omega=np.pi * 0.8e6)
    forward = compare.compare(*fast, *slow)
    backward = compare.compare(*slow, *fast)
    assert forward["differences_pct"]["first_crossing"] == pytest.approx(100, rel=0.05)
    assert backward["differences_pct"]["first_crossing"] == pytest.approx(50, rel=0.05)
    assert forward["model_error_pct"] > 90 and backward["model_error_pct"] > 45
    assert forward["failures"] == backward["failures"] == []


def test_worst_feature_is_taken_in_both_orders():
    # the same crossing, a deeper overshoot and a later settling for the slower decay
    quick, slow = ringing(tau=0.3e-6), ringing(tau=0.45e-6)
    for first, second in ((quick, slow), (slow, quick)):
        result = compare.compare(*first, *second)
        differences = result["differences_pct"]
        assert differences["first_crossing"] < 5
        assert differences["overshoot"] > 20 and differences["settling"] > 20
        assert result["model_error_pct"] == max(differences.values())


def test_crossing_against_no_crossing_fails_both_ways():
    for first, second in ((ringing(cycles=300), creeping()), (creeping(), ringing(cycles=300))):
        result = compare.compare(*first, *second)
        assert result["model_error_pct"] >= compare.FAILED
        assert any(reason.startswith("first_crossing") for reason in result["failures"])
        assert any(reason.startswith("overshoot") for reason in result["failures"])


def test_both_lacking_a_crossing_agree_in_it():
    result = compare.compare(*creeping(0.15e-6), *creeping(0.25e-6))
    assert result["failures"] == []
    assert result["differences_pct"]["first_crossing"] == result["differences_pct"]["overshoot"] == 0
    assert 5 < result["model_error_pct"] == result["differences_pct"]["settling"] < 10


def test_swapped_sign_fails():
    result = compare.compare(*ringing(), *ringing(sign=-1))
    assert "the initial errors have opposite signs" in result["failures"]
    assert result["model_error_pct"] >= compare.FAILED
    assert result["shape_error_pct"] == pytest.approx(200, rel=0.05)


# The model's start

def start_loop(divider_edge, state=(1.25, 1.22, 1.21)):
    p = plan()
    loop = Loop(p, vco_frequency=lin_oscillator)
    loop.band, loop.tap, loop.icp = 4, 3, 6
    loop.start(state, 1.4e-9, divider_edge)
    return loop


@pytest.mark.parametrize("divider_edge", [0.363e-9, -0.2e-9])
def test_model_started_from_a_state_reproduces_it_at_its_first_edge(divider_edge):
    loop = start_loop(divider_edge)
    assert list(loop.state) == [1.25, 1.22, 1.21]
    assert loop.time == pytest.approx(PERIOD - 1.4e-9, abs=1e-18)
    edges, _ = loop.advance(1.5 * PERIOD, 25)
    assert edges[0] == pytest.approx(PERIOD + divider_edge, abs=1e-18)
    assert loop.phase_error == pytest.approx(divider_edge, abs=1e-18)

    # from there the divider counts its modulus
    more, _ = loop.advance(2.5 * PERIOD, 26)
    assert more[0] - edges[0] == pytest.approx(25 / lin_oscillator(4, 1.21), rel=1e-3)


def test_start_outside_one_period_or_garbled_fails():
    for lead, edge in ((0.0, 0.1e-9), (2 * PERIOD, 0.1e-9), (1e-9, 0.6 * PERIOD), (1e-9, -1.5e-9)):
        with pytest.raises(ValueError):
            start_loop(edge).start((1.2, 1.2, 1.2), lead, edge)
    with pytest.raises(ValueError):
        start_loop(0.1e-9, state=(1.2, np.nan, 1.2))


def model_start(phase_error=None, codes_before=2):
    """A start in lock at 3.84 GHz but for a 0.4 ns step."""
    phase_error = plan().locked_offset(6) + 0.4e-9 if phase_error is None else phase_error
    return compare.Start(band=4, tap=3, state=(1.2, 1.2, 1.2), lead=1.4e-9, phase_error=phase_error,
                         codes_before=codes_before, oscillator=lin_oscillator)


def test_model_record_starts_at_the_given_error_and_agrees_with_itself():
    p = plan()
    start = model_start()
    times, error = compare.model_record(p, start, 400)
    assert error[0] == pytest.approx(start.phase_error, abs=1e-18)
    assert times[1] == pytest.approx(PERIOD)
    result = compare.model_error(times, error, p, start)
    assert result["model_error_pct"] == 0 and result["failures"] == []

    # a pump at half current: the model with the full pump must differ by far more than 20%
    weak = plan()
    weak.icp_up = [value / 2 for value in weak.icp_up]
    weak.icp_dn = [value / 2 for value in weak.icp_dn]
    weak.bleed = [value / 2 for value in weak.bleed]
    times, error = compare.model_record(weak, start, 400)
    assert compare.model_error(times, error, p, start)["model_error_pct"] > 30


# The run's divider against the modulator's twin

def divider_run(codes_before, periods=40, vtune=1.3):
    sequence = codes(25, round(0.6 * 2**24), codes_before + periods)[codes_before:]
    frequency = lin_oscillator(0, vtune)
    edges = 21.5e-9 + np.concatenate(([0.0], np.cumsum((24 + np.array(sequence)) / frequency)))
    time = np.linspace(0, edges[-1] + 1e-9, 5000)
    return time, np.full(time.size, vtune), edges


def test_divider_counts_follow_the_twin_only_at_its_position():
    time, vtune, edges = divider_run(2)
    counts = compare.divider_counts(time, vtune, edges, lin_oscillator)
    assert compare.check_modulator(counts, model_start(codes_before=2)) < 1e-6
    with pytest.raises(compare.ComparisonError):
        compare.check_modulator(counts, model_start(codes_before=3))
    # a wrong oscillator moves every count by a cycle
    with pytest.raises(compare.ComparisonError):
        compare.check_modulator(compare.divider_counts(time, vtune + 2, edges, lin_oscillator),
                                model_start(codes_before=2))
    with pytest.raises(compare.ComparisonError):
        compare.divider_counts(time, vtune, edges[::-1], lin_oscillator)
