"""Known answers for the block measurements of the model bench (gerspan/model_measure.py)."""

import numpy as np
import pytest

from gerspan import model_measure as mm
from gerspan.spice import ROOT

PERIOD = mm.PERIOD


def test_echo_values_and_garbled_lines():
    log = "noise\nfilter r1_current 1e-05\nfilter c1 1.5e-10\n"
    assert mm.echo_values(log, "filter") == {"r1_current": 1e-5, "c1": 1.5e-10}
    with pytest.raises(mm.MeasurementError):
        mm.echo_values("filter r1_current nan?\n", "filter")
    with pytest.raises(mm.MeasurementError):
        mm.echo_values("nothing here\n", "filter")


def filter_log(r1=10e3, r3=400.0, c1=150e-12, c2=4.5e-12, c3=0.5e-12):
    delta = mm.FILTER_DELTA
    return (f"filter r1_current {2 * delta / r1:.9e}\nfilter r3_current {2 * delta / r3:.9e}\n"
            f"filter c2 {c2:.9e}\nfilter c1 {c1:.9e}\nfilter c3 {c3:.9e}\n")


def test_filter_values_known_and_swapped():
    values = mm.filter_values(filter_log(r1=10.5e3, r3=390.0))
    assert values["r1"] == pytest.approx(10.5e3) and values["r3"] == pytest.approx(390.0)
    assert values["c1"] == pytest.approx(150e-12) and values["c3"] == pytest.approx(0.5e-12)
    # a current of the wrong sign is a source that does not take what R1 carries
    with pytest.raises(mm.MeasurementError):
        mm.filter_values(filter_log(r1=-10e3))
    with pytest.raises(mm.MeasurementError):
        mm.filter_values("filter c1 1e-10\n")


def test_pump_currents_known_and_swapped():
    idle = np.array([-20e-6, -21e-6])
    up = np.array([236e-6, 240e-6])
    down = np.array([-276e-6, -280e-6])
    source, sink, bleed = mm.pump_currents(idle, up, down)
    assert source == pytest.approx([256e-6, 261e-6])
    assert sink == pytest.approx([256e-6, 259e-6])
    assert bleed == pytest.approx([20e-6, 21e-6])
    with pytest.raises(mm.MeasurementError):
        mm.pump_currents(idle, down, up)
    with pytest.raises(mm.MeasurementError):
        mm.pump_currents(-idle, up, down)
    with pytest.raises(mm.MeasurementError):
        mm.pump_currents(idle, up[:1], down)


def test_at_voltage_inside_and_outside():
    assert mm.at_voltage([0.63, 0.82], [1.0, 2.0], 0.725) == pytest.approx(1.5)
    with pytest.raises(mm.MeasurementError):
        mm.at_voltage([0.63, 0.82], [1.0, 2.0], 1.5)


def test_late_threshold_both_sides_and_bad_sweeps():
    assert mm.late_threshold([0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9], [0, 0, 1, 1], +1) == pytest.approx(0.75e-9)
    assert mm.late_threshold([-0.6e-9, -0.75e-9, -0.9e-9], [0, 1, 1], -1) == pytest.approx(-0.675e-9)
    with pytest.raises(mm.MeasurementError):
        mm.late_threshold([0.6e-9, 0.7e-9, 0.8e-9], [0, 1, 0], +1)
    with pytest.raises(mm.MeasurementError):
        mm.late_threshold([0.6e-9, 0.7e-9, 0.8e-9], [0, 0, 0], +1)
    with pytest.raises(mm.MeasurementError):
        mm.late_threshold([0.8e-9, 0.7e-9, 0.6e-9], [0, 0, 1], +1)


