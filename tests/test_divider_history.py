import numpy as np
import pytest

from gerspan import divider_history
from gerspan.divider_measure import MeasureError, edge_delays, history_delays

PERIOD = 1 / 3.84e9


def lfsr(count, every_state=True):
    """s of successive periods from the bench's 4-bit LFSR, s0 from its first stage and s1 from its third.

    With every_state the all-zero state is let in after 0001, as in the decks, so that 16 periods hold
    every (previous s, s) pair.
    """
    state = [1, 0, 0, 0]
    values = []
    for _ in range(count):
        values.append(state[0] + 2 * state[2])
        feedback = state[2] ^ state[3]
        if every_state:
            feedback ^= int(not (state[0] or state[1] or state[2]))
        state = [feedback] + state[:3]
    return np.array(values)


def record(s_values, delay, base=0.4 * PERIOD, start=7):
    """Input edges and div edges for periods whose s ends at each div edge, with delay(previous, s)
    added to the div edge that ends a period of s after one of previous."""
    s_values = np.asarray(s_values)
    ideal = start + np.concatenate([[0], np.cumsum(24 + s_values[1:])])
    clock_edges = np.arange(ideal[-1] + 40) * PERIOD
    extra = [0.0] + [delay(int(s_values[k - 1]), int(s_values[k])) for k in range(1, s_values.size)]
    return clock_edges, ideal * PERIOD + base + np.array(extra)


def test_sequence_covers_every_history():
    s_values = lfsr(17)
    assert len({(int(a), int(b)) for a, b in zip(s_values[:-1], s_values[1:])}) == 16


def test_delay_tied_to_one_history():
    s_values = lfsr(40)
    result = history_delays(*record(s_values, lambda before, after: 10e-12 if (before, after) == (1, 3) else 0.0),
                            s_values)
    assert result["missing"] == []
    assert result["spread"] == pytest.approx(10e-12, abs=1e-15)
    assert result["delays"][(1, 3)] == pytest.approx(10e-12 * 15 / 16, abs=1e-15)
    assert result["delays"][(3, 1)] == pytest.approx(-10e-12 / 16, abs=1e-15)
    assert result["residual_rms"] < 1e-15


def test_delay_linear_in_s():
    s_values = lfsr(40)
    result = history_delays(*record(s_values, lambda before, after: -6e-12 * after), s_values)
    for (before, after), value in result["delays"].items():
        assert value == pytest.approx(-6e-12 * (after - 1.5), abs=1e-15)
    assert result["spread"] == pytest.approx(18e-12, abs=1e-15)


def test_spread_in_either_order():
    s_values = lfsr(20)
    for high, low in (((1, 3), (2, 0)), ((2, 0), (1, 3))):
        def delay(before, after):
            return {high: 12e-12, low: -5e-12}.get((before, after), 0.0)
        result = history_delays(*record(s_values, delay), s_values)
        assert result["spread"] == pytest.approx(17e-12, abs=1e-15)
        assert result["delays"][high] - result["delays"][low] == pytest.approx(17e-12, abs=1e-15)


def test_delay_past_an_input_edge_does_not_wrap():
    s_values = lfsr(20)
    result = history_delays(*record(s_values, lambda before, after: 0.3 * PERIOD * (after == 3), base=0.9 * PERIOD),
                            s_values)
    assert result["spread"] == pytest.approx(0.3 * PERIOD, abs=1e-15)


def test_missing_history_is_reported():
    s_values = lfsr(30, every_state=False)
    result = history_delays(*record(s_values, lambda before, after: 3e-12 * before), s_values)
    assert result["missing"] == [(0, 0)]
    assert (0, 0) not in result["delays"]
    assert len(result["delays"]) == 15


def test_s_of_the_starting_edge_is_caught():
    s_values = lfsr(20)
    clock_edges, div_edges = record(s_values, lambda before, after: 0.0)
    with pytest.raises(MeasureError):
        history_delays(clock_edges, div_edges, np.roll(s_values, -1))
    with pytest.raises(MeasureError):
        history_delays(clock_edges, div_edges, s_values[::-1])


def test_miscounted_period_raises():
    s_values = lfsr(20)
    clock_edges, div_edges = record(s_values, lambda before, after: 0.0)
    div_edges[9:] += PERIOD
    with pytest.raises(MeasureError):
        history_delays(clock_edges, div_edges, s_values)


def test_garbled_input_raises():
    s_values = lfsr(20)
    clock_edges, div_edges = record(s_values, lambda before, after: 0.0)
    with pytest.raises(MeasureError):
        history_delays(clock_edges, div_edges, s_values[:-1])
    with pytest.raises(MeasureError):
        history_delays(clock_edges, div_edges, np.where(s_values == 3, 4, s_values))
    with pytest.raises(MeasureError):
        history_delays(clock_edges, div_edges[::-1], s_values)
    with pytest.raises(MeasureError):
        history_delays(clock_edges[:100], div_edges, s_values)
    with pytest.raises(MeasureError):
        history_delays(clock_edges, div_edges[:2], s_values[:2])
    bad = div_edges.copy()
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        history_delays(clock_edges, bad, s_values)


def test_edge_delays_known_answer():
    clock_edges = np.arange(100) * PERIOD
    div_edges = np.array([3.25, 28.25, 52.5, 78.2]) * PERIOD
    delays = edge_delays(clock_edges, div_edges, [25, 24, 26])
    assert np.allclose(delays / PERIOD, [0.25, 0.25, 0.5, 0.2])


