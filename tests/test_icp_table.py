"""One ICP table, the register block's reset value, in the model and in every bench that sets a pump code."""

import re
import sys

import pytest

from gerspan import model_measure
from gerspan.spice import ROOT
from model.parameters import ICP_RESET, TAP_COUNT, plan

sys.path.insert(0, str(ROOT / "benches"))
import cp  # noqa: E402
import pump  # noqa: E402

ENV = {"header": "/models/header.spice", "netlist": "/cells/cells.spice", "vdd": 1.2, "vdd33": 3.3, "temp": 27.0}


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")


def reset_table(text):
    """The ICP table's reset value in regs.sv as codes by tap, tap 0 in the lowest nibble."""
    match = re.search(r"icp_table\s*<=\s*([^;]+);", text)
    if match is None:
        raise ValueError("no reset assignment of icp_table")
    value = match.group(1).replace(" ", "")
    replicated = re.fullmatch(r"\{(\d+)\{4'd(\d+)\}\}", value)
    if replicated:
        return [int(replicated.group(2))] * int(replicated.group(1))
    concatenated = re.fullmatch(r"\{((?:4'd\d+,)*4'd\d+)\}", value)
    if concatenated:
        return [int(code) for code in re.findall(r"4'd(\d+)", concatenated.group(1))][::-1]
    literal = re.fullmatch(r"28'h([0-9a-fA-F_]+)", value)
    if literal:
        word = int(literal.group(1).replace("_", ""), 16)
        return [(word >> (4 * tap)) & 15 for tap in range(TAP_COUNT)]
    raise ValueError(f"unreadable reset value of icp_table: {value}")


def test_reset_table_parser_known_answers():
    assert reset_table("icp_table <= {7{4'd6}};") == [6] * 7
    assert reset_table("icp_table <= {4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7};") == [7, 6, 5, 4, 3, 2, 1]
    assert reset_table("icp_table <= 28'h0123456;") == [6, 5, 4, 3, 2, 1, 0]
    with pytest.raises(ValueError):
        reset_table("icp_table <= table_default;")
    with pytest.raises(ValueError):
        reset_table("lock_tolerance <= 4'd1;")


def test_python_table_is_the_rtl_reset_value():
    table = reset_table((ROOT / "rtl/regs.sv").read_text())
    assert len(table) == TAP_COUNT
    assert table == ICP_RESET


def test_model_and_model_bench_use_the_table():
    assert model_measure.ICP_TABLE == ICP_RESET
    assert plan().icp_table == ICP_RESET


def deck_code(text, levels):
    """Pump code of the vicpN_in sources of a deck, each level mapped to a bit by levels."""
    bits = dict(re.findall(r"^vicp(\d)_in icp\d_in 0 (\S+)$", text, re.MULTILINE))
    if sorted(bits) != ["0", "1", "2", "3"]:
        raise ValueError("the deck does not set all four icp bits")
    return sum(levels[bits[str(bit)]] << bit for bit in range(4))


def test_cp_decks_hold_the_code_of_the_kick_tap():
    levels = {"0": 0, "{vdd}": 1}
    assert cp.DEFAULT_CODE == ICP_RESET[cp.KICK_TAP]
    for name in ("cp_static", "cp_balance", "cp_kick"):
        assert deck_code((ROOT / f"benches/{name}.cir").read_text(), levels) == cp.DEFAULT_CODE, name


def test_pump_bench_takes_the_code_of_the_nearest_tap(monkeypatch):
    table = [1, 2, 3, 4, 5, 6, 7]
    monkeypatch.setattr(pump, "ICP_RESET", table)
    assert pump.pump_code(1.2) == 4
    assert pump.pump_code(0.70) == 1 and pump.pump_code(1.80) == 7
    text = pump.pump_deck(ENV, 1.40, (1e-12, 1e-15), 50e-9)
    assert ".param code = 5" in text


def test_settling_deck_wires_the_table_code_at_every_tap():
    # one xcp line a tap, in tap order, the last under .else
    text = (ROOT / "benches/loop_settling.cir").read_text()
    branches = re.findall(r"^xcp \S+ \S+ \S+ up upb dn dnb (\S+) (\S+) (\S+) (\S+)", text, re.MULTILINE)
    assert len(branches) == 8
    for tap, bits in enumerate(branches):
        code = sum((net == "reg_high") << bit for bit, net in enumerate(bits))
        assert code == ICP_RESET[min(tap, TAP_COUNT - 1)], tap