def synthetic_pfd(offsets, reset=0.2e-9, widening=0.25e-9, up_current=250e-6, dn_current=250e-6, bleed=30e-6,
                  late_up=1.3e-9, late_dn=-1.1e-9, step=2e-12, bend=None):
    """Waveforms of a tri-state PFD and pump with the given behaviour, one offset a cycle."""
    ref, div = mm.pfd_edges(offsets)
    time = np.arange(0, ref[-1] + PERIOD, step)
    high = lambda start, end: ((time >= start) & (time < end)).astype(float)  # noqa: E731
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    current = np.full_like(time, -bleed)
    late = np.zeros_like(time)
    for r, d, e in zip(ref, div, offsets):
        clear = max(r, d) + reset
        up += high(r, clear)
        dn += high(d, clear)
        # a bend takes bend(e) seconds off the end of the UP current's pulse
        late_end = clear + widening - (bend(e) if bend else 0.0)
        current += up_current * high(r, late_end) - dn_current * high(d, clear)
        if e > late_up or e < late_dn:
            late += high(r + PERIOD / 2, r + PERIOD * 1.5)
    clock = lambda edges: sum(high(edge, edge + PERIOD / 2) for edge in edges)  # noqa: E731
    return time, clock(ref) * 1.2, clock(div) * 1.2, up * 1.2, dn * 1.2, np.clip(late, 0, 1) * 1.2, current


PLAN = mm.pfd_plan(0.55e-9)


def test_pfd_plan_groups():
    offsets = mm.pfd_offsets(PLAN)
    groups = mm.pfd_groups(list(range(len(offsets) - 2)), PLAN)
    # cycle k of pfd_cycles is offset k + 1, so each group maps back onto its own offsets
    for name, group in PLAN:
        if name in ("locked", "late_up", "late_dn"):
            assert [offsets[k + 1] for k in groups[name]] == group
    assert len(groups["late_dn"]) == 8 and groups["late_dn"][-1] == len(offsets) - 3
    with pytest.raises(mm.MeasurementError):
        mm.pfd_groups(list(range(len(offsets) - 3)), PLAN)


def test_pfd_cycles_and_figures_known_answers():
    offsets = mm.pfd_offsets(PLAN)
    waves = synthetic_pfd(offsets)
    cycles = mm.pfd_cycles(*waves, 0.6)
    assert len(cycles) == len(offsets) - 2
    first = mm.pfd_groups(cycles, PLAN)["locked"][0]
    assert first["error"] == pytest.approx(0.15e-9, abs=3e-12)
    assert first["dn"] == pytest.approx(0.2e-9, abs=3e-12)
    assert first["up"] == pytest.approx(0.35e-9, abs=3e-12)
    # net charge of a cycle: Iup (e + reset + widening) - Idn reset - Ibleed T
    expected = 250e-6 * (0.15e-9 + 0.45e-9) - 250e-6 * 0.2e-9 - 30e-6 * PERIOD
    assert first["charge"] == pytest.approx(expected, abs=0.5e-15)

    figures = mm.pfd_figures(cycles, PLAN, 250e-6, 250e-6, 30e-6)
    assert figures["reset_delay"] == pytest.approx(0.2e-9, abs=3e-12)
    assert figures["up_widening"] == pytest.approx(0.25e-9, abs=5e-12)
    assert figures["offset"] == pytest.approx((30e-6 * PERIOD + 50e-15) / 250e-6 - 0.45e-9, abs=5e-12)
    assert figures["slope"] == pytest.approx(250e-6, rel=0.02)
    assert figures["history"] == pytest.approx(0, abs=0.5e-15)
    assert figures["curve_residual"] == pytest.approx(0, abs=0.5e-15)
    errors, charges = figures["curve"]
    assert len(errors) == 17 and errors[0] == pytest.approx(0.15e-9, abs=3e-12)
    assert errors[-1] == pytest.approx(0.95e-9, abs=3e-12)
    assert charges[0] == pytest.approx(expected, abs=0.5e-15)
    assert figures["late_up"] == pytest.approx(1.3e-9, abs=1e-12)
    assert figures["late_dn"] == pytest.approx(-1.125e-9, abs=1e-12)


