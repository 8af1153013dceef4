"""The bias, cp, pump and vco benches fill their decks, without ngspice."""

import re
import sys

import numpy as np
import pytest

from gerspan.spice import ROOT, SimulationError

sys.path.insert(0, str(ROOT / "benches"))
import bias  # noqa: E402
import cp  # noqa: E402
import pump  # noqa: E402
import vco  # noqa: E402

ENV = {"header": "/models/header.spice", "netlist": "/cells/cells.spice", "vdd": 1.2, "vdd33": 3.3, "temp": 27.0}


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")


def params(text):
    return dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.MULTILINE))


def lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


# bias

def test_release_and_ramp_runs():
    release = params(bias.startup_deck(ENV, 1.2, bias.RELEASE))
    assert (release["pd_level"], release["release"]) == ("1.2", "1.6e-06")
    ramp = params(bias.startup_deck(ENV, 0, bias.STOP))
    assert (ramp["pd_level"], ramp["release"]) == ("0", "3.6e-06")


def test_start_up_currents_in_wrdata_order():
    (wrdata,) = lines(bias.startup_deck(ENV, 1.2, bias.RELEASE), "wrdata")
    assert wrdata.split()[2:7] == [f"i(vm_{name})" for name in bias.OUTPUTS]


def test_bias_noise_deck_writes_each_output_sensing_its_own_load():
    text = bias.noise_deck(ENV)
    written = [line.split()[1] for line in lines(text, "write ")]
    assert written == [f"bias_noise_{name}.raw" for name in bias.NOISE_OUTPUTS]
    for name in bias.NOISE_OUTPUTS:
        (sense,) = lines(text, f"hsense_{name} ")
        assert sense.split()[3] == f"vm_{name}"
        assert f"noise v(sense_{name}) iprobe_{name} " in text


# cp

def test_static_deck_writes_every_code_and_state():
    written = [line.split()[1] for line in lines(cp.static_deck(ENV), "wrdata")]
    assert written == [f"static_{code}_{state}.dat" for code in (cp.DEFAULT_CODE, 0, 15) for state in ("idle", "up", "dn")]


def test_static_sweep_steps_over_the_three_points():
    values = params(cp.static_deck(ENV))
    assert [float(values[name]) for name in ("out_start", "out_stop", "out_step")] == pytest.approx([0.5, 1.9, 0.7])


def test_kick_deck_takes_times_to_six_digits():
    values = params(cp.kick_deck(ENV, 7.5234567e-10))
    assert values["period"] == "6.66667e-09"
    assert values["stop"] == "9.63333e-08"
    # the UP pulse's flat top, up_width less the edge, keeps six digits
    assert float(values["up_width"]) - float(values["edge"]) == pytest.approx(7.22346e-10, abs=1e-21)
    assert values["tap_voltage"] == "1.2"


def test_kick_deck_presets_tap_three():
    text = cp.kick_deck(ENV, 7.5e-10)
    levels = [line.split()[3] for line in lines(text, "vpre") if not line.startswith("vpre_en")]
    assert levels == ["{vdd}", "{vdd}", "0"]
    assert cp.KICK_TAP == 3


def test_balance_deck_forces_out_at_the_tap():
    assert params(cp.balance_deck(ENV, 1.19553456))["out_voltage"] == "1.19553"


# pump

def test_pwl_points_of_two_edges():
    text = pump.pwl_points([2e-9, 8e-9], 1e-9, 12e-9)
    assert text == ("+ 0 0 2.000000e-09 0 2.100000e-09 {vdd} 3.000000e-09 {vdd} 3.100000e-09 0 8.000000e-09 0 "
                    "8.100000e-09 {vdd} 9.000000e-09 {vdd}\n"
                    "+ 9.100000e-09 0 1.200000e-08 0\n")


def test_pwl_points_end_at_the_last_fall():
    text = pump.pwl_points([2e-9], 1e-9, 3.1e-9)
    assert text.split()[-2:] == ["3.100000e-09", "0"]
    assert text.count("+") == 1


@pytest.mark.parametrize("band, bits", [(1, ("1", "0", "0")), (4, ("0", "0", "1")), (6, ("0", "1", "1"))])
def test_oscillator_band_bits(band, bits):
    values = params(pump.vco_deck(ENV, band, 1.2, False))
    assert (values["band0"], values["band1"], values["band2"]) == bits
    assert values["with_cin"] == "0"


