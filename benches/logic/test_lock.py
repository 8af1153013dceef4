"""One lock from reset around the model Parameters named by GERSPAN_LOCK_PARAMETERS."""

import csv
import os
import pathlib

import cocotb

from gerspan.logic_measure import lock_times
from harness import F_REF, ICP, Case, ClosedLoop
from model.parameters import Parameters

# 30 us from reset, half as long again as the lock limit, so the settled value is taken after lock
RUN_CYCLES = 4500


@cocotb.test()
async def lock_run(dut):
    case = Case("lock_run")
    parameters = Parameters.load(os.environ["GERSPAN_LOCK_PARAMETERS"])
    plant = ClosedLoop(dut, parameters)
    await plant.start()
    table = sum(code << (4 * tap) for tap, code in enumerate(parameters.icp_table))
    await plant.write(ICP, table)
    await plant.cycles(RUN_CYCLES)
    history = plant.history
    try:
        locked_s, settled_s, lock_s = lock_times(history["locked"], history["phase_error"], F_REF,
                                                 plant.release_cycle)
    except ValueError as error:
        case.check(False, str(error))
    else:
        case.figure("locked_us", locked_s * 1e6)
        case.figure("settled_us", settled_s * 1e6)
        case.figure("lock_us", lock_s * 1e6)
    case.figure("band", history["band"][-1])
    case.figure("tap", history["tap"][-1])
    case.check(all(value == 0 for value in history["cal_fail"]), "cal_fail set")
    write_history(history, plant.release_cycle)
    plant.finish_checks(case)
    case.finish()


def write_history(history, release_cycle):
    """The run cycle by cycle beside the records, for the lock-from-reset plot."""
    path = pathlib.Path(os.environ["GERSPAN_LOGIC_RESULTS"]).parent / "lock_history.csv"
    names = ("state", "locked", "band", "tap", "vtune", "phase_error")
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_us", *names])
        for cycle, row in enumerate(zip(*(history[name] for name in names))):
            writer.writerow([f"{(cycle - release_cycle) / F_REF * 1e6:.5f}", *row])
