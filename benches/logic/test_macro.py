"""Lock from reset of the logic driving the analog macro's Verilog view, against lock_from_reset around the model."""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from gerspan.macro_measure import (FREQUENCY_TOLERANCE_PPM, compare_lock, frequency_error_ppm, locked_rise_s,
                                   model_reference)
from gerspan.measure import MeasurementError
from harness import F_REF, HALF_PS, PERIOD_PS, PRESET, Case, resolved

NOMINAL_N = 25.6
LOCK_LIMIT = 3000           # 20 us
HOLD_CYCLES = 300
WINDOW_CYCLES = 2048
RESET_CYCLES = 4


@cocotb.test()
async def macro_lock(dut):
    case = Case("macro_lock")
    start_ps = get_sim_time(unit="ps")
    cycle = 0

    async def next_cycle():
        # just after the next rising edge, where the logic's outputs are new
        nonlocal cycle
        cycle += 1
        await Timer(start_ps + cycle * PERIOD_PS + 1 - get_sim_time(unit="ps"), unit="ps")

    async def release():
        await Timer(RESET_CYCLES * PERIOD_PS + HALF_PS + 100, unit="ps")
        dut.rst_n.value = 1

    # reset, released between a falling and a rising edge as in the model's cases
    dut.rst_n.value = 0
    Clock(dut.ref_clk, PERIOD_PS, unit="ps").start(start_high=True)
    cocotb.start_soon(release())
    release_cycle = RESET_CYCLES + 0.5

    # from reset to lock
    states, locked, bands, taps = [], [], [], []
    while cycle < LOCK_LIMIT:
        await next_cycle()
        states.append(resolved(dut.control_logic.control.state))
        locked.append(resolved(dut.locked))
        bands.append(resolved(dut.control_logic.band))
        taps.append(resolved(dut.control_logic.tap))
        if locked[-1] == 1 or resolved(dut.cal_fail) != 0 or resolved(dut.lock_fail) != 0:
            break

    macro = {}
    if PRESET in states and states.index(PRESET) + 1 < len(states):
        chosen = states.index(PRESET) + 1
        macro["band"], macro["tap"] = bands[chosen], taps[chosen]
    case.check(resolved(dut.cal_fail) == 0, "cal_fail set")
    try:
        # cycles to time at 150 MHz, as around the model
        macro["locked_us"] = locked_rise_s(locked, F_REF, release_cycle) * 1e6
        model = model_reference(os.environ.get("GERSPAN_MACRO_REFERENCE", ""))
        figures, failures = compare_lock(macro, model)
    except MeasurementError as error:
        case.check(False, str(error))
    else:
        for name, value in figures.items():
            case.figure(name, value)
        for failure in failures:
            case.check(False, failure)

    # output frequency after lock, with lock held throughout
    if locked[-1] == 1:
        held = True
        for _ in range(HOLD_CYCLES):
            await next_cycle()
            held = held and resolved(dut.locked) == 1 and resolved(dut.lol) == 0
        first_edges, first_time = int(dut.out_edges.value), float(dut.out_last.value)
        for _ in range(WINDOW_CYCLES):
            await next_cycle()
            held = held and resolved(dut.locked) == 1 and resolved(dut.lol) == 0
        last_edges, last_time = int(dut.out_edges.value), float(dut.out_last.value)
        case.check(held, f"lock not held for {HOLD_CYCLES + WINDOW_CYCLES} cycles after it rose")
        try:
            # out_last is in ns, and the simulated reference period is 6666 ps
            error_ppm = frequency_error_ppm(last_edges - first_edges, (last_time - first_time) * 1e-9, NOMINAL_N,
                                            1e12 / PERIOD_PS)
        except MeasurementError as error:
            case.check(False, f"output frequency: {error}")
        else:
            case.figure("macro_freq_error_ppm", error_ppm)
            case.check(abs(error_ppm) <= FREQUENCY_TOLERANCE_PPM,
                       f"output {error_ppm:+.1f} ppm from {NOMINAL_N} times the reference, limit "
                       f"{FREQUENCY_TOLERANCE_PPM:g} ppm")

    case.figure("cycles", cycle)
    case.finish()