def waveforms(s_values, delay, step=PERIOD / 40):
    """clock, div, s0 and s1 as the clocked deck writes them: s_values[k] is loaded at div edge k for the
    period that starts there, s steps to the next value about half a period after that edge, and the
    div edge that ends a period of s after one of previous comes delay(previous, s) late."""
    ideal = 5 + np.concatenate([[0], np.cumsum(24 + np.asarray(s_values))])
    history = [0.0, 0.0] + [delay(int(s_values[k - 2]), int(s_values[k - 1])) for k in range(2, len(ideal))]
    edges = (ideal + 0.3) * PERIOD + np.array(history)
    time = np.arange(0, (ideal[-1] + 10) * PERIOD, step)
    data = {"time": time, "clock": np.sin(2 * np.pi * time / PERIOD), "div": np.zeros_like(time),
            "s0": np.zeros_like(time), "s1": np.zeros_like(time)}
    for k, edge in enumerate(edges):
        rise = np.clip((time - edge) / 30e-12 + 0.5, 0, 1)
        pulse = np.minimum(rise, np.clip((edge + 8 * PERIOD - time) / 30e-12, 0, 1))
        data["div"] = np.maximum(data["div"], 1.2 * pulse)
        value = s_values[min(k + 1, len(s_values) - 1)]
        later = time >= edge + 12 * PERIOD
        data["s0"][later] = 1.2 * (value & 1)
        data["s1"][later] = 1.2 * (value >> 1)
    before = time < edges[0] + 12 * PERIOD
    data["s0"][before], data["s1"][before] = 1.2 * (s_values[0] & 1), 1.2 * (s_values[0] >> 1)
    return data


def test_record_ties_the_delay_to_the_period_it_ends():
    s_values = lfsr(22)
    data = waveforms(s_values, lambda before, after: -18e-12 * (after == 3) - 8e-12 * (before == 3))
    counts = divider_history.judged(data, 1.2)
    assert counts["errors"] == 0
    table = divider_history.delays_of(data, counts)
    assert table["missing"] == []
    assert table["delays"][(0, 3)] - table["delays"][(0, 1)] == pytest.approx(-18e-12, abs=0.5e-12)
    assert table["delays"][(3, 0)] - table["delays"][(1, 0)] == pytest.approx(-8e-12, abs=0.5e-12)
    assert table["spread"] == pytest.approx(26e-12, abs=0.5e-12)


class Tank:
    """Short tank runs of a made-up oscillator: 80 MHz a band, 85 MHz/V."""

    def __init__(self, low):
        self.low = low
        self.runs = []

    def __call__(self, env, folder, band, vtune):
        self.runs.append((band, vtune))
        return self.low + 80e6 * band + 85e6 * (vtune - 1.2), (1000, 10.0)


@pytest.mark.parametrize("low, band", [(3.52e9, 4), (3.38e9, 6), (3.76e9, 1), (3.86e9, 0)])
def test_lock_point_search(monkeypatch, tmp_path, low, band):
    tank = Tank(low)
    monkeypatch.setattr(divider_history, "tank_frequency", tank)
    found, vtune, (steps, cpu) = divider_history.lock_point({}, tmp_path)
    assert found == band
    assert low + 80e6 * band + 85e6 * (vtune - 1.2) == pytest.approx(3.84e9, rel=1e-9)
    assert steps == 1000 * len(tank.runs) and len(set(tank.runs)) == len(tank.runs)


def test_lock_point_out_of_reach_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(divider_history, "tank_frequency", Tank(3.0e9))
    with pytest.raises(MeasureError):
        divider_history.lock_point({}, tmp_path)


def fake_runs(monkeypatch, s_values, frequency=3.841e9):
    monkeypatch.setattr(divider_history, "tank",
                        lambda env, folder, band, vtune, name: (0.24, 2.89, frequency, (3000, 40.0)))
    monkeypatch.setattr(divider_history, "power_up",
                        lambda env, folder, level, frequency, name: (folder / "startup.ic", (3300, 45.0)))
    data = waveforms(s_values, lambda before, after: -20e-12 * (after == 3))
    monkeypatch.setattr(divider_history, "clocked", lambda *arguments: (data, (25000, 400.0)))


def test_measure_gives_every_history(monkeypatch, tmp_path):
    fake_runs(monkeypatch, lfsr(20))
    result = divider_history.measure({"vdd": 1.2}, tmp_path, 4, 1.31)
    assert sorted(result) == ["cpu", "delays", "spread", "steps"]
    assert len(result["delays"]) == 16
    assert result["spread"] == pytest.approx(20e-12, abs=0.5e-12)
    assert result["delays"][(2, 3)] < -14e-12 < 4e-12 < result["delays"][(3, 0)]
    assert result["steps"] == 31300 and result["cpu"] == pytest.approx(485.0)


def test_measure_refuses_a_missing_history(monkeypatch, tmp_path):
    fake_runs(monkeypatch, lfsr(20, every_state=False))
    with pytest.raises(MeasureError):
        divider_history.measure({"vdd": 1.2}, tmp_path, 4, 1.31)


def test_measure_refuses_a_tank_off_the_lock_point(monkeypatch, tmp_path):
    fake_runs(monkeypatch, lfsr(20), frequency=3.76e9)
    with pytest.raises(MeasureError):
        divider_history.measure({"vdd": 1.2}, tmp_path, 3, 1.31)


def test_report_prints_only_the_histories_present(capsys):
    s_values = lfsr(30, every_state=False)
    divider_history.report(history_delays(*record(s_values, lambda before, after: 3e-12 * before), s_values), "_lock")
    out, err = capsys.readouterr()
    assert "delay_lock_s00_ps" not in out and "delay_lock_s01_ps" in out
    assert "delay_histories_lock = 15" in out and "delay_spread_lock_ps = 9" in out
    assert "absent" in err and "(0, 0)" in err
