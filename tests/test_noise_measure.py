import pathlib

import numpy as np
import pytest

from gerspan import noise_measure
from gerspan.noise_measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "noise"
FREQ = 3.84e9


# noise output files

def test_spectrum_is_squared():
    f, density = noise_measure.read_spectrum(CASES / "spectrum_good.txt", 3)
    assert f == pytest.approx([1e4, 1e5, 1e6])
    assert density == pytest.approx([4e-22, 1e-22, 25e-24])


@pytest.mark.parametrize("name", ["spectrum_garbled.txt", "spectrum_negative.txt", "spectrum_extra_column.txt",
                                  "no_such_file.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(MeasurementError):
        noise_measure.read_spectrum(CASES / name)


def test_short_spectrum_fails():
    with pytest.raises(MeasurementError):
        noise_measure.read_spectrum(CASES / "spectrum_short.txt", 3)


def test_sweep_point_count():
    assert noise_measure.sweep_points((1e4, 1e8), 3) == 13


def test_echoed_value():
    log = "stage_threshold 0.6225\nstage_output_noise 2.5e-03\n"
    assert noise_measure.echo_value(log, "stage_output_noise") == pytest.approx(2.5e-3)


@pytest.mark.parametrize("log", ["", "stage_output_noise 1e-3\nstage_output_noise 2e-3\n", "stage_output_noise nan\n",
                                 "stage_output_noise onoise_total\n"])
def test_missing_or_bad_echo_fails(log):
    with pytest.raises(MeasurementError):
        noise_measure.echo_value(log, "stage_output_noise")


def test_analysis_cpu_needs_its_line():
    assert noise_measure.analysis_cpu("Total analysis time (seconds) = 2.1\n", "pump") == (0, 2.1)
    with pytest.raises(MeasurementError):
        noise_measure.analysis_cpu("no report here\n", "pump")


def test_bias_noise_is_referred_by_the_dc_gain():
    f = np.array([1e4, 1e6, 1e8])
    supply = np.array([4e-18, 4e-18, 1e-20])
    referred = supply / np.array([200.0, 200.0, 10.0]) ** 2
    _, density = noise_measure.bias_referred((f, supply), (f, referred))
    assert density == pytest.approx(supply / 200.0 ** 2)
    with pytest.raises(MeasurementError):
        noise_measure.bias_referred((f, supply), (f[:2], referred[:2]))


# impulse sensitivity from two kicked runs

def kicked_pair(sensitivity, kicks=24, spacing=6, steps=200, drift=2e-13):
    """Tanks of two runs kicked with either sign, with a common slow frequency drift and a phase step of
    sensitivity(phase) * charge at each kick, reached over one cycle."""
    period = 1 / FREQ
    times = np.asarray(noise_measure.kick_times(period, kicks, spacing))
    time = np.arange(int((times[-1] / period + spacing + 2) * steps)) * period / steps
    base = 2 * np.pi * FREQ * time + 2 * np.pi * FREQ * drift * (time / time[-1]) ** 2 * 40
    tanks = []
    for sign in (1, -1):
        phase = base.copy()
        for moment in times:
            kick_phase = np.interp(moment, time, base) % (2 * np.pi)
            step = sign * sensitivity(kick_phase) * noise_measure.KICK_CHARGE
            phase += step * np.clip((time - moment) / period, 0, 1)
        tanks.append((time, np.sin(phase)))
    return times, tanks


def test_sensitivity_recovers_a_cosine():
    def cosine(phase):
        return 8e11 * np.cos(phase)

    times, (plus, minus) = kicked_pair(cosine)
    period, phases, values = noise_measure.sensitivity(plus, minus, times)
    assert 1 / period == pytest.approx(FREQ, rel=1e-4)
    assert values == pytest.approx(cosine(phases), abs=0.02e12)


def test_sensitivity_sign_follows_the_kick():
    def flat(phase):
        return 5e11

    times, (plus, minus) = kicked_pair(flat)
    _, _, values = noise_measure.sensitivity(plus, minus, times)
    assert np.all(values > 4.8e11) and np.all(values < 5.2e11)
    _, _, swapped = noise_measure.sensitivity(minus, plus, times)
    assert np.all(swapped < -4.8e11)


def test_sensitivity_needs_crossings_after_the_last_kick():
    def flat(phase):
        return 5e11

    times, (plus, minus) = kicked_pair(flat)
    cut = plus[0] < times[-1]
    with pytest.raises(MeasurementError):
        noise_measure.sensitivity((plus[0][cut], plus[1][cut]), (minus[0][cut], minus[1][cut]), times)


def test_kick_phases_cover_the_cycle_once():
    period = 1 / FREQ
    times = np.asarray(noise_measure.kick_times(period, 24, 6, 12))
    fractions = np.sort((times / period) % 1)
    assert fractions == pytest.approx(np.arange(24) / 24, abs=1e-9)


# pushing and stage slew

def test_push_gain_sign_and_size():
    cycles = np.arange(30)
    nominal = cycles / 3.840e9
    pushed = cycles / 3.841e9
    assert noise_measure.push_gain(pushed, nominal, 1e-6) == pytest.approx(1e6 / 1e-6, rel=1e-3)
    assert noise_measure.push_gain(nominal, pushed, 1e-6) == pytest.approx(-1e12, rel=1e-3)


def test_push_gain_needs_settled_cycles():
    cycles = np.arange(12)
    with pytest.raises(MeasurementError):
        noise_measure.push_gain(cycles / 3.841e9, cycles / 3.840e9, 1e-6)


def test_slew_takes_the_slower_edge():
    time = np.linspace(0, 1e-9, 10001)
    voltage = np.interp(time, [0, 0.2e-9, 0.3e-9, 0.6e-9, 0.8e-9, 1e-9], [0, 0, 1.2, 1.2, 0, 0])
    assert noise_measure.slew_at_middle(time, voltage, 1.2) == pytest.approx(1.2 / 0.2e-9, rel=0.01)


def test_slew_needs_one_edge_of_each_kind():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError):
        noise_measure.slew_at_middle(time, np.full(time.size, 1.2), 1.2)


# the tank's load

def test_input_stage_is_cut_from_the_prescaler():
    text = noise_measure.prescaler_input_stage()
    assert text.startswith(".subckt prescaler_input vdd33 vss clkp clkn ib")
    assert "xqfp" in text and "xccn" in text
    assert "prescaler_gated_latch" not in text and "xam " not in text


def test_input_stage_without_followers_fails():
    with pytest.raises(noise_measure.SimulationError):
        noise_measure.prescaler_input_stage(CASES / "prescaler_no_followers.sp")
