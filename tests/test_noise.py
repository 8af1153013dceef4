import dataclasses

import numpy as np
import pytest

from model import noise
from model.parameters import plan

F_OUT = 3.84e9
BOLTZMANN = 1.380649e-23


def wide_grid(low=1e3, high=1e9, points=6001):
    return np.logspace(np.log10(low), np.log10(high), points)


# integration

def test_white_phase_noise_gives_known_jitter():
    f = wide_grid()
    level = 1e-13
    expected = np.sqrt(level * (1e8 - 1e4)) / (2 * np.pi * F_OUT)
    assert noise.integrated_jitter(f, np.full(f.size, level), F_OUT) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(131.1e-15, rel=1e-3)


def test_doubled_density_is_not_the_same_jitter():
    f = wide_grid()
    once = noise.integrated_jitter(f, np.full(f.size, 1e-13), F_OUT)
    twice = noise.integrated_jitter(f, np.full(f.size, 2e-13), F_OUT)
    assert twice / once == pytest.approx(np.sqrt(2), rel=1e-9)


def test_lower_band_edge_sets_a_falling_spectrum():
    f = wide_grid(points=40001)
    scale = 1e-3
    expected = np.sqrt(scale * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * F_OUT)
    assert noise.integrated_jitter(f, scale / f ** 2, F_OUT) == pytest.approx(expected, rel=1e-3)
    shifted = noise.integrated_jitter(f, scale / f ** 2, F_OUT, band=(1e3, 1e8))
    assert shifted > 3 * expected


def test_upper_band_edge_sets_a_rising_spectrum():
    f = wide_grid(points=40001)
    expected = np.sqrt(1e-28 * (1e8 ** 3 - 1e4 ** 3) / 3) / (2 * np.pi * F_OUT)
    assert noise.integrated_jitter(f, 1e-28 * f ** 2, F_OUT) == pytest.approx(expected, rel=1e-3)


def test_spectrum_short_of_the_band_fails():
    f = wide_grid(1e5, 1e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f, np.full(f.size, 1e-13), F_OUT)


def test_negative_or_missing_density_fails():
    f = wide_grid()
    density = np.full(f.size, 1e-13)
    density[10] = -1e-13
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f, density, F_OUT)
    density[10] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f, density, F_OUT)


# shaping by a known loop

def first_order(corner):
    return lambda f, parameters, kvco, icp, n: corner / (1j * np.asarray(f, dtype=float))


def test_reference_source_through_first_order_loop():
    corner, level = 2e6, 1e-14
    f = wide_grid(points=40001)
    reference, _ = noise.transfers(f, None, 0, 0, 25.6, open_loop=first_order(corner))
    shaped = np.abs(reference) ** 2 * level
    variance = level * corner * (np.arctan(1e8 / corner) - np.arctan(1e4 / corner))
    expected = np.sqrt(variance) / (2 * np.pi * F_OUT)
    assert noise.integrated_jitter(f, shaped, F_OUT) == pytest.approx(expected, rel=1e-3)


def test_oscillator_source_through_first_order_loop():
    corner, scale = 2e6, 1e2
    f = wide_grid(points=40001)
    _, oscillator = noise.transfers(f, None, 0, 0, 25.6, open_loop=first_order(corner))
    shaped = np.abs(oscillator) ** 2 * scale / f ** 2
    variance = scale / corner * (np.arctan(1e8 / corner) - np.arctan(1e4 / corner))
    expected = np.sqrt(variance) / (2 * np.pi * F_OUT)
    assert noise.integrated_jitter(f, shaped, F_OUT) == pytest.approx(expected, rel=1e-3)


def test_transfers_are_not_swapped():
    f = np.array([1e4, 1e8])
    reference, oscillator = noise.transfers(f, None, 0, 0, 25.6, open_loop=first_order(2e6))
    assert abs(reference[0]) == pytest.approx(1, abs=1e-4) and abs(reference[1]) < 0.05
    assert abs(oscillator[0]) < 0.01 and abs(oscillator[1]) == pytest.approx(1, abs=1e-3)


def test_plan_loop_shapes_with_the_model():
    parameters = plan()
    f = np.array([1e3, 1e9])
    reference, oscillator = noise.transfers(f, parameters, 80e6, 250e-6, 25.6)
    assert abs(reference[0]) == pytest.approx(1, abs=1e-3)
    assert abs(oscillator[1]) == pytest.approx(1, abs=0.05)


# sources with known answers

