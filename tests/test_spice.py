"""Reading an ngspice run's own step and CPU report, the phase-error file the lock plot reads, and the
corner settings of a run by hand."""

import numpy as np
import pytest

from gerspan.spice import ROOT, SimulationError, corner_env, read_raw, usage, write_phase_error

REPORT = """Total elapsed time (seconds) = 939.837
Total iterations = 103242
Transient timepoints = 28206
Accepted timepoints = 25032
Total analysis time (seconds) = 937.436
Transient analysis time = 907.37
"""


def test_usage_reads_steps_and_cpu():
    assert usage(REPORT, "run") == (28206, pytest.approx(937.436))


def test_usage_does_not_take_accepted_points_or_transient_time():
    steps, cpu = usage(REPORT, "run")
    assert steps != 25032 and cpu != pytest.approx(907.37)


@pytest.mark.parametrize("drop", ["Transient timepoints", "Total analysis time"])
def test_usage_missing_line_fails(drop):
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(drop))
    with pytest.raises(SimulationError):
        usage(text, "run")


def test_usage_garbled_number_fails():
    with pytest.raises(SimulationError):
        usage(REPORT.replace("28206", "28 2o6"), "run")


def raw_bytes(names, rows, points=None, cut=0):
    """An ngspice binary raw file of real transient data, as ngspice's write command lays it out."""
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    block = rows.tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + block[:len(block) - cut]


RAW_ROWS = [[0.0, 0.1, -1e-3], [1e-9, 0.6, -2e-3], [3e-9, 1.2, -4e-3]]


def test_read_raw_known_answer(tmp_path):
    path = tmp_path / "loop.raw"
    path.write_bytes(raw_bytes(["time", "v(Ref)", "i(vvdd)"], RAW_ROWS))
    data = read_raw(path)
    assert sorted(data) == ["i(vvdd)", "time", "v(ref)"]
    assert data["time"] == pytest.approx([0.0, 1e-9, 3e-9], abs=0)
    assert data["v(ref)"] == pytest.approx([0.1, 0.6, 1.2], abs=0)
    assert data["i(vvdd)"] == pytest.approx([-1e-3, -2e-3, -4e-3], abs=0)


@pytest.mark.parametrize("content", [
    raw_bytes(["time", "v(ref)", "i(vvdd)"], RAW_ROWS, cut=8),
    raw_bytes(["time", "v(ref)", "i(vvdd)"], RAW_ROWS, points=4),
    raw_bytes(["time", "v(ref)", "i(vvdd)"], RAW_ROWS, points=2),
    raw_bytes(["time", "v(ref)", "i(vvdd)"], RAW_ROWS[:1]),
    raw_bytes(["time", "v(ref)", "i(vvdd)"], RAW_ROWS).replace(b"No. Variables: 3", b"No. Variables: 4"),
    raw_bytes(["time", "v(ref)", "i(vvdd)"], RAW_ROWS).replace(b"No. Points: 3", b"No. Points: three"),
    raw_bytes(["time", "v(ref)", "i(vvdd)"], RAW_ROWS).replace(b"Binary:", b"Values:"),
    b"",
])
def test_read_raw_short_or_garbled_fails(tmp_path, content):
    path = tmp_path / "loop.raw"
    path.write_bytes(content)
    with pytest.raises(SimulationError):
        read_raw(path)


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "loop.raw")


