"""Reading an ngspice run's own step and CPU report, and the phase-error file the lock plot reads."""

import numpy as np
import pytest

from gerspan.spice import SimulationError, usage, write_phase_error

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