def test_filter_noise_integrates_to_kt_over_c():
    parameters = plan()
    f = np.logspace(0, 14, 20001)
    density = noise.filter_vtune_noise(f, parameters, 300.0)
    variance = np.trapezoid(density, f)
    assert variance == pytest.approx(BOLTZMANN * 300.0 / (parameters.c3 + parameters.c_vtune), rel=0.01)


def test_filter_noise_scales_with_temperature_not_twice():
    parameters = plan()
    f = np.array([1e5, 1e6])
    cold, hot = (noise.filter_vtune_noise(f, parameters, kelvin) for kelvin in (150.0, 300.0))
    assert np.allclose(hot / cold, 2.0)


def test_filter_noise_without_r3_is_r1_alone_at_low_frequency():
    parameters = dataclasses.replace(plan(), r3=1e-3)
    f = np.array([1e3])
    density = noise.filter_vtune_noise(f, parameters, 300.0)
    # far below every pole the capacitors divide R1's noise: C1 / (C1 + C2 + C3 + Cv)
    total = parameters.c1 + parameters.c2 + parameters.c3 + parameters.c_vtune
    r1 = 4 * BOLTZMANN * 300.0 * parameters.r1 * (parameters.c1 / total) ** 2
    omega = 2 * np.pi * f[0]
    corner = abs(1 / (1 + 1j * omega * parameters.r1 * parameters.c1 * (total - parameters.c1) / total)) ** 2
    assert density[0] == pytest.approx(r1 * corner, rel=0.01)


def test_edge_noise_level():
    sigma = 1e-12
    level = noise.edge_phase_noise(np.array([1e6]), sigma, 150e6, F_OUT)[0]
    assert level == pytest.approx(2 * (2 * np.pi * F_OUT * sigma) ** 2 / 150e6, rel=1e-9)


def test_cycle_mean_of_cosine_squared():
    phases = 2 * np.pi * np.arange(24) / 24
    assert noise.cycle_mean((phases, np.cos(phases) ** 2), (phases, np.ones(24))) == pytest.approx(0.5, rel=0.01)
    assert noise.cycle_mean((phases, np.cos(phases)), (phases, np.ones(24))) == pytest.approx(0, abs=1e-3)