def test_phase_error_file_holds_vtune_at_each_edge(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    vtune = np.array([1.0, 1.2, 1.4])
    path = tmp_path / "phase_error.csv"
    write_phase_error(path, [0.5e-9, 1.5e-9], [1e-12, -2e-12], time, vtune)
    rows = path.read_text().splitlines()
    assert rows[0] == "t_ref_s,error_s,vtune_v"
    values = np.array([[float(x) for x in row.split(",")] for row in rows[1:]])
    assert values[:, 1] == pytest.approx([1e-12, -2e-12])
    assert values[:, 2] == pytest.approx([1.1, 1.3])


def header_lines(env):
    return open(env["header"]).read().splitlines()


def test_corner_env_tt_uses_typical_libraries(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    env = corner_env("tt", tmp_path)
    lines = header_lines(env)
    assert (env["vdd"], env["vdd33"], env["temp"]) == (1.2, 3.3, 27.0)
    assert "/kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" in " ".join(lines)
    for part in ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", ".temp 27", ".param vdd=1.2", ".param vdd33=3.3"):
        assert any(line.endswith(part) for line in lines), part


def test_corner_env_slow_corner_takes_its_passives_and_supplies(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    env = corner_env("ss_hot", tmp_path)
    lines = header_lines(env)
    assert (env["vdd"], env["vdd33"], env["temp"]) == (1.14, 3.135, 125.0)
    for part in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", ".temp 125", ".param vdd=1.14"):
        assert any(line.endswith(part) for line in lines), part
    assert not any(line.endswith(("mos_tt", "res_typ", "res_bcs")) for line in lines)


def test_corner_env_includes_every_leaf_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    env = corner_env("ff_cold", tmp_path)
    includes = open(env["netlist"]).read().splitlines()
    assert f".include {ROOT / 'circuits/prescaler.sp'}" in includes
    assert f".include {ROOT / 'circuits/bias.sp'}" in includes
    assert not any("pll.sp" in line or "divider.sp" in line for line in includes)


def test_corner_env_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(SimulationError):
        corner_env("slow_cold", tmp_path)


def test_corner_env_corner_without_vdd33_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(SimulationError):
        corner_env("tt", tmp_path / "run", limits=limits)


def test_run_slots_hold_the_count_and_keep_background_behind_foreground():
    import threading
    import time

    from gerspan.spice import RunSlots

    slots = RunSlots(2)
    order, busy, most = [], [0], [0]
    lock = threading.Lock()

    def job(name, background, hold):
        slots.background.on = background
        slots.acquire()
        with lock:
            order.append(name)
            busy[0] += 1
            most[0] = max(most[0], busy[0])
        time.sleep(hold)
        with lock:
            busy[0] -= 1
        slots.release()

    first = [threading.Thread(target=job, args=(f"chain{k}", False, 0.2)) for k in range(2)]
    for thread in first:
        thread.start()
    time.sleep(0.05)
    later = [threading.Thread(target=job, args=("side", True, 0.01)),
             threading.Thread(target=job, args=("chain2", False, 0.01))]
    later[0].start()
    time.sleep(0.05)
    later[1].start()
    for thread in first + later:
        thread.join()
    assert most[0] == 2
    assert order.index("chain2") < order.index("side")



def test_machine_slots_hold_the_count_and_let_an_urgent_run_go_first(tmp_path):
    import threading
    import time

    from gerspan.spice import MachineSlot

    order = []
    held = MachineSlot(count=1, folder=tmp_path).__enter__()

    def job(name, urgent):
        with MachineSlot(urgent=urgent, count=1, folder=tmp_path):
            order.append(name)
            time.sleep(0.05)

    plain = threading.Thread(target=job, args=("plain", False))
    plain.start()
    time.sleep(0.2)
    urgent = threading.Thread(target=job, args=("urgent", True))
    urgent.start()
    time.sleep(0.2)
    assert order == []
    held.__exit__(None, None, None)
    for thread in (plain, urgent):
        thread.join(timeout=10)
    assert order == ["urgent", "plain"]


def test_machine_slots_take_a_free_one_and_drop_a_dead_process_marker(tmp_path):
    from gerspan.spice import MachineSlot

    (tmp_path / "urgent.999999999.1").touch()
    with MachineSlot(count=2, folder=tmp_path) as first, MachineSlot(count=2, folder=tmp_path) as second:
        assert first.handle.name != second.handle.name
    assert not list(tmp_path.glob("urgent.*"))

def test_snapshot_lines_drop_free_and_device_nodes(tmp_path):
    from gerspan.spice import SimulationError, snapshot_lines
    path = tmp_path / "startup.ic"
    path.write_text("\n".join([".ic v(xpre.q4) = 3.1", ".ic v(xpre.basep) = 2.9", ".ic v(xpre.x3.t) = 0.0",
                               ".ic v(pout) = 0.0", "* comment", ".ic v(xpre.tm) = 2.8"]) + "\n")
    assert snapshot_lines(path, ("xpre.base", "pout"), ("t",), 2) == [".ic v(xpre.q4) = 3.1", ".ic v(xpre.tm) = 2.8"]
    with pytest.raises(SimulationError):
        snapshot_lines(path, ("xpre.base", "pout"), ("t",), 3)
