"""Reading an ngspice run's own step and CPU report, the phase-error file the lock plot reads, and the
corner settings of a run by hand."""

import numpy as np
import pytest

from gerspan.spice import ROOT, SimulationError, corner_env, usage, write_phase_error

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
