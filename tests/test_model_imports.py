"""The loop model takes numbers and runs no simulator: nothing under model/ imports the benches' package."""

import ast
import pathlib

import pytest

MODEL = pathlib.Path(__file__).resolve().parent.parent / "model"


def imported(path):
    names = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names.append(node.module or "")
    return names


@pytest.mark.parametrize("path", sorted(MODEL.glob("*.py")), ids=lambda path: path.name)
def test_model_imports_nothing_from_gerspan(path):
    assert [name for name in imported(path) if name.split(".")[0] == "gerspan"] == []


def test_the_check_sees_an_import_inside_a_function(tmp_path):
    case = tmp_path / "case.py"
    case.write_text("def run():\n    from gerspan import noise_measure\n    import gerspan.spice\n")
    assert imported(case) == ["gerspan", "gerspan.spice"]


def test_model_files_are_found():
    assert {"noise.py", "sequence.py", "pll.py"} <= {path.name for path in MODEL.glob("*.py")}