def test_pfd_figures_read_a_bend_at_short_pulses_in_the_curve_alone():
    # 20 fC less charge at the shortest lead, fading over 200 ps: the curve shows it, the slope near
    # lock hardly does
    offsets = mm.pfd_offsets(PLAN)
    bend = lambda error: 80e-12 * max(0.0, 1 - (error - 0.15e-9) / 0.2e-9)  # noqa: E731
    figures = mm.pfd_figures(mm.pfd_cycles(*synthetic_pfd(offsets, bend=bend), 0.6), PLAN, 250e-6, 250e-6,
                             30e-6)
    assert figures["curve"][1][0] == pytest.approx(250e-6 * (0.6e-9 - 0.2e-9 - 0.08e-9) - 30e-6 * PERIOD,
                                                   abs=0.5e-15)
    assert figures["curve_residual"] > 8e-15
    assert figures["residual"] < 1e-15
    assert figures["slope"] == pytest.approx(250e-6, rel=0.02)


def test_late_at_the_first_dn_point_fails():
    offsets = mm.pfd_offsets(PLAN)
    waves = synthetic_pfd(offsets, late_dn=-0.1e-9)
    with pytest.raises(mm.MeasurementError):
        mm.pfd_figures(mm.pfd_cycles(*waves, 0.6), PLAN, 250e-6, 250e-6, 20e-6)


def test_pfd_figures_follow_a_longer_widening_and_a_stronger_pump():
    offsets = mm.pfd_offsets(PLAN)
    longer = mm.pfd_figures(mm.pfd_cycles(*synthetic_pfd(offsets, widening=0.35e-9), 0.6), PLAN, 250e-6, 250e-6,
                            30e-6)
    assert longer["up_widening"] == pytest.approx(0.35e-9, abs=5e-12)
    # a stronger UP current with a shorter widening: the slope follows, the offset is where the charge
    # crosses zero, and the widening read against the DC current puts the model's own offset there
    stronger = synthetic_pfd(offsets, up_current=350e-6, widening=0.1e-9)
    stronger = mm.pfd_figures(mm.pfd_cycles(*stronger, 0.6), PLAN, 250e-6, 250e-6, 30e-6)
    assert stronger["slope"] == pytest.approx(350e-6, rel=0.02)
    zero = (30e-6 * PERIOD + 250e-6 * 0.2e-9) / 350e-6 - 0.3e-9
    assert stronger["offset"] == pytest.approx(zero, abs=5e-12)
    assert (30e-6 * PERIOD + 250e-6 * 0.2e-9) / 250e-6 - 0.2e-9 - stronger["up_widening"] == pytest.approx(zero, abs=5e-12)


def test_pfd_figures_fail_on_a_reversed_pump_or_no_zero():
    offsets = mm.pfd_offsets(PLAN)
    reversed_pump = synthetic_pfd(offsets, up_current=-250e-6, dn_current=-250e-6)
    with pytest.raises(mm.MeasurementError):
        mm.pfd_figures(mm.pfd_cycles(*reversed_pump, 0.6), PLAN, 250e-6, 250e-6, 20e-6)
    # a bleed so strong that the charge stays below zero over the whole locked range
    with pytest.raises(mm.MeasurementError):
        mm.pfd_figures(mm.pfd_cycles(*synthetic_pfd(offsets, bleed=60e-6), 0.6), PLAN, 250e-6, 250e-6, 60e-6)


def test_charge_line_known_answer_and_factor_two():
    errors = 0.52e-9 + np.linspace(-0.2e-9, 0.2e-9, 5)
    slope, zero, residual = mm.charge_line(errors, 230e-6 * (errors - 0.52e-9))
    assert slope == pytest.approx(230e-6, rel=1e-6) and zero == pytest.approx(0.52e-9, abs=1e-14)
    assert residual == pytest.approx(0, abs=1e-20)
    doubled, _, _ = mm.charge_line(errors, 460e-6 * (errors - 0.52e-9))
    assert doubled == pytest.approx(460e-6, rel=1e-6)
    # one cycle 3 fC off the line shows in the residual
    bent = 230e-6 * (errors - 0.52e-9)
    bent[1] += 3e-15
    assert mm.charge_line(errors, bent)[2] == pytest.approx(2.4e-15, rel=0.01)