def test_oscillator_white_level():
    phases = 2 * np.pi * np.arange(16) / 16
    sensitivity, density = 5e11, 4e-22
    low = (np.array([1e3, 1e9]), np.array([1e-24, 1e-24]))
    f = np.array([1e6])
    level = noise.vco_phase_noise(f, (phases, np.full(16, sensitivity)), (phases, np.full(16, density)), {})
    assert level[0] == pytest.approx(sensitivity ** 2 * density / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    pushed = noise.vco_phase_noise(f, (phases, np.zeros(16)), (phases, np.full(16, density)), {"tail": (1e12, low)})
    assert pushed[0] == pytest.approx(1e24 * 1e-24 / 1e12, rel=1e-6)


def test_oscillator_paths_add_as_power_whatever_their_sign():
    phases = 2 * np.pi * np.arange(16) / 16
    quiet = (phases, np.zeros(16))
    f = np.array([1e5, 1e6])
    tail = (np.array([1e3, 1e9]), np.full(2, 1e-22))
    ladder = (np.array([1e3, 1e9]), np.full(2, 4e-12))
    both = noise.vco_phase_noise(f, quiet, quiet, {"tail": (3e9, tail), "ladder": (-5e5, ladder)})
    # (3e9)^2 1e-22 = 9e-4 and (5e5)^2 4e-12 = 1 Hz^2/Hz
    assert both == pytest.approx((9e-4 + 1.0) / f ** 2, rel=1e-9)
    flipped = noise.vco_phase_noise(f, quiet, quiet, {"tail": (3e9, tail), "ladder": (5e5, ladder)})
    assert flipped == pytest.approx(both, rel=1e-12)
    doubled = noise.vco_phase_noise(f, quiet, quiet, {"tail": (3e9, tail), "ladder": (-1e6, ladder)})
    assert doubled == pytest.approx((9e-4 + 4.0) / f ** 2, rel=1e-9)


def test_pump_shares_in_lock():
    parameters = plan()
    shares = noise.pump_duties(parameters, 6)
    offset = parameters.locked_offset(6)
    assert shares["both"] == pytest.approx(0.2e-9 * 150e6)
    assert shares["up"] == pytest.approx(offset * 150e6)
    assert shares["dn"] == 0
    assert sum(shares.values()) == pytest.approx(1)


def test_pump_noise_of_a_white_gated_state_is_its_share():
    f = np.array([1e4, 1e6, 1e8])
    spectra = {"idle": (f, np.full(3, 1e-24)), "up": (f, np.full(3, 1e-22))}
    shares = {"idle": 0.92, "up": 0.08}
    expected = 1e-24 + 0.08 * (1e-22 - 1e-24)
    assert noise.pump_noise(f, spectra, shares) == pytest.approx(np.full(3, expected))


def test_pump_flicker_of_a_gated_state_goes_as_share_squared():
    f = np.array([1e4, 1e6, 1e8])
    idle = np.full(3, 1e-26)
    flicker = 1e-18 / f + 1e-26
    spectra = {"idle": (f, idle), "up": (f, flicker), "both": (f, idle), "dn": (f, idle)}
    shares = {"idle": 0.9, "up": 0.1, "both": 0.0, "dn": 0.0}
    low = noise.pump_noise(f, spectra, shares)[0]
    floor = flicker[-1] - idle[-1]
    assert low == pytest.approx(1e-26 + 0.01 * 1e-22 + 0.09 * floor, rel=1e-6)
    assert low < 0.2 * shares["up"] * flicker[0]


def test_interpolation_refuses_to_extrapolate():
    with pytest.raises(noise.NoiseError):
        noise.interpolate([1e9], [1e4, 1e8], [1.0, 1.0])


# MASH quantization

@pytest.fixture(scope="module")
def mash_phase():
    return noise.mash_sequence(cycles=2 ** 16)


@pytest.mark.parametrize("low, high", [(1e5, 1e6), (1e6, 1e7), (1e7, 7e7)])
def test_mash_spectrum_is_second_order_shaped(mash_phase, low, high):
    # Band powers, because the spread leaves tones that a point-by-point comparison would catch.
    f_ref = 150e6
    f = np.linspace(low, high, 20001)
    measured = np.trapezoid(noise.mash_phase_noise(f, mash_phase, f_ref), f)
    # cumulated MASH 1-1 error: first-order shaped white noise of 1/12 cycle^2
    expected = np.trapezoid((2 * np.pi) ** 2 / 12 * (2 * np.sin(np.pi * f / f_ref)) ** 2 * 2 / f_ref, f)
    assert measured == pytest.approx(expected, rel=0.1)


def test_mash_phase_stays_within_two_cycles(mash_phase):
    assert np.ptp(mash_phase) / (2 * np.pi) < 3
    assert np.std(mash_phase) / (2 * np.pi) == pytest.approx(np.sqrt(1 / 6), rel=0.15)


def test_mash_spectrum_needs_resolution(mash_phase):
    with pytest.raises(noise.NoiseError):
        noise.mash_phase_noise(np.array([1e3]), mash_phase, 150e6)


def test_total_is_root_sum_square_of_sources():
    f = wide_grid()
    levels = {"vco": 1e-14, "pump": 4e-14, "filter": 0.0, "divider_pfd": 1e-15, "mash": 9e-14}
    shaped = {name: np.full(f.size, level) for name, level in levels.items()}
    figures = noise.jitter_by_source(f, shaped, F_OUT)
    for name, level in levels.items():
        expected = np.sqrt(level * (1e8 - 1e4)) / (2 * np.pi * F_OUT) * 1e12
        assert figures[f"rj_{name}_ps"] == pytest.approx(expected, rel=1e-6, abs=1e-12)
    total = np.sqrt(sum(levels.values()) * (1e8 - 1e4)) / (2 * np.pi * F_OUT) * 1e12
    assert figures["rj_ps"] == pytest.approx(total, rel=1e-6)


# pump sources common to every PFD state

def flat(value, f=np.array([1e4, 1e6, 1e8])):
    return f, np.full(f.size, value, dtype=complex)


def test_opposite_transfers_of_equal_duty_cancel():
    _, mean = noise.signed_transfer({"idle": flat(-2.0), "up": flat(2.0)}, {"idle": 0.5, "up": 0.5})
    assert np.abs(mean) == pytest.approx(np.zeros(3), abs=1e-15)


def test_single_state_gives_its_transfer_times_its_duty():
    _, mean = noise.signed_transfer({"idle": flat(-1.5), "up": flat(11.0)}, {"idle": 0.0, "up": 0.25})
    assert mean.real == pytest.approx(np.full(3, 2.75))


def test_signed_transfer_catches_sign_and_factor_of_two():
    duties = {"idle": 0.88, "up": 0.12}
    _, kept = noise.signed_transfer({"idle": flat(-1.5), "up": flat(11.0)}, duties)
    _, flipped = noise.signed_transfer({"idle": flat(1.5), "up": flat(11.0)}, duties)
    _, doubled = noise.signed_transfer({"idle": flat(-3.0), "up": flat(22.0)}, duties)
    assert kept.real == pytest.approx(np.full(3, -1.32 + 1.32), abs=1e-12)
    assert flipped.real == pytest.approx(np.full(3, 1.32 + 1.32))
    assert doubled.real == pytest.approx(2 * kept.real, abs=1e-12)


def test_signed_transfer_needs_every_state_with_a_duty():
    with pytest.raises(noise.NoiseError):
        noise.signed_transfer({"idle": flat(-1.5)}, {"idle": 0.9, "up": 0.1})


def test_common_noise_low_part_and_fold():
    f = np.array([1e4, 1e6, 1e8])
    common = {"ib": (f, np.full(3, 1e-22))}
    duties = {"idle": 0.75, "up": 0.25}
    # A flat source gives <H^2> S whatever the signs: here <H^2> = 0.75 * 1 + 0.25 * 9 = 3.
    balanced = {"ib": {"idle": flat(-1.0), "up": flat(3.0)}}
    assert noise.pump_common_noise(f, common, balanced, duties) == pytest.approx(np.full(3, 3e-22))
    # a common level through a constant transfer is that transfer squared, no fold
    steady = {"ib": {"idle": flat(2.0), "up": flat(2.0)}}
    assert noise.pump_common_noise(f, common, steady, duties) == pytest.approx(np.full(3, 4e-22))


def test_common_noise_low_part_follows_the_source():
    f = np.array([1e4, 1e6, 1e8])
    common = {"ib": (f, np.array([1e-20, 1e-21, 1e-22]))}
    duties = {"idle": 0.5, "up": 0.5}
    transfers = {"ib": {"idle": flat(1.0), "up": flat(3.0)}}
    # <H> = 2 and <H^2> = 5: 4 S(f) plus the fold 1 * S(1e8)
    expected = 4 * common["ib"][1] + 1e-22
    assert noise.pump_common_noise(f, common, transfers, duties) == pytest.approx(expected)
    # idle's sign flipped: <H> = 1 and <H^2> = 5, so S(f) plus the fold 4 S(1e8)
    flipped = {"ib": {"idle": flat(-1.0), "up": flat(3.0)}}
    assert noise.pump_common_noise(f, common, flipped, duties) == pytest.approx(common["ib"][1] + 4e-22)


def test_common_noise_without_transfers_fails():
    f = np.array([1e4, 1e6, 1e8])
    with pytest.raises(noise.NoiseError):
        noise.pump_common_noise(f, {"ib": (f, np.full(3, 1e-22))}, {}, {"idle": 1.0})


# the divider's delay against the modulus history

ALL_PAIRS = [(previous, code) for previous in range(4) for code in range(4)]


@pytest.fixture(scope="module")
def mash_codes():
    return noise.mash_codes(cycles=2 ** 16)


def delay_jitter(delays, spread=True):
    """Jitter (ps) of the delay's own term in the divider's phase through the plan's loop at 1.8 MHz."""
    parameters = plan()
    f = noise.frequency_grid()
    reference, _ = noise.transfers(f, parameters, 80e6, 250e-6, 25.6)
    assert linear_bandwidth(parameters) == pytest.approx(1.8e6, rel=0.02)
    term = noise.mash_sequence(spread=spread, delays=delays) - noise.mash_sequence(spread=spread)
    shaped = np.abs(reference) ** 2 * noise.mash_phase_noise(f, term, parameters.f_ref)
    return noise.integrated_jitter(f, shaped, F_OUT) * 1e12


def linear_bandwidth(parameters):
    from model import linear
    return linear.bandwidth(parameters, 80e6, 250e-6, 25.6)


def test_history_delays_follow_each_pair(mash_codes):
    codes, _ = mash_codes
    table = {pair: (10 * pair[0] + pair[1]) * 1e-12 for pair in ALL_PAIRS}
    delays = noise.history_delays(codes, table)
    assert delays[1:] == pytest.approx((10 * codes[:-1] + codes[1:]) * 1e-12)
    assert delays[0] == delays[1]


def test_history_delays_need_every_pair_used(mash_codes):
    codes, _ = mash_codes
    used = set(zip(codes[:-1].tolist(), codes[1:].tolist()))
    table = {pair: 0.0 for pair in used}
    noise.history_delays(codes, table)
    del table[sorted(used)[0]]
    with pytest.raises(noise.NoiseError):
        noise.history_delays(codes, table)


@pytest.mark.parametrize("table", [{(0, 4): 1e-12}, {(0, 1, 2): 1e-12}, {(0, 1): float("nan")}, {"01": 1e-12}])
def test_garbled_delay_table_fails(mash_codes, table):
    codes, _ = mash_codes
    full = {pair: 0.0 for pair in ALL_PAIRS}
    full.update(table)
    with pytest.raises(noise.NoiseError):
        noise.history_delays(codes, full)


def test_constant_delay_drops_out():
    plain = noise.mash_sequence(cycles=2 ** 12)
    delayed = noise.mash_sequence(cycles=2 ** 12, delays={pair: 35e-12 for pair in ALL_PAIRS})
    assert delayed == pytest.approx(plain, abs=1e-12)


def test_delay_moves_the_phase_by_its_output_cycles():
    codes, error = noise.mash_codes(cycles=2 ** 12)
    delayed = noise.mash_sequence(cycles=2 ** 12, delays={pair: 10e-12 * (pair[1] == 3) for pair in ALL_PAIRS})
    plain = noise.mash_sequence(cycles=2 ** 12)
    step = 2 * np.pi * F_OUT * 10e-12
    expected = step * (codes == 3)
    assert delayed - plain == pytest.approx(expected - np.mean(expected), abs=1e-9)


def test_delay_tied_to_s3_folds_mash_noise_into_the_band():
    # 10 ps at s = 3 adds about 0.55 ps rms, spread on
    assert 0.45 < delay_jitter({pair: 10e-12 * (pair[1] == 3) for pair in ALL_PAIRS}) < 0.65


def test_delay_linear_in_s_adds_almost_nothing():
    # Spread off, 1 ps a step of s is a second-order shaped term far below the loop's band. Spread on, the
    # mean of s follows the profile, and the delay's 32 kHz share is a ps a step times the change of N.
    assert delay_jitter({pair: 1e-12 * pair[1] for pair in ALL_PAIRS}, spread=False) < 0.005
    assert delay_jitter({pair: 1e-12 * pair[1] for pair in ALL_PAIRS}) < 0.05


# the reference

def test_reference_profile_levels():
    density = noise.reference_phase_noise(np.array([1e3, 1e4, 1e7]))
    assert 10 * np.log10(density / 2) == pytest.approx([-120, -140, -155])
    between = noise.reference_phase_noise(np.array([np.sqrt(1e3 * 1e4)]))
    assert 10 * np.log10(between[0] / 2) == pytest.approx(-130)


def test_reference_profile_garbled_or_short_fails():
    with pytest.raises(noise.NoiseError):
        noise.reference_phase_noise(np.array([1e4]), ((1e4, -140.0), (1e3, -120.0)))
    with pytest.raises(noise.NoiseError):
        noise.reference_phase_noise(np.array([10.0]))


def test_reference_floor_through_the_loop_is_n_squared():
    # a -155 dBc/Hz floor through a loop of flat unit transfer: N^2 times the reference's density
    f = wide_grid(1e4, 1e8, 20001)
    profile = ((1e3, -155.0), (1e9, -155.0))
    shaped = 25.6 ** 2 * noise.reference_phase_noise(f, profile)
    expected = np.sqrt(25.6 ** 2 * 2 * 10 ** -15.5 * (1e8 - 1e4)) / (2 * np.pi * F_OUT)
    assert noise.integrated_jitter(f, shaped, F_OUT) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(1.19e-12, rel=0.01)


def test_estimate_without_the_delay_table_fails():
    with pytest.raises(noise.NoiseError, match="delay"):
        noise.jitter_estimate(plan(), {}, 4, 1.2, 6, 300.0)


# the MASH through the pump's measured charge curve

CURVE_ERRORS = 0.55e-9 + np.arange(-0.4e-9, 0.401e-9, 50e-12)
CURVE_CYCLES = 2 ** 16


def line_term(parameters, slope, cycles=CURVE_CYCLES, delays=None, spread=True):
    f = noise.frequency_grid()
    reference, _ = noise.transfers(f, parameters, 80e6, slope, 25.6)
    sequence = noise.mash_sequence(cycles=cycles, delays=delays, spread=spread)
    return noise.integrated_jitter(f, np.abs(reference) ** 2 * noise.mash_phase_noise(f, sequence, parameters.f_ref),
                                   F_OUT) * 1e12


def curve_term(parameters, charges, delays=None, spread=True):
    f = noise.frequency_grid()
    density, outside = noise.mash_curve_noise(f, parameters, 80e6, (CURVE_ERRORS, charges), delays,
                                              cycles=CURVE_CYCLES, spread=spread)
    return noise.integrated_jitter(f, density, F_OUT) * 1e12, outside


def test_straight_curve_gives_the_linear_loops_term():
    parameters = plan()
    term, outside = curve_term(parameters, 250e-6 * (CURVE_ERRORS - 0.55e-9))
    assert term == pytest.approx(line_term(parameters, 250e-6), rel=0.03)
    assert outside == 0


def test_curve_of_twice_the_slope_follows_the_linear_loop_at_twice_the_gain():
    parameters = plan()
    doubled, _ = curve_term(parameters, 500e-6 * (CURVE_ERRORS - 0.55e-9))
    assert doubled == pytest.approx(line_term(parameters, 500e-6), rel=0.03)
    assert abs(doubled / line_term(parameters, 250e-6) - 1) > 0.1


def test_curve_bent_at_short_pulses_folds_the_mash_noise():
    # 20 fC less charge at the shortest lead, fading over 200 ps: about 0.92 to 1.18 ps
    parameters = plan()
    straight = 250e-6 * (CURVE_ERRORS - 0.55e-9)
    bent = straight - 20e-15 * np.clip(1 - (CURVE_ERRORS - 0.15e-9) / 0.2e-9, 0, None)
    assert curve_term(parameters, bent)[0] > 1.2 * curve_term(parameters, straight)[0]


def test_curve_term_counts_the_dividers_delay():
    parameters = plan()
    table = {pair: 10e-12 * (pair[1] == 3) for pair in ALL_PAIRS}
    term, _ = curve_term(parameters, 250e-6 * (CURVE_ERRORS - 0.55e-9), delays=table)
    assert term == pytest.approx(line_term(parameters, 250e-6, delays=table), rel=0.03)
    assert term > 1.1 * line_term(parameters, 250e-6)


@pytest.mark.parametrize("curve", [
    (CURVE_ERRORS, -250e-6 * (CURVE_ERRORS - 0.55e-9)),
    (CURVE_ERRORS, 250e-6 * (CURVE_ERRORS - 1.2e-9)),
    (CURVE_ERRORS[::-1], 250e-6 * (CURVE_ERRORS[::-1] - 0.55e-9)),
    (CURVE_ERRORS[:2], 250e-6 * (CURVE_ERRORS[:2] - 0.55e-9)),
    (CURVE_ERRORS, np.where(CURVE_ERRORS > 0.9e-9, np.nan, 250e-6 * (CURVE_ERRORS - 0.55e-9))),
    (CURVE_ERRORS, "charges"),
])
def test_garbled_or_reversed_curve_fails(curve):
    with pytest.raises(noise.NoiseError):
        noise.charge_curve(curve)


def test_curve_zero_between_points():
    errors = np.array([0.2e-9, 0.4e-9, 0.6e-9])
    assert noise.curve_zero(errors, np.array([-30e-15, -10e-15, 30e-15])) == pytest.approx(0.45e-9)


def test_profile_removal_takes_a_periodic_wave_and_keeps_noise():
    period = noise.SPREAD_PERIOD
    rng = np.random.default_rng(7)
    wave = np.tile(np.sin(2 * np.pi * np.arange(period) / period) * 5.0, 20)
    white = rng.normal(0, 1, wave.size)
    left, gain = noise.without_profile(wave + white)
    assert left.size == wave.size and gain == pytest.approx(20 / 19)
    assert np.var(left) * gain == pytest.approx(1.0, rel=0.03)
    assert np.max(np.abs(noise.without_profile(wave)[0])) < 1e-12
    with pytest.raises(noise.NoiseError):
        noise.without_profile(white[:period + 10])


def test_estimate_without_the_charge_curve_fails():
    with pytest.raises(noise.NoiseError, match="curve"):
        noise.jitter_estimate(plan(), {"divider_delays": {pair: 0.0 for pair in ALL_PAIRS}}, 4, 1.2, 6, 300.0)
