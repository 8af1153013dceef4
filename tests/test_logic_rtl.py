"""The control logic compiles in Icarus with every warning on and none given."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["div_counter.sv", "regs.sv", "spread.sv", "band_search.sv", "lock_detect.sv", "sequencer.sv",
           "mash11.sv", "gerspan_logic.sv"]


def test_logic_compiles_without_warnings(tmp_path):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog not found: the logic can't be compiled")
    result = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "gerspan_logic", "-o", str(tmp_path / "logic.vvp")]
                            + [str(ROOT / "rtl" / name) for name in SOURCES],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip() == "", result.stdout