def test_charge_line_fails_on_a_swapped_sign_or_garbled_input():
    errors = 0.52e-9 + np.linspace(-0.2e-9, 0.2e-9, 5)
    with pytest.raises(mm.MeasurementError):
        mm.charge_line(errors, -230e-6 * (errors - 0.52e-9))
    # zero outside the range
    with pytest.raises(mm.MeasurementError):
        mm.charge_line(errors, 230e-6 * (errors - 0.9e-9))
    with pytest.raises(mm.MeasurementError):
        mm.charge_line(errors[:4], 230e-6 * (errors - 0.52e-9))
    with pytest.raises(mm.MeasurementError):
        mm.charge_line(errors[:2], 230e-6 * (errors[:2] - 0.52e-9))
    with pytest.raises(mm.MeasurementError):
        mm.charge_line(np.full(5, 0.52e-9), np.linspace(-1e-15, 1e-15, 5))
    with pytest.raises(mm.MeasurementError):
        mm.charge_line(errors, np.array([np.nan, 0, 0, 0, 1e-15]))


def test_pfd_plan_settles_at_the_centre_and_spans_the_locked_range():
    plan = dict(mm.pfd_plan(0.55e-9)[:2])
    assert plan["settle"] == [0.55e-9] * mm.PFD_SETTLE_CYCLES
    locked = plan["locked"]
    assert locked[0::2] == locked[1::2]
    assert min(locked) == pytest.approx(0.15e-9) and max(locked) == pytest.approx(0.95e-9)
    assert np.diff(locked[0::2]) == pytest.approx(np.full(16, mm.CURVE_STEP))
    # a centre whose range would reach the DN side is refused
    with pytest.raises(mm.MeasurementError):
        mm.pfd_plan(0.4e-9)


def test_pfd_figures_fail_on_a_garbled_plan():
    offsets = mm.pfd_offsets(PLAN)
    cycles = mm.pfd_cycles(*synthetic_pfd(offsets), 0.6)
    # the same cycles read against a plan without the locked range, or with an odd one
    unlocked = [(name if name != "locked" else "sweep", group) for name, group in PLAN]
    with pytest.raises(mm.MeasurementError):
        mm.pfd_figures(cycles, unlocked, 250e-6, 250e-6, 20e-6)
    odd = [(name, group[:-1] if name == "locked" else group) for name, group in PLAN]
    odd[-1] = ("end", [mm.PFD_SETTLE, mm.PFD_SETTLE])
    with pytest.raises(mm.MeasurementError):
        mm.pfd_figures(cycles, odd, 250e-6, 250e-6, 20e-6)
    # pairs whose two cycles were run at different errors
    swapped = [(name, group[1:] + group[:1] if name == "locked" else group) for name, group in PLAN]
    with pytest.raises(mm.MeasurementError):
        mm.pfd_figures(mm.pfd_cycles(*synthetic_pfd(mm.pfd_offsets(swapped)), 0.6), swapped, 250e-6, 250e-6, 20e-6)


def test_pfd_cycles_fail_on_a_missing_pulse():
    time, ref, div, up, dn, late, current = synthetic_pfd(mm.pfd_offsets(PLAN))
    dn[(time > mm.PFD_START + 3 * PERIOD - 0.2e-9) & (time < mm.PFD_START + 4 * PERIOD - 0.2e-9)] = 0
    with pytest.raises(mm.MeasurementError):
        mm.pfd_cycles(time, ref, div, up, dn, late, current, 0.6)


def tank(frequency, step=2e-12, stop=None, stop_at=None, chirp=0.0):
    """A tank wave from t = 0 at frequency, which moves by chirp (a fraction) over the run."""
    stop = mm.VCO_STOP if stop is None else stop
    time = np.arange(0, stop, step)
    rate = frequency * (1 + chirp * time / stop)
    wave = np.sin(2 * np.pi * np.cumsum(rate) * step)
    if stop_at is not None:
        wave[time > stop_at] = 0.0
    return time, wave


@pytest.mark.parametrize("frequency", [3.2e9, 3.84e9, 4.4e9, 7.68e9])
def test_settled_frequency_known(frequency):
    assert mm.settled_frequency(*tank(frequency)) == pytest.approx(frequency, rel=2e-4)


