"""Reset test: every output of the top and the STATUS read are known after reset, with div and late idle."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Timer

from harness import CTRL, ICP, LOCK, NDIV, OUTPUTS, PERIOD_PS, SPREAD, STATUS, Case
from model.parameters import ICP_RESET

# the register map's reset values, with STATUS read in the bias wait (state 1), band 4 and tap 3
RESET_VALUES = {CTRL: 0x00000041, NDIV: 0x1999999A, SPREAD: 0x09280394,
                ICP: sum(code << 4 * tap for tap, code in enumerate(ICP_RESET)), LOCK: 0x00000641,
                STATUS: 0x00003401}


def unknown_bits(handle):
    return sum(1 for bit in str(handle.value) if bit not in "01")


@cocotb.test()
async def reset_known(dut):
    case = Case("reset_known")
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "div", "late"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 1
    Clock(dut.ref_clk, PERIOD_PS, unit="ps").start(start_high=False)
    await Timer(3 * PERIOD_PS, unit="ps")

    # a power-on reset falls after time zero, so the asynchronous branches run
    dut.rst_n.value = 0
    await Timer(PERIOD_PS // 4, unit="ps")
    during = {name: unknown_bits(getattr(dut, name)) for name in OUTPUTS}

    await ClockCycles(dut.ref_clk, 3)
    await Timer(PERIOD_PS // 4, unit="ps")
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    await Timer(PERIOD_PS // 4, unit="ps")
    after = {name: unknown_bits(getattr(dut, name)) for name in OUTPUTS}

    # registers read by hand, because the APB master would read X as 0
    reads = {}
    for address in RESET_VALUES:
        dut.psel.value = 1
        dut.paddr.value = address
        await ClockCycles(dut.ref_clk, 1)
        dut.penable.value = 1
        await Timer(PERIOD_PS // 4, unit="ps")
        reads[address] = str(dut.prdata.value)
        await ClockCycles(dut.ref_clk, 1)
        dut.psel.value = 0
        dut.penable.value = 0
    status_unknown = sum(1 for bit in reads[STATUS] if bit not in "01")
    for address, wanted in RESET_VALUES.items():
        text = reads[address]
        value = int(text, 2) if all(bit in "01" for bit in text) else None
        case.check(value == wanted, f"register {address:#04x} reads {text} after reset, not {wanted:#010x}")

    unknown = sum(during.values()) + sum(after.values()) + status_unknown
    for name in OUTPUTS:
        case.check(during[name] == 0, f"{name} has {during[name]} unknown bits in reset")
        case.check(after[name] == 0, f"{name} has {after[name]} unknown bits after reset")
    case.check(status_unknown == 0, f"STATUS read has {status_unknown} unknown bits")
    case.figure("unknown_outputs", unknown)
    case.finish()