def test_lock_deck_varactor_side():
    # 1.28 pF at 1.5 fF/um^2 is a MIM 29.21 um on a side
    values = params(pump.pump_deck(ENV, 1.28768, (1.28e-12, 1.5e-15), 8.8e-8))
    assert float(values["varactor_side"]) == pytest.approx(29.21e-6, rel=1e-9)
    assert values["vstart"] == "1.2877"


def test_seed_line_from_print_all():
    log_text = "\n".join([f"xbias.n{index} = {0.1 * index:e}" for index in range(22)]
                         + ["ib_cp = 8.5e-01", "xbias.xq1.t = 3.0e+01", "vaux#branch = -2.1e-04", "pd = 0.0e+00"])
    line = pump.seed_line(log_text)
    assert line.startswith(".nodeset v(xbias.n0)=0 v(xbias.n1)=0.1 ")
    assert "v(ib_cp)=0.85" in line
    assert "xq1.t" not in line and "branch" not in line and "v(pd)" not in line


def test_seed_line_fails_without_the_bias_nodes():
    with pytest.raises(SimulationError, match="bias nodes"):
        pump.seed_line("ib_cp = 8.5e-01\n")


# vco

@pytest.mark.parametrize("band, bits", [(3, ("1", "1", "0")), (5, ("1", "0", "1"))])
def test_transient_band_bits_and_temperature(band, bits):
    values = params(vco.transient_deck(ENV, band, 0.675, -40.0))
    assert (values["band0"], values["band1"], values["band2"]) == bits
    assert (values["vtune"], values["temperature"]) == ("0.675", "-40")


def test_transient_vectors_match_the_columns():
    (wrdata,) = lines(vco.transient_deck(ENV, 0, 1.2, 27.0), "wrdata")
    vectors = wrdata.split()[2:]
    assert len(vectors) == len(vco.COLUMNS)
    assert vectors[:2] == ["v(outp)", "v(outn)"]
    assert vectors[-1] == f"v(xvco.g{vco.GATES[-1][1:]})"


def test_retry_changes_ramp_and_kick_only():
    plain = params(vco.transient_deck(ENV, 2, 1.9, 125.0))
    retry = params(vco.transient_deck(ENV, 2, 1.9, 125.0, 3.8e-3, 1e-9))
    changed = sorted(name for name in plain if plain[name] != retry[name])
    assert changed == ["kick", "prescaler_ramp"]
    assert (retry["kick"], retry["prescaler_ramp"]) == ("0.0038", "1e-09")


def test_operating_capacitance_points():
    values = params(vco.operating_deck(ENV))
    assert np.array([float(values[name]) for name in ("low", "centre", "high")]) == pytest.approx(vco.CIN_POINTS)


def test_startup_deck_drops_pre_en_after_bias_wait_search_and_preset():
    values = params(vco.startup_deck(ENV))
    # 100 + 3 x 256 + 30 reference cycles after pd falls
    assert float(values["pre_end"]) - float(values["release"]) == pytest.approx(898 / 150e6, rel=1e-6)
    assert float(values["stop"]) > float(values["pre_end"])
    (wrdata, final) = lines(vco.startup_deck(ENV), "wrdata")
    assert len(wrdata.split()[2:]) == len(vco.STARTUP_COLUMNS) == len(final.split()[2:])


def test_pulled_transient_only_changes_the_ladder_current():
    plain = params(vco.transient_deck(ENV, 4, 1.2, 27.0))
    pulled = params(vco.transient_deck(ENV, 4, 1.2, 27.0, ladder_pull=vco.LADDER_PULL))
    assert sorted(name for name in plain if plain[name] != pulled[name]) == ["ladder_pull"]
    assert float(pulled["ladder_pull"]) == pytest.approx(2e-6)


def test_final_values_need_one_row(tmp_path):
    path = tmp_path / "final.txt"
    path.write_text(" 0 1.5 0 2.5\n")
    assert vco.final_values(path, ["a", "b"]) == {"a": 1.5, "b": 2.5}
    path.write_text(" 0 1.5 0 2.5\n 1 1.5 1 2.5\n")
    with pytest.raises(SimulationError):
        vco.final_values(path, ["a", "b"])
    with pytest.raises(SimulationError):
        vco.final_values(tmp_path / "none.txt", ["a", "b"])