def test_settled_frequency_reads_after_the_settling_only():
    # a wave at half the frequency before VCO_SETTLE is not read
    time, wave = tank(3.84e9)
    early = time < mm.VCO_SETTLE - 0.3e-9
    wave[early] = np.sin(2 * np.pi * 1.92e9 * time[early])
    assert mm.settled_frequency(time, wave) == pytest.approx(3.84e9, rel=2e-4)


def test_settled_frequency_fails_when_stopped_short_or_glitching():
    with pytest.raises(mm.MeasurementError):
        mm.settled_frequency(*tank(3.84e9, stop_at=mm.VCO_SETTLE + 0.8e-9))
    with pytest.raises(mm.MeasurementError):
        mm.settled_frequency(*tank(3.84e9, stop=mm.VCO_SETTLE + 1e-9))
    with pytest.raises(mm.MeasurementError):
        mm.settled_frequency(*tank(3.84e9, chirp=0.2))


ENV = {"vdd": 1.2, "vdd33": 3.3, "header": "header.spice", "netlist": "cells.spice", "temp": 27.0}


def _tank_file(path, frequency):
    time, wave = tank(frequency, step=1 / frequency / 50)
    np.savetxt(path, np.column_stack([time, wave]))


def _band_files(folder, band, skip=()):
    folder.mkdir(parents=True, exist_ok=True)
    for tap in mm.TABLE_TAPS:
        if tap not in skip:
            _tank_file(folder / f"vco_{band}_{tap}.dat", 3.5e9 + band * 80e6 + tap * 15e6)


def test_band_frequencies_known_and_falling(tmp_path):
    _band_files(tmp_path, 2)
    measured = mm.band_frequencies(tmp_path, 2)
    assert measured == pytest.approx([3.66e9 + tap * 15e6 for tap in mm.TABLE_TAPS], rel=2e-4)
    # taps written in the wrong order give a falling band, which fails
    (tmp_path / "vco_2_0.dat").rename(tmp_path / "spare.dat")
    (tmp_path / "vco_2_6.dat").rename(tmp_path / "vco_2_0.dat")
    (tmp_path / "spare.dat").rename(tmp_path / "vco_2_6.dat")
    with pytest.raises(mm.MeasurementError):
        mm.band_frequencies(tmp_path, 2)


def test_oscillator_runs_retry_only_the_stopped_band(tmp_path, monkeypatch):
    from gerspan import model_measure
    from gerspan.spice import SimulationError

    usage_lines = "Transient timepoints = 100\nTotal analysis time = 1.5\n"
    calls = []

    def fake_run(deck, folder, name):
        calls.append(name)
        if name.startswith("vco_band"):
            _band_files(folder, 3)
            return usage_lines
        first, last = int(name[-2]), int(name[-1])
        for band in range(first, last + 1):
            _band_files(folder, band, skip=(3,) if band == 3 else ())
        if first == 0:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n" + usage_lines)
            raise SimulationError(f"{name}: Timestep too small")
        return usage_lines

    monkeypatch.setattr(model_measure, "run", fake_run)
    places, retried = model_measure.oscillator_runs(ENV, tmp_path, [])
    assert sorted(calls) == ["vco_01", "vco_23", "vco_45", "vco_67", "vco_band3_retry1"]
    assert retried == [3]
    assert places[3] == tmp_path / "vco_band3_retry1" and places[2] == tmp_path / "vco_23"
    assert places[7] == tmp_path / "vco_67"
    assert model_measure.band_frequencies(places[3], 3)[1] == pytest.approx(3.785e9, rel=2e-4)


def test_oscillator_runs_other_errors_fail(tmp_path, monkeypatch):
    from gerspan import model_measure
    from gerspan.spice import SimulationError

    def fake_run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("Error: no such vector\n")
        raise SimulationError(f"{name}: no such vector")

    monkeypatch.setattr(model_measure, "run", fake_run)
    with pytest.raises(SimulationError):
        model_measure.oscillator_runs(ENV, tmp_path, [])


# Decks of the block measurements
DECK_ENV = {"header": "/models/header.spice", "netlist": "/cells/cells.spice", "vdd": 1.26, "vdd33": 3.465}


