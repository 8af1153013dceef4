"""Tests of the macro view's comparison with the model (gerspan/macro_measure.py), and of the view's build."""

import json
import pathlib
import re
import shutil
import subprocess

import pytest

from gerspan.macro_measure import compare_lock, frequency_error_ppm, locked_rise_s, model_reference
from gerspan.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "macro"
F_REF = 150e6
LOGIC = ["div_counter.sv", "regs.sv", "spread.sv", "band_search.sv", "lock_detect.sv", "sequencer.sv",
         "mash11.sv", "gerspan_logic.sv"]


def lock(band=4, tap=4, locked_us=10.0):
    return {"band": band, "tap": tap, "locked_us": locked_us}


def test_locked_rise_known_answer():
    # first 1 at entry 1511, edge 1512, reset released at 4.5 cycles
    locked = [0] * 1511 + [1] * 10
    assert locked_rise_s(locked, F_REF, 4.5) == pytest.approx(1507.5 / F_REF, rel=1e-12)
    # a drop after the rise does not move it
    assert locked_rise_s([0, 0, 1, 0, 1], F_REF, 0) == pytest.approx(3 / F_REF, rel=1e-12)


def test_locked_rise_garbled_input_fails():
    with pytest.raises(MeasurementError):
        locked_rise_s([0] * 100, F_REF, 4.5)
    with pytest.raises(MeasurementError):
        locked_rise_s([0, None, 1], F_REF, 4.5)
    with pytest.raises(MeasurementError):
        locked_rise_s([0, 1], 0.0, 4.5)


def test_frequency_known_answer_and_sign():
    # 1280 cycles hold exactly 32768 oscillator cycles at N = 25.6
    span = 1280 / F_REF
    edges = 32768
    assert frequency_error_ppm(edges, span, 25.6, F_REF) == pytest.approx(0.0, abs=1e-6)
    # one edge fast, and one slow
    assert frequency_error_ppm(edges + 1, span, 25.6, F_REF) == pytest.approx(1e6 / edges, rel=1e-9)
    assert frequency_error_ppm(edges - 1, span, 25.6, F_REF) == pytest.approx(-1e6 / edges, rel=1e-9)


def test_frequency_catches_factor_of_two_and_modulus_slip():
    span = 1280 / F_REF
    assert frequency_error_ppm(2 * 32768, span, 25.6, F_REF) == pytest.approx(1e6, rel=1e-9)
    # every period one count long, N = 26.6
    assert frequency_error_ppm(34048, span, 25.6, F_REF) == pytest.approx(39062.5, rel=1e-9)


def test_frequency_garbled_input_fails():
    for arguments in ((0, 1e-5, 25.6, F_REF), (52429, 0.0, 25.6, F_REF), (52429, float("nan"), 25.6, F_REF),
                      (52429.0, 1e-5, 25.6, F_REF), (52429, 1e-5, None, F_REF), (True, 1e-5, 25.6, F_REF)):
        with pytest.raises(MeasurementError):
            frequency_error_ppm(*arguments)


def test_compare_lock_agreement():
    figures, failures = compare_lock(lock(locked_us=10.08), lock(locked_us=10.08))
    assert failures == []
    assert figures["macro_lock_error_pct"] == pytest.approx(0.0)
    assert figures["macro_band"] == figures["model_band"] == 4


def test_compare_lock_tolerance_in_both_orders():
    # 19% early and 19% late pass, 21% either way fails
    assert compare_lock(lock(locked_us=8.1), lock(locked_us=10.0))[1] == []
    assert compare_lock(lock(locked_us=11.9), lock(locked_us=10.0))[1] == []
    figures, failures = compare_lock(lock(locked_us=7.9), lock(locked_us=10.0))
    assert figures["macro_lock_error_pct"] == pytest.approx(-21.0)
    assert len(failures) == 1
    figures, failures = compare_lock(lock(locked_us=12.1), lock(locked_us=10.0))
    assert figures["macro_lock_error_pct"] == pytest.approx(21.0)
    assert len(failures) == 1


def test_compare_lock_catches_factor_of_two():
    assert len(compare_lock(lock(locked_us=20.0), lock(locked_us=10.0))[1]) == 1
    assert len(compare_lock(lock(locked_us=5.0), lock(locked_us=10.0))[1]) == 1


def test_compare_lock_band_and_tap_differences():
    failures = compare_lock(lock(band=3), lock(band=4))[1]
    assert len(failures) == 1 and "band 3" in failures[0]
    failures = compare_lock(lock(tap=4), lock(tap=3))[1]
    assert len(failures) == 1 and "tap 4" in failures[0]


def test_compare_lock_garbled_input_fails():
    for macro in ({"band": 4, "tap": 4}, lock(band=8), lock(tap=7), lock(band=None), lock(locked_us=float("nan")),
                  lock(locked_us=-1.0), lock(tap=True)):
        with pytest.raises(MeasurementError):
            compare_lock(macro, lock())
    with pytest.raises(MeasurementError):
        compare_lock(lock(), {"band": 4, "tap": 4})


def test_model_reference_reads_its_case():
    # three records as the logic bench writes them: reset_known, lock_from_reset and band_placed_0p5
    reference = model_reference(CASES / "results.jsonl")
    assert reference == {"band": 4, "tap": 4, "locked_us": pytest.approx(10.076666666666666)}


def test_model_reference_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_reference(tmp_path / "absent.jsonl")
    with pytest.raises(MeasurementError):
        model_reference(CASES / "results.jsonl", case="band_placed_0p3")
    failed = tmp_path / "failed.jsonl"
    failed.write_text(json.dumps({"case": "lock_from_reset", "passed": False, "figures": {"band": 4}}) + "\n")
    with pytest.raises(MeasurementError):
        model_reference(failed)
    garbled = tmp_path / "garbled.jsonl"
    garbled.write_text('{"case": "lock_from_reset", "figures": {"band": 4, "ta\n')
    with pytest.raises(MeasurementError):
        model_reference(garbled)


def test_view_compiles_with_the_logic_without_warnings(tmp_path):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog not found: the view can't be compiled")
    sources = [ROOT / "rtl" / name for name in LOGIC] + [ROOT / "views" / "gerspan_analog.v",
                                                         ROOT / "benches" / "logic" / "macro_top.sv"]
    result = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "macro_top", "-o", str(tmp_path / "macro.vvp")]
                            + [str(path) for path in sources],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip() == "", result.stdout


def test_view_open_loop_checks(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog or vvp not found: the view can't be simulated")
    image = tmp_path / "view.vvp"
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "gerspan_analog_tb", "-o", str(image),
                            str(ROOT / "views" / "gerspan_analog.v"), str(ROOT / "views" / "gerspan_analog_tb.sv")],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert build.returncode == 0 and build.stdout.strip() == "", build.stdout
    run = subprocess.run([vvp, "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         timeout=60)
    summary = re.search(r"^checks (\d+) failures (\d+)$", run.stdout, flags=re.MULTILINE)
    assert run.returncode == 0 and summary, run.stdout
    assert (int(summary[1]), int(summary[2])) == (11, 0), run.stdout
