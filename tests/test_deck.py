import pytest

from gerspan import deck
from gerspan.spice import SimulationError

CASES = deck.ROOT / "tests" / "cases" / "deck"
ENV = {"header": "/models/header.spice", "netlist": "/cells/cells.spice"}


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setattr(deck, "DECKS", CASES)


def test_fill_sets_values_and_corner(cases, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = deck.fill("two_params", ENV, stop=2.5e-8)
    assert ".param stop = 2.5e-08" in text
    assert ".param width = 2u" in text
    assert ".include /models/header.spice" in text
    assert ".include /cells/cells.spice" in text
    assert deck.CORNER_LINE not in text


def test_unknown_parameter_fails(cases, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(SimulationError, match="sets no parameter length"):
        deck.fill("two_params", ENV, length=1e-6)


def test_missing_corner_line_fails(cases):
    with pytest.raises(SimulationError, match="corner.spice"):
        deck.fill("no_corner", ENV)


def test_missing_deck_fails(cases):
    with pytest.raises(SimulationError, match="no deck"):
        deck.fill("nodeck", ENV)


def test_value_with_space_fails(cases, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(SimulationError, match="space"):
        deck.fill("two_params", ENV, width="2 u")


def test_parameter_set_twice_fails():
    with pytest.raises(SimulationError, match="twice"):
        deck.parameters(".param a = 1\n.param A = 2\n")


def test_every_bench_deck_has_its_corner_line():
    for path in sorted(deck.DECKS.glob("*.cir")):
        assert path.read_text().splitlines().count(deck.CORNER_LINE) == 1, path.name


def test_root_is_the_project(cases, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = deck.fill("root_include", ENV)
    assert f".include {deck.ROOT}/circuits/divider.sp" in text
    assert "$ROOT" not in text


def test_inline_writes_plain_numbers(cases, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = deck.fill("inline", ENV, inline=True, delay="3.5e-12")
    assert "v1 a 0 sin(0.2120 -0.2120 {vdd})" in text
    assert "v2 b 0 pwl(0 0 3.5e-12 1 {delay*2} 0 {sum} 1)" in text
    assert ".param delay = 3.5e-12" in text and ".param sum = {delay + 1p}" in text
    negative = deck.fill("inline", ENV, inline=True, amplitude=-0.5)
    assert "sin(-0.5 0.5 {vdd})" in negative


def test_without_inline_numparam_reads_the_values(cases, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = deck.fill("inline", ENV, delay="3.5e-12")
    assert "v1 a 0 sin({amplitude} {-amplitude} {vdd})" in text
    assert "pwl(0 0 {delay} 1" in text


def test_inline_some_names_only(cases, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = deck.fill("inline", ENV, inline=["delay"])
    assert "sin({amplitude} {-amplitude} {vdd})" in text and "pwl(0 0 2p 1" in text
    with pytest.raises(SimulationError, match="sets no parameter width"):
        deck.fill("inline", ENV, inline=["width"])
