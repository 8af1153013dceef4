import numpy as np
import pytest

from gerspan.bias_measure import MeasurementError, noise_density, noise_shares

FREQUENCY = np.logspace(4, 8, 41)


def raw_of(devices):
    """A noise run's vectors from each device's sources, given as power densities against frequency."""
    raw = {"frequency": FREQUENCY.copy()}
    total = np.zeros_like(FREQUENCY)
    for path, sources in devices.items():
        name = f"onoise_n.{path}"
        power = sum(sources.values())
        raw[name] = np.sqrt(power)
        for kind, value in sources.items():
            raw[f"{name}_{kind}"] = np.sqrt(value)
        total = total + power
    raw["onoise_spectrum"] = np.sqrt(total)
    return raw


def white_and_flicker():
    """4 pA/sqrt(Hz) of channel noise in the amplifier and 3 pA/sqrt(Hz) at 1 MHz of flicker at the output."""
    return raw_of({
        "xbias.xinput_a.nsg13_hv_pmos": {"idid": np.full(FREQUENCY.size, 16e-24),
                                         "flicker": np.zeros(FREQUENCY.size)},
        "xbias.xout_vco.nsg13_hv_pmos": {"idid": np.zeros(FREQUENCY.size), "flicker": 9e-24 * 1e6 / FREQUENCY},
    })


# density

def test_density_at_known_frequencies():
    raw = white_and_flicker()
    assert noise_density(raw, 1e6) == pytest.approx(5e-12, rel=1e-6)
    assert noise_density(raw, 1e5) == pytest.approx(np.sqrt(16e-24 + 90e-24), rel=1e-6)
    assert noise_density(raw, 1e7) == pytest.approx(np.sqrt(16e-24 + 0.9e-24), rel=1e-6)


def test_density_between_points_is_read_log_log():
    raw = white_and_flicker()
    at = 2e6
    assert noise_density(raw, at) == pytest.approx(np.sqrt(16e-24 + 9e-24 / 2), rel=1e-3)


def test_density_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        noise_density(white_and_flicker(), 2e8)
    with pytest.raises(MeasurementError):
        noise_density(white_and_flicker(), 5e3)


# shares

def test_shares_by_device_and_kind():
    devices, kinds = noise_shares(white_and_flicker(), 1e6)
    assert list(devices) == ["xbias.xinput_a.nsg13_hv_pmos", "xbias.xout_vco.nsg13_hv_pmos"]
    assert devices["xbias.xinput_a.nsg13_hv_pmos"] == pytest.approx(0.64, rel=1e-6)
    assert devices["xbias.xout_vco.nsg13_hv_pmos"] == pytest.approx(0.36, rel=1e-6)
    assert kinds == pytest.approx({"idid": 0.64, "flicker": 0.36}, rel=1e-6)


def test_largest_comes_first_in_either_order():
    low_first = raw_of({"xbias.a.m": {"idid": np.full(FREQUENCY.size, 1e-24)},
                        "xbias.b.m": {"idid": np.full(FREQUENCY.size, 3e-24)}})
    high_first = raw_of({"xbias.b.m": {"idid": np.full(FREQUENCY.size, 3e-24)},
                         "xbias.a.m": {"idid": np.full(FREQUENCY.size, 1e-24)}})
    for raw in (low_first, high_first):
        devices, _ = noise_shares(raw, 1e6)
        assert list(devices) == ["xbias.b.m", "xbias.a.m"]
        assert devices["xbias.b.m"] == pytest.approx(0.75)


def test_flicker_share_falls_with_frequency():
    _, low = noise_shares(white_and_flicker(), 1e5)
    _, high = noise_shares(white_and_flicker(), 1e7)
    assert low["flicker"] == pytest.approx(90 / 106, rel=1e-6)
    assert high["flicker"] == pytest.approx(0.9 / 16.9, rel=1e-6)


def test_devices_that_do_not_add_up_fail():
    raw = white_and_flicker()
    raw["onoise_spectrum"] = raw["onoise_spectrum"] * 2
    with pytest.raises(MeasurementError):
        noise_shares(raw, 1e6)


# missing or garbled runs

@pytest.mark.parametrize("name", ["frequency", "onoise_spectrum"])
def test_missing_vector_fails(name):
    raw = white_and_flicker()
    del raw[name]
    with pytest.raises(MeasurementError):
        noise_density(raw, 1e6)
    with pytest.raises(MeasurementError):
        noise_shares(raw, 1e6)


def test_no_device_vectors_fails():
    raw = {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.size, 1e-12)}
    with pytest.raises(MeasurementError):
        noise_shares(raw, 1e6)


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "falling"])
def test_garbled_run_fails(garble):
    raw = white_and_flicker()
    if garble == "nan":
        raw["onoise_spectrum"][5] = np.nan
    elif garble == "negative":
        raw["onoise_n.xbias.xinput_a.nsg13_hv_pmos"][3] = -1e-12
    elif garble == "short":
        raw["onoise_n.xbias.xout_vco.nsg13_hv_pmos"] = raw["onoise_n.xbias.xout_vco.nsg13_hv_pmos"][:-1]
    else:
        raw["frequency"] = raw["frequency"][::-1].copy()
    with pytest.raises(MeasurementError):
        noise_shares(raw, 1e6)
    with pytest.raises(MeasurementError):
        noise_density(raw, 1e6)
