"""Spread and register-range cases of the logic bench."""

import cocotb

from gerspan.logic_measure import block_mean_error
from harness import (CTRL, ENABLE, FRACTION, ICP, LOCK, NDIV, SPREAD, SPREAD_EN, STATUS, Case, ClosedLoop, resolved,
                     word)
from test_cases import (LOCK_LIMIT, NOMINAL_N, PEAK, check_mash_range, ended, locked_now, placed,
                        status_fields)

FULL_PERIOD = 2 * 2344
SMALL_SPREAD = (2344 << 16) | 100
LOW_N = 25.05
REFUSED_FLAG = 1 << 15


def position(plant):
    return resolved(plant.dut.profile.position)


def deviation(plant):
    return resolved(plant.dut.profile.deviation)


async def spread_running(case, plant, depth=PEAK // 4):
    """Reset with spread on, then wait until the profile is running and at least depth deep."""
    await plant.start()
    await plant.write(CTRL, ENABLE | SPREAD_EN)
    waited = await plant.wait_for(lambda p: (deviation(p) or 0) >= depth, 1500 + FULL_PERIOD)
    case.check(waited is not None, "the spread profile never started")


async def registers(plant):
    return [await plant.read(address) for address in (CTRL, NDIV, SPREAD, ICP, LOCK)]


async def refused_write(case, plant, address, value, label):
    """A write that must be refused: pslverr, the refused flag, and no register changed."""
    before = await registers(plant)
    await plant.write(address, value, refused=True)
    after = await registers(plant)
    status = status_fields(await plant.read(STATUS))
    case.check(after == before, f"{label}: registers changed from {before} to {after}")
    case.check(status["refused"] == 1, f"{label}: refused flag not set")
    await plant.write(STATUS, REFUSED_FLAG)
    status = status_fields(await plant.read(STATUS))
    case.check(status["refused"] == 0, f"{label}: refused flag not cleared by writing 1")


async def accepted_write(case, plant, address, value, label):
    await plant.write(address, value)
    readback = await plant.read(address)
    case.check(readback == value, f"{label}: read back {readback:#x} after writing {value:#x}")


async def until_zero(case, plant, label):
    """Runs to the profile's next zero deviation."""
    waited = await plant.wait_for(lambda p: position(p) == 0, FULL_PERIOD + 10)
    case.check(waited is not None, f"{label}: the profile never came back to zero")
    await plant.cycles(2)


@cocotb.test()
async def spread_at_26(dut):
    """N = 26.0 with spread on for a full period: the modulator word borrows from the integer and s stays 0..3."""
    case = Case("spread_at_26")
    plant = ClosedLoop(dut)
    await plant.start()
    await accepted_write(case, plant, NDIV, word(26.0), "NDIV 26.0")
    await plant.write(CTRL, ENABLE | SPREAD_EN)
    started = await plant.wait_for(lambda p: (deviation(p) or 0) > 0, 1500)
    case.check(started is not None, "the profile never started")
    first = len(plant.history["deviation"])
    await plant.cycles(FULL_PERIOD + 4)
    history = plant.history
    deviations = history["deviation"][first - 1:]
    case.check(max(d or 0 for d in deviations) == PEAK, f"peak deviation {max(d or 0 for d in deviations)}")
    case.check(0 in deviations[FULL_PERIOD - 2:], "the deviation did not come back to zero after a period")
    check_mash_range(case, plant)

    # mean divider ratio against 26 minus the deviation, s one cycle behind the word
    moduli = [24 + s for s in history["s"][first + 1:first + FULL_PERIOD + 1]]
    wanted = [26 - (d or 0) / FRACTION for d in history["deviation"][first:first + FULL_PERIOD]]
    worst = block_mean_error(moduli, wanted)
    case.figure("worst_block_error", worst)
    case.check(worst <= 3 / 256, f"mean N departs {worst:.4f} from 26 minus the deviation")
    locked_at = next((cycle for cycle, value in enumerate(history["locked"]) if value == 1), None)
    case.check(locked_at is not None, "never locked with spread on")
    case.check(all(value == 0 for value in history["lol"]), "lol set during the profile")
    plant.finish_checks(case)
    case.finish()


@cocotb.test()
async def write_spread_then_ndiv(dut):
    """A smaller SPREAD and then a low NDIV: the NDIV write waits until the new setting runs."""
    case = Case("write_spread_then_ndiv")
    plant = ClosedLoop(dut)
    await spread_running(case, plant)
    await accepted_write(case, plant, SPREAD, SMALL_SPREAD, "SPREAD small")
    await refused_write(case, plant, NDIV, word(LOW_N), "NDIV 25.05 while the old profile runs")
    await until_zero(case, plant, "old profile")
    case.check(resolved(dut.profile.step_active) == 100, "new step not taken at zero deviation")
    await accepted_write(case, plant, NDIV, word(LOW_N), "NDIV 25.05 under the new profile")
    await plant.cycles(600)
    check_mash_range(case, plant)
    plant.finish_checks(case)
    case.finish()


@cocotb.test()
async def write_ndiv_then_spread(dut):
    """A low NDIV first is refused, then a smaller SPREAD, then NDIV again until the new setting runs."""
    case = Case("write_ndiv_then_spread")
    plant = ClosedLoop(dut)
    await spread_running(case, plant)
    await refused_write(case, plant, NDIV, word(LOW_N), "NDIV 25.05 under the full profile")
    await accepted_write(case, plant, SPREAD, SMALL_SPREAD, "SPREAD small")
    await refused_write(case, plant, NDIV, word(LOW_N), "NDIV 25.05 before the new setting runs")
    await until_zero(case, plant, "old profile")
    await accepted_write(case, plant, NDIV, word(LOW_N), "NDIV 25.05 under the new profile")
    await plant.cycles(600)
    check_mash_range(case, plant)
    plant.finish_checks(case)
    case.finish()


@cocotb.test()
async def spread_off_then_low_n(dut):
    """Spread cleared while the profile is deep: a low N is refused until the profile is back at zero."""
    case = Case("spread_off_then_low_n")
    plant = ClosedLoop(dut)
    await spread_running(case, plant, depth=PEAK // 2)
    await accepted_write(case, plant, CTRL, ENABLE, "CTRL spread off")
    case.check((deviation(plant) or 0) > 0, "profile already at zero")
    await refused_write(case, plant, NDIV, word(LOW_N), "NDIV 25.05 while the profile is deep")
    await until_zero(case, plant, "profile after spread off")
    await plant.cycles(20)
    case.check(deviation(plant) == 0 and position(plant) == 0, "the profile did not stop at zero")
    await accepted_write(case, plant, NDIV, word(LOW_N), "NDIV 25.05 after the profile stopped")
    await plant.cycles(300)
    check_mash_range(case, plant)
    plant.finish_checks(case)
    case.finish()


@cocotb.test()
async def spread_on_after_lock(dut):
    """Spread turned on after lock, with 3.84 GHz 39 MHz below band 4: the search aims at the centre of the
    programmed range, takes band 3, and vtune stays within 0.5 to 1.9 V over a whole period."""
    case = Case("spread_on_after_lock")
    plant = ClosedLoop(dut, vco_frequency=placed(3, 1 - 39e6 / 82e6))
    await plant.start()
    await plant.wait_for(ended, LOCK_LIMIT)
    case.check(locked_now(plant), "not locked before spread")
    case.check(resolved(dut.band) == 3, f"band {resolved(dut.band)} instead of 3")
    first = len(plant.history["vtune"])
    await plant.write(CTRL, ENABLE | SPREAD_EN)
    await plant.cycles(FULL_PERIOD + 50)
    vtunes = plant.history["vtune"][first:]
    case.figure("vtune_min", min(vtunes))
    case.figure("vtune_max", max(vtunes))
    case.check(0.5 <= min(vtunes) and max(vtunes) <= 1.9, f"vtune {min(vtunes):.3f} to {max(vtunes):.3f} V")
    case.check(max(d or 0 for d in plant.history["deviation"][first:]) == PEAK, "the profile did not reach its peak")
    case.check(all(value == 1 for value in plant.history["locked"][first:]), "locked dropped")
    check_mash_range(case, plant)
    plant.finish_checks(case)
    case.finish()


@cocotb.test()
async def spread_write_at_bottom(dut):
    """A SPREAD write at the lowest N of the profile: the old profile runs back to zero, then the new step and
    half period start together, and spread off stops the profile at its next zero."""
    case = Case("spread_write_at_bottom")
    plant = ClosedLoop(dut)
    await spread_running(case, plant, depth=1)
    waited = await plant.wait_for(lambda p: position(p) == 2343 and resolved(p.dut.profile.falling) == 0,
                                  FULL_PERIOD)
    case.check(waited is not None, "the profile never neared its bottom")
    written = len(plant.history["deviation"])
    new_spread = (1172 << 16) | 1832
    await accepted_write(case, plant, SPREAD, new_spread, "SPREAD at the bottom")
    await until_zero(case, plant, "old profile")
    old_part = []
    for value in plant.history["deviation"][written:]:
        old_part.append(value)
        if value == 0:
            break
    case.check(None not in old_part, "deviation unknown")
    old_part = [value or 0 for value in old_part]
    case.check(max(old_part) <= PEAK, "the old profile went past its peak")
    steps = {abs(b - a) for a, b in zip(old_part, old_part[1:])}
    case.check(steps <= {916}, f"old profile moved by {sorted(steps)[:4]} a cycle")
    case.check(resolved(dut.profile.step_active) == 1832 and resolved(dut.profile.half_active) == 1172,
               "new step and half period not taken together at zero")
    new_start = len(plant.history["deviation"])
    await plant.cycles(1172)
    await plant.write(CTRL, ENABLE)
    await until_zero(case, plant, "new profile")
    new_part = [d for d in plant.history["deviation"][new_start:] if d is not None]
    case.check(max(new_part) == 1832 * 1172, f"new peak {max(new_part)} instead of {1832 * 1172}")
    await plant.cycles(200)
    case.check(all(d == 0 for d in plant.history["deviation"][-200:]), "the profile did not stop at zero")
    check_mash_range(case, plant)
    plant.finish_checks(case)
    case.finish()


@cocotb.test()
async def illegal_n_refused(dut):
    """NDIV words outside 25.0 to 26.0 are refused and change nothing; both ends are accepted."""
    case = Case("illegal_n_refused")
    plant = ClosedLoop(dut)
    await plant.start()
    await plant.cycles(10)
    for value, label in ((word(25.0) - 1, "N just below 25.0"), (word(26.0) + 1, "N just above 26.0"),
                         (24 << 24, "N = 24"), (27 << 24, "N = 27"), ((1 << 29) - 1, "largest word")):
        await refused_write(case, plant, NDIV, value, label)
    await accepted_write(case, plant, NDIV, word(25.0), "N = 25.0")
    await accepted_write(case, plant, NDIV, word(26.0), "N = 26.0")
    await plant.cycles(10)
    check_mash_range(case, plant)
    plant.finish_checks(case)
    case.finish()


@cocotb.test()
async def spread_below_25_refused(dut):
    """Spread that would take N below 25.0 is refused, whether CTRL or SPREAD asks for it."""
    case = Case("spread_below_25_refused")
    plant = ClosedLoop(dut)
    await plant.start()
    await plant.cycles(10)
    await accepted_write(case, plant, NDIV, word(LOW_N), "NDIV 25.05 with spread off")
    await refused_write(case, plant, CTRL, ENABLE | SPREAD_EN, "spread on at 25.05")
    await accepted_write(case, plant, NDIV, word(NOMINAL_N), "NDIV 25.6")
    await accepted_write(case, plant, CTRL, ENABLE | SPREAD_EN, "spread on at 25.6")
    await refused_write(case, plant, SPREAD, (4095 << 16) | 4095, "largest spread at 25.6")
    await refused_write(case, plant, NDIV, word(LOW_N), "NDIV 25.05 with spread on")
    await plant.cycles(10)
    check_mash_range(case, plant)
    plant.finish_checks(case)
    case.finish()
