"""The oscillator's description at one band, from points and an operating log written here."""

import pathlib

import pytest

from gerspan import oscillator
from gerspan.spice import SimulationError
from gerspan.vco_measure import MeasurementError

KVCO = 85e6


def line(v, f0=3.84e9, kvco=KVCO):
    return f0 + kvco * (v - 1.2)


def results(band=4, temp=27.0, curve=line, points=oscillator.POINTS):
    return [{"band": band, "vtune": v, "freq": curve(v), "temp": temp} for v in points]


def operating_log(cin=(1.5e-12, 1.0e-12, 0.7e-12), points=oscillator.CIN_POINTS):
    text = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "tank_dc 2.4", "tap_low 1.1",
            "tap_high 2.9"]
    text += [f"cin {v} {c:.6e}" for v, c in zip(points, cin)]
    return "\n".join(text) + "\n"


def test_known_line():
    description = oscillator.Description(4, 27.0, results(), operating_log())
    assert [v for v, _ in description.points] == list(oscillator.POINTS)
    assert description.frequency(1.3) == pytest.approx(line(1.3))
    assert description.gain(1.3) == pytest.approx(KVCO)
    assert description.gain(1.2) == pytest.approx(KVCO)
    assert description.vtune_for(3.85e9) == pytest.approx(1.2 + 10e6 / KVCO)
    # the load is read between the three capacitance points
    assert description.load(0.85) == pytest.approx(1.25e-12)
    assert description.load(1.55) == pytest.approx(0.85e-12)
    assert (description.tank_dc, description.tap_low, description.tap_high) == (2.4, 1.1, 2.9)


def test_gain_of_the_segment_that_holds_vtune():
    # 70 MHz/V below 1.2 V and 100 above, so the segments each side of the lock point differ
    def bent(v):
        return 3.84e9 + (70e6 if v < 1.2 else 100e6) * (v - 1.2)

    description = oscillator.Description(4, 27.0, results(curve=bent), operating_log())
    assert description.gain(1.3) == pytest.approx(100e6)
    assert description.gain(1.0) == pytest.approx(70e6)
    assert description.gain(1.2) == pytest.approx(85e6)


def test_factor_of_two_and_other_band():
    doubled = oscillator.Description(4, 27.0, results(curve=lambda v: line(v, kvco=2 * KVCO)), operating_log())
    assert doubled.gain(1.3) == pytest.approx(2 * KVCO)
    # only the asked band's points are taken
    mixed = results(band=3, curve=lambda v: line(v, kvco=2 * KVCO)) + results(band=4)
    assert oscillator.Description(4, 27.0, mixed, operating_log()).gain(1.3) == pytest.approx(KVCO)


def test_points_in_any_order():
    description = oscillator.Description(4, 27.0, results()[::-1], operating_log())
    assert description.frequency(0.6) == pytest.approx(line(0.6))


def test_falling_frequency_fails():
    with pytest.raises(MeasurementError):
        oscillator.Description(4, 27.0, results(curve=lambda v: line(v, kvco=-KVCO)), operating_log())


def test_missing_repeated_or_other_temperature_points_fail():
    with pytest.raises(MeasurementError):
        oscillator.Description(4, 27.0, results()[:-1], operating_log())
    with pytest.raises(MeasurementError):
        oscillator.Description(4, 27.0, results() + results()[:1], operating_log())
    with pytest.raises(MeasurementError):
        oscillator.Description(4, 27.0, results(temp=125.0), operating_log())
    nan = results()
    nan[2]["freq"] = float("nan")
    with pytest.raises(MeasurementError):
        oscillator.Description(4, 27.0, nan, operating_log())


def test_outside_the_range_fails():
    description = oscillator.Description(4, 27.0, results(), operating_log())
    for read in (description.frequency, description.gain, description.load):
        with pytest.raises(MeasurementError):
            read(1.95)
    # a target beyond the band gives a voltage beyond the range
    assert description.vtune_for(line(2.1)) == pytest.approx(2.1)


def test_garbled_operating_log_fails():
    with pytest.raises(SimulationError):
        oscillator.Description(4, 27.0, results(), operating_log(points=(0.5, 1.2, 1.8)))
    with pytest.raises(SimulationError):
        oscillator.Description(4, 27.0, results(), operating_log(cin=(1.5e-12, -1.0e-12, 0.7e-12)))
    with pytest.raises(SimulationError):
        oscillator.Description(4, 27.0, results(), operating_log().replace("tank_dc 2.4", "tank_dc ?"))
    with pytest.raises(SimulationError):
        oscillator.Description(4, 27.0, results(), "tank_dc 2.4\n")


def test_describe_runs_only_the_missing_points(tmp_path, monkeypatch):
    asked = []

    def point(env, folder, name, band, vtune, temp):
        asked.append((band, vtune))
        return {"band": band, "vtune": vtune, "freq": line(vtune), "temp": temp}

    monkeypatch.setattr(oscillator, "point", point)
    monkeypatch.setattr(oscillator, "run", lambda deck, folder, name: operating_log())
    monkeypatch.setattr(oscillator, "operating_deck", lambda env: "")
    env = {"dir": pathlib.Path(tmp_path), "temp": 27.0}
    known = results(points=oscillator.REACH_POINTS)
    description = oscillator.describe(env, 4, "lock", known)
    assert sorted(asked) == [(4, v) for v in oscillator.GAIN_POINTS]
    assert description.gain(1.3) == pytest.approx(KVCO)

    # points of another temperature are not reused, and an operating log at another one fails
    asked.clear()
    oscillator.describe(env, 4, "lock", results(temp=125.0), operating_log())
    assert sorted(asked) == [(4, v) for v in oscillator.POINTS]
    monkeypatch.setattr(oscillator, "run", lambda deck, folder, name: operating_log().replace("TEMP = 27", "TEMP = 125"))
    with pytest.raises(SimulationError):
        oscillator.describe(env, 4, "lock")


def test_beside_keeps_order_and_the_callers_place_in_the_slots(monkeypatch):
    from gerspan import spice
    slots = spice.RunSlots(2)
    monkeypatch.setattr(spice, "SLOTS", slots)
    seen = lambda: getattr(slots.background, "on", False)  # noqa: E731
    slots.background.on = True
    assert oscillator.beside(lambda: 1, seen, lambda: 3) == [1, True, 3]
    slots.background.on = False
    assert oscillator.beside(seen, seen) == [False, False]


def test_beside_passes_a_failure_on():
    def stopped():
        raise SimulationError("stopped")

    with pytest.raises(SimulationError):
        oscillator.beside(lambda: 1, stopped)