def test_pfd_clocks_follow_the_plan(tmp_path):
    plan = mm.pfd_plan(0.5e-9)
    offsets = mm.pfd_offsets(plan)
    stop = mm.write_pfd_clocks(tmp_path, plan)
    ref = [float(line.split()[1]) for line in (tmp_path / "pfd_ref.pwl").read_text().splitlines()]
    div = [float(line.split()[1]) for line in (tmp_path / "pfd_div.pwl").read_text().splitlines()]
    assert len(ref) == len(div) == len(offsets)
    assert ref[0] == pytest.approx(mm.PFD_START)
    assert np.allclose(np.diff(ref), PERIOD, rtol=1e-5)
    # div after ref by each cycle's error, positive when the reference leads
    assert np.allclose(np.array(div) - np.array(ref), offsets, atol=1e-15)
    assert stop == pytest.approx(ref[-1] + PERIOD)
    fields = (tmp_path / "pfd_ref.pwl").read_text().splitlines()[0].split()
    assert fields[0] == "+" and fields[4] == "{vdd}"
    assert float(fields[5]) - float(fields[1]) == pytest.approx(PERIOD / 2, rel=1e-5)


def test_block_decks_fill(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    pfd = mm.pfd_deck(DECK_ENV, 11, 1.23456, mm.pfd_plan(0.5e-9), tmp_path)
    assert ".param code = 11" in pfd and ".param vout = 1.2346" in pfd
    assert ".include pfd_ref.pwl" in pfd and (tmp_path / "pfd_div.pwl").exists()
    pump = mm.pump_deck(DECK_ENV)
    assert ".param tap_first = 0.6300" in pump and ".param tap_last = 1.7710" in pump
    assert ".param tap_step = 0.1900" in pump
    # the supplies as plain numbers, never through numparam
    assert "vvdd vdd 0 1.26" in pump and "vvdd33 vdd33 0 3.465" in pump and "{vdd" not in pump
    assert "vvdd vdd 0 1.26" in pfd and "{vdd" not in pfd
    assert f".param vdelta = {mm.FILTER_DELTA:g}" in mm.filter_deck(DECK_ENV)


def test_pfd_deck_stops_after_the_hand_plan(tmp_path):
    from gerspan import deck
    stop = mm.write_pfd_clocks(tmp_path, mm.pfd_plan(0.55e-9))
    assert float(deck.parameters(deck.path_of("model_pfd").read_text())["tstop"]) == pytest.approx(stop, rel=1e-6)


def test_bands_deck_fills(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = mm.bands_deck(DECK_ENV)
    values = dict(line.split()[1::2] for line in text.splitlines() if line.startswith(".param "))
    assert (values["band_first"], values["band_last"]) == ("0", "7")
    assert (values["tap_first"], values["tap_step"], values["step"]) == ("0.6300", "0.1900", "4.5e-12")
    assert float(values["stop"]) == pytest.approx(mm.VCO_STOP, rel=1e-4)
    # supplies and the prescaler's ramp as plain numbers
    assert "vcore vdd33c 0 dc 3.465" in text and "vvdd vdd 0 dc 1.26" in text and "{supply" not in text
    assert "vprescaler vdd33p 0 pwl(0 0 5e-10 3.465)" in text
    retry = dict(line.split()[1::2] for line in mm.bands_deck(DECK_ENV, 3, 3, 1e-9, 3.5e-12).splitlines()
                 if line.startswith(".param "))
    changed = sorted(name for name in values if values[name] != retry[name])
    assert changed == ["band_first", "band_last", "prescaler_ramp", "step"]
    assert (retry["band_first"], retry["band_last"], retry["step"], retry["prescaler_ramp"]) == ("3", "3", "3.5e-12", "1e-09")


def test_bands_deck_runs_every_tap_and_band():
    text = (ROOT / "benches/model_bands.cir").read_text()
    loops = {line.split()[1]: line.split()[2:] for line in text.splitlines() if line.strip().startswith("foreach")}
    assert loops["band"] == [str(band) for band in mm.BANDS]
    assert loops["tap"] == [str(tap) for tap in mm.TABLE_TAPS]
    assert "wrdata vco_{$band}_{$tap}.dat" in text
