import importlib.util
import math
import pathlib

import pytest

from gerspan import crossings
from gerspan.crossings import CrossingError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "crossings"
CORNERS = ("cold", "hot", "warm", "mild", "dry")


def config():
    return crossings.load_config(CASES / "config.toml", root=CASES)


def run(corner):
    return crossings.read_run(CASES / "runs" / f"demo.{corner}.json", "demo", corner, CASES)


def row(**limits):
    return {"name": "row", "figure": "demo.x", **limits}


# configuration

def test_included_rows_and_corners_add_up():
    loaded = config()
    assert sorted(loaded["corners"]) == ["cold", "dry", "hot", "mild", "warm"]
    assert {entry["name"] for entry in loaded["rows"]} == {"band", "spur", "spur_stretch", "spur_mismatch",
                                                          "power", "lead"}


def test_mismatch_and_other_corner_rows_are_left_out():
    loaded = config()
    assert [entry["name"] for entry in crossings.rows_for(loaded, "demo.spur_dbc", "hot")] == ["spur",
                                                                                              "spur_stretch"]
    assert crossings.rows_for(loaded, "demo.power_mw", "hot") == []
    assert [entry["name"] for entry in crossings.rows_for(loaded, "demo.power_mw", "tt")] == ["power"]


def runner():
    spec = importlib.util.spec_from_file_location("crossings_runner", ROOT / "benches" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_project_crossings_stay_out_of_signoff():
    # CI runs every configuration in signoff/ whole, and the crossings are run by hand one bench at a time
    path = ROOT / runner().CONFIG
    assert path.is_file()
    assert path.resolve().parent != (ROOT / "signoff").resolve()
    assert not list((ROOT / "signoff").glob("crossings*.toml"))


def test_project_crossings_add_their_corners_to_the_whole_design():
    module = runner()
    loaded = crossings.load_config(ROOT / module.CONFIG)
    assert set(module.CORNERS) <= set(loaded["corners"])
    assert {"tt", "ss_hot", "ff_cold"} <= set(loaded["corners"])
    assert {"divide_short", "pump_lead", "kvco_flatness"} <= {row["name"] for row in loaded["rows"]}


def test_missing_include_fails(tmp_path):
    (tmp_path / "config.toml").write_text('include = "gone.toml"\n')
    with pytest.raises(CrossingError):
        crossings.load_config(tmp_path / "config.toml", root=tmp_path)


def test_row_without_limit_fails(tmp_path):
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "x"\nfigure = "demo.x"\n')
    with pytest.raises(CrossingError):
        crossings.load_config(tmp_path / "config.toml", root=tmp_path)


# reading a run

def test_figures_as_printed():
    figures = crossings.parse_figures((CASES / "sim/demo.cold/spec/demo/cold/command.log").read_text())
    assert figures == {"band_mhz": [1.84], "spur_dbc": [-52.2], "lead_ps": [276.4], "gain_v": [2.691],
                       "power_mw": [7.5]}


def test_garbled_figure_fails():
    with pytest.raises(CrossingError):
        crossings.parse_figures((CASES / "garbled_figures.log").read_text())


def test_garbled_value_fails():
    with pytest.raises(CrossingError):
        crossings.read_values(CASES / "garbled_values.csv", "cold")


def test_values_table_without_its_columns_fails():
    with pytest.raises(CrossingError):
        crossings.read_values(CASES / "wrong_columns.csv", "cold")


def test_missing_values_table_fails():
    with pytest.raises(CrossingError):
        crossings.read_values(CASES / "nothing.csv", "cold")


def test_values_of_one_corner():
    values = crossings.read_values(CASES / "sim/demo.hot/spec/values.csv", "hot")
    assert values["band"] == [2.51] and values["lead"] == [31.5]
    assert crossings.read_values(CASES / "sim/demo.hot/spec/values.csv", "cold") == {}


def test_extracted_cells_are_named():
    assert crossings.extracted_cells(CASES / "sim/demo.cold/netlists") == set()
    assert crossings.extracted_cells(CASES / "sim/demo.hot/netlists") == {"prescaler"}
    with pytest.raises(CrossingError):
        crossings.extracted_cells(CASES / "sim/demo.warm/netlists")


def test_steps_are_summed():
    assert crossings.ngspice_steps(CASES) == (1500, 1)


# judging

def test_two_sided_row_judges_both_ends():
    band = row(min=1.6, max=2.4)
    assert crossings.judge([1.84], [band])[1] is True
    assert crossings.judge([1.5], [band])[1] is False
    assert crossings.judge([2.5], [band])[1] is False


def test_min_and_max_rows_are_not_swapped():
    assert crossings.judge([60.0], [row(min=50)])[1] is True
    assert crossings.judge([40.0], [row(min=50)])[1] is False
    assert crossings.judge([-52.0], [row(max=-40)])[1] is True
    assert crossings.judge([-30.0], [row(max=-40)])[1] is False


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_against_a_max_in_either_order(values):
    worst, met, _ = crossings.judge(values, [row(max=2.0)])
    assert worst == 3.0 and met is False


@pytest.mark.parametrize("values", [[70.0, 55.0], [55.0, 70.0]])
def test_worst_against_a_min_in_either_order(values):
    worst, met, _ = crossings.judge(values, [row(min=50.0)])
    assert worst == 55.0 and met is True


@pytest.mark.parametrize("values", [[1.5, 2.45], [2.45, 1.5]])
def test_worst_of_two_sided_is_the_farther_out(values):
    worst, met, _ = crossings.judge(values, [row(min=1.6, max=2.4)])
    assert worst == 1.5 and met is False


def test_not_a_number_is_a_miss():
    assert crossings.judge([math.nan], [row(max=0)])[1] is False


def test_stretch_gates_nothing():
    rows = [row(max=-40), row(max=-45, stretch=True)]
    assert crossings.judge([-42.5], rows)[1:] == (True, False)
    assert crossings.judge([-50.0], rows)[1:] == (True, True)


def test_no_value_fails():
    with pytest.raises(CrossingError):
        crossings.judge([], [row(max=0)])


# the table

def test_met_run_has_no_miss():
    assert crossings.misses([run("cold")], config()) == []


def test_misses_over_and_under_are_found():
    found = crossings.misses([run("hot")], config())
    assert sorted(figure for _, _, figure, _ in found) == ["demo.band_mhz", "demo.lead_ps"]


def test_failed_run_is_a_miss_with_its_reason():
    failed = run("warm")
    assert "exited with 1: demo bench failed: timestep too small" in failed["reason"]
    assert crossings.misses([failed], config()) == [("demo", "warm", None, failed["reason"])]


def test_exit_one_for_missed_rows_keeps_the_figures():
    missed = run("hot")
    assert missed["reason"] is None and missed["figures"]["band_mhz"] == [2.51]


def test_exit_one_with_nothing_missed_is_a_miss():
    met = run("cold")
    met["record"]["exit"] = 1
    assert [figure for _, _, figure, _ in crossings.misses([met], config())] == [None]


def test_other_exit_is_a_failed_run(tmp_path):
    record = (CASES / "runs/demo.cold.json").read_text().replace('"exit": 0', '"exit": 2')
    (tmp_path / "demo.cold.json").write_text(record)
    broken = crossings.read_run(tmp_path / "demo.cold.json", "demo", "cold", CASES)
    assert broken["reason"].startswith("exit 2")


def test_value_missing_from_signoff_is_a_miss():
    found = crossings.misses([run("mild")], config())
    assert [(figure, text) for _, _, figure, text in found] == [
        ("demo.band_mhz", "**miss** (no value recorded by signoff)")]


def test_run_never_made_is_a_miss():
    missing = run("dry")
    assert missing["reason"] == "no record of a run"
    assert len(crossings.misses([missing], config())) == 1


def test_table_marks_each_cell():
    runs = [run(corner) for corner in CORNERS]
    text = crossings.table(runs, config(), CORNERS)
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| demo.")}
    assert lines["demo.band_mhz"] == ("| demo.band_mhz | 1.6 to 2.4 | 1.84 pass | **miss** 2.51 | "
                                      "**miss** (run failed) | **miss** (no value recorded by signoff) | "
                                      "**miss** (not run) |")
    assert lines["demo.spur_dbc"].startswith("| demo.spur_dbc | at most -40 (stretch at most -45) | -52.2 pass | "
                                             "-42.5 pass, stretch missed |")
    assert lines["demo.gain_v"].startswith("| demo.gain_v |  | 2.691 | 2.707 |")
    assert ("| hot | ff, 1.14 and 3.135 V, 125 C, res, cap and hbt bcs | make crossings, 2026-12-21 21:00 UTC, "
            "schematic, prescaler extracted where a bench holds it |") in text
    assert "| dry | tt, 1.2 and 3.3 V, 27 C, res, cap and hbt typ | not run |" in text
    assert "5 misses." in text


def test_table_refuses_an_unknown_corner():
    with pytest.raises(CrossingError):
        crossings.table([run("cold")], config(), ("cold", "nowhere"))


def test_short_table_keeps_judged_and_named_figures():
    runs = [run(corner) for corner in CORNERS]
    text = crossings.table(runs, config(), CORNERS, shown=("demo.gain_v",))
    assert "| demo.gain_v |" in text and "| demo.band_mhz |" in text
    assert "| demo.power_mw |" not in text
