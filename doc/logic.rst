Control logic
=============

The control logic (rtl/gerspan_logic.sv and the modules below it) starts the loop, finds the
oscillator band, presets vtune, closes the loop and watches the lock. It also holds the registers,
makes the triangular down-spread and runs the MASH 1-1 modulator that sets the divider code s. It
runs on ref_clk at 150 MHz. The only exception is a 4-bit Gray counter on div, which is read
through a two-flop synchroniser to count divider edges.

After reset the logic starts on its own with N = 25.6 and spread off, so a part that nobody
programs still comes up at 3.84 GHz. With the model's planned parameters (model.parameters.plan)
locked rises about 10.1 us after reset in the logic bench.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 150 MHz reference, also the APB clock (pclk)
   * - rst_n
     - in
     - Asynchronous reset, active low, also the APB reset (presetn). Release it away from a rising
       edge of ref_clk
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB3 slave inputs
   * - prdata[31:0], pready, pslverr
     - out
     - APB3 slave outputs, all from registers. pready rises after the wait states of the access,
       and pslverr, valid with it, marks a refused write or an unmapped address
   * - div
     - in
     - Divider output from the counters
   * - late
     - in
     - PFD late flag, valid for one reference cycle and sampled at the next rising edge of ref_clk
   * - s[1:0]
     - out
     - Divider code, N = 24 + s, launched on the falling edge of ref_clk. It is the plain MASH 1-1
       sequence delayed by one reference cycle
   * - band[2:0]
     - out
     - Oscillator band, 0 the lowest frequency
   * - pre_en, tap[2:0]
     - out
     - Pump preset. With pre_en high the pump holds vtune at tap (0.63 to 1.77 V, tap 3 at 1.2 V).
       pre_en high also bypasses the filter on the oscillator's varactor-bias ladder, so the filter is
       charged before acquisition
   * - icp[3:0]
     - out
     - Pump current code, from the ICP table entry of the present tap
   * - pd
     - out
     - Power-down of the analog blocks
   * - locked, lol, cal_fail, lock_fail
     - out
     - Status, as in the STATUS register

Every output has a known value while rst_n is low and after it rises. In reset pd and pre_en are
high, band is 4, tap is 3, icp is 6 and s is 1. The outputs that reach the analog blocks (band,
pre_en, tap, icp, pd) come from one register stage on the rising edge of ref_clk.

Registers
---------

All registers are 32 bits wide at word addresses. Unused bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 14 58

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CTRL
     - RW, checked
     - 0x0000_0041
     - [0] enable, [1] spread_en, [2] manual, [6:4] manual_band, [8] restart (write 1, reads 0)
   * - 0x04
     - NDIV
     - RW, checked
     - 0x1999_999A
     - [28:24] n_int, [23:0] n_frac. N = n_int + n_frac / 2^24, 25.6 at reset
   * - 0x08
     - SPREAD
     - RW, checked
     - 0x0928_0394
     - [11:0] step (916), [27:16] half_period (2344 cycles)
   * - 0x0C
     - ICP
     - RW
     - 0x0666_6666
     - Pump code of tap k in [4k+3:4k], for the 7 taps. Code 6 (250 uA) at reset
   * - 0x10
     - LOCK
     - RW
     - 0x0000_0641
     - [3:0] lock_tolerance (1 count), [7:4] late_limit (4 in 64), [11:8] timeout_windows
       (6 windows of 256 cycles)
   * - 0x14
     - STATUS
     - RO, bits 5 and 15 W1C
     - 0x0000_3400
     - [3:0] state, [4] locked, [5] lol (sticky), [6] cal_fail, [7] lock_fail, [10:8] band,
       [14:12] tap, [15] refused write (sticky), [25:16] last count

The reset value of STATUS is the one held while rst_n is low. Once rst_n rises the sequencer moves
on, so the first read shows state 1 (0x0000_3401).

A write to CTRL, NDIV or SPREAD is checked before it lands. It is refused when the highest N it
would give exceeds 26.0 or the lowest N falls below 25.0. A refused write raises pslverr, sets the
refused flag in STATUS and changes nothing else. The lowest N counts the spread as applied in
three cases: the new setting when spread_en is to be on, the programmed setting while spread_en
is on, and the setting the profile runs until the profile is back at zero deviation. For example,
with the spread running at N = 25.6, clearing spread_en and then writing N = 25.05 gives a refused
NDIV write until the profile reaches zero, and only then is the same write accepted.

Software writes CTRL whole. A restart is a write of enable and restart together.

Every access is latched in its first access cycle and answered from registers. A read, a write to
ICP, LOCK or STATUS and an access to an unmapped address take one wait state. A write to CTRL, NDIV
or SPREAD takes 17, because its range check runs over several cycles from registered operands: the
candidate settings are registered, the new peak (step times half_period) is formed by a
shift-and-add over 12 cycles, and the deepest spread and the lowest N allowed take one register
stage each. A write takes effect in the cycle in which pready is high, so a read that follows it
sees the new value.

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 6 16 6 8 64

   * - State
     - Name
     - pd
     - pre_en
     - Operation and exit
   * - 0
     - RESET
     - 1
     - 1
     - Clears cal_fail and lock_fail. Goes to BIAS_WAIT when enabled
   * - 1
     - BIAS_WAIT
     - 0
     - 1
     - 100 cycles for the bias and the oscillator to start, vtune at tap 3
   * - 2
     - BAND_SEARCH
     - 0
     - 1
     - Runs band_search. Goes to PRESET with the chosen band and tap, or to CAL_FAIL
   * - 3
     - PRESET
     - 0
     - 1
     - 30 cycles with vtune held at the chosen tap
   * - 4
     - ACQUIRE
     - 0
     - 0
     - Loop closed, lock_detect running. locked goes to LOCKED. The first timeout runs the band
       search again, the second goes to LOCK_FAIL
   * - 5
     - LOCKED
     - 0
     - 0
     - A loss of lock goes to LOSS_OF_LOCK and sets the sticky lol
   * - 6
     - LOSS_OF_LOCK
     - 0
     - 0
     - One cycle, then back to ACQUIRE with the lock detector restarted
   * - 7
     - CAL_FAIL
     - 0
     - 1
     - Loop left open, vtune held at tap 3, until restart
   * - 8
     - LOCK_FAIL
     - 0
     - 0
     - Loop left closed as it was, until restart
   * - 9
     - POWER_DOWN
     - 1
     - 1
     - Entered from any state when enable is cleared. Setting enable again starts at BIAS_WAIT

Clearing enable or writing restart during the band search aborts the search at once, with no
result. The next start runs a fresh search, so a part power-cycled or restarted in the middle of a
search ends locked on the band that the registers ask for.

Band search
-----------

The search holds vtune at tap 3 (1.2 V) and aims at the centre of the programmed spread range,
N minus half of step times half_period, whatever spread_en is. The centre is limited to 25.0. So
turning the spread on later never needs more tuning range than half a band step plus half the
spread. While the search runs, the modulator gets that centre instead of the profile.

Each trial sets a band, waits 32 cycles and counts divider edges over 256 cycles, so a count of
256 means the oscillator is on target and one count is about 15 MHz. The binary search starts at
band 4 and keeps a bit when the count is below 256. Every trial count is kept. Of the two bands
that bracket the target, the one whose count is nearer 256 wins, and a tie goes to the lower band.
Only code 0 can end the search without a count of its own (every trial fast), so a fourth window
measures band 0 there. At code 7 both neighbours have been counted already.

The count error e = count - 256 of the chosen band picks the preset tap as 3 - e, one tap for
about one count (0.19 V at 80 MHz/V). The loop starts at the top of the spread range, so the tap is
raised by half the programmed range in counts (one tap with the default spread), up to tap 6. When
3 - e lies outside 0 to 6 the search ends in cal_fail and the loop stays open. With manual set,
the search counts manual_band alone and picks the tap the same way.

Lock detection
--------------

lock_detect counts divider edges over windows of 256 cycles while the loop is closed. locked rises
after a window whose count lies within lock_tolerance of 256 and in which late never rose. Once
locked, a window off by lock_tolerance + 1 or more, or late_limit late cycles within a block of 64,
drops locked and sets lol. Without lock, a timeout comes every timeout_windows windows (1536 cycles,
10.2 us, at reset). The sequencer re-runs the band search after the first timeout and sets
lock_fail after the second. Reaching lock clears the count of timeouts.

Spread and divider word
-----------------------

The profile adds step to the deviation every cycle for half_period cycles and then takes it back,
so the default makes 0.4999% at 31.997 kHz with a lowest mean N of 25.472. The deviation is
subtracted from the whole N (integer and fraction, with borrow) before it is split into the
modulator's integer and fraction. At N = 26.0 the first step therefore gives integer 25 with a
fraction just under 1, and s stays within 0 to 3.

The profile is built by adding and subtracting step, with no multiplier. The turn at the peak is
flagged a cycle ahead by a register, and the peak of each setting comes from the register block,
which forms it during the write's range check. The centre of the programmed range, its clamp at
25.0 and the modulator word are registers, so the word follows the deviation by one cycle.

The modulator's second accumulator is pipelined, and n_int is captured in the same edge as n_frac,
so s is the plain MASH 1-1 sequence of the word one cycle late. A word that changes its integer and
its fraction together (as at N = 26.0 when the spread starts) therefore keeps both in step, and the
mean divider phase does not move when the spread starts or stops.

step, half_period and spread_en itself are copied into the profile only at zero deviation. A
SPREAD write at the lowest point of the profile lets the old triangle run back to zero, and the new
step and half period then start together. Turning the spread off stops the profile at its next
zero.

Testbench
---------

benches/logic.py runs the RTL in Icarus under cocotb. Each case starts from reset and closes the
loop around the edge-by-edge model (model.pll.Loop with model.parameters.plan) every half
reference period. The model gives the divider edges and late, and the RTL gives s, band, tap, icp,
pre_en and pd. Registers are written with the APB master of cocotbext-apb. In every case the RTL's
s is compared bit for bit with the model's Python twin of the modulator (model/mash.py). The bench
prints failures, cases and unknown_outputs, and lists each failing case by name. The signoff bench
logic reads failures as logic_bench and unknown_outputs as reset_known, at tt only, because no
process corner bears on an RTL simulation.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - What it checks
   * - reset_known
     - Every output known in reset and after it, with div and late idle, and every register at its
       reset value. Each hand-driven access is followed cycle by cycle: pready low in its wait
       states and high in its last cycle, pslverr low for mapped reads, high for a read of an
       unmapped address and for a refused NDIV write of 24.0 (17 wait states)
   * - lock_from_reset
     - Lock with the planned band table, lock held for 300 cycles, last window within one count
   * - band_placed_0p3, 0p5, 0p7, 0p95
     - 3.84 GHz at that fraction of a step above a band (the spread range programmed empty so that
       the search aims at 3.84 GHz), the band nearer by count chosen, then lock
   * - band_placed_code0, code7
     - 3.84 GHz 20 MHz beyond band 0 or band 7, then lock
   * - calibration_fails
     - Every band too slow: cal_fail, loop open with vtune at the tap, no lock
   * - slipping_vco
     - Oscillator 10 MHz fast whatever vtune is: locked never rises, two band searches, then
       lock_fail
   * - loss_of_lock
     - The same slip after lock: locked drops, lol set and cleared by writing 1
   * - acquire_half_step
     - Target half a step between bands: lock_us, the later of locked and the phase error's 32-cycle
       mean within 100 ps of its settled value, at most 20 us
   * - spread_at_26
     - N = 26.0 with spread for a whole period: word within 25.0 to 26.0, block means of N following
       26 minus the deviation within 3/256, lock held
   * - write_spread_then_ndiv, write_ndiv_then_spread
     - Going from N = 25.6 with the full spread to N = 25.05 with a small one, in both orders: the
       low N is refused until the small setting runs
   * - spread_off_then_low_n
     - spread_en cleared while the profile is deep: N = 25.05 refused until the profile stops
   * - spread_on_after_lock
     - Spread turned on after lock with the target near the middle between two bands: vtune stays
       within 0.5 to 1.9 V and lock holds over a period
   * - spread_write_at_bottom
     - A SPREAD write at the lowest N: old profile back to zero in its own steps, new step and
       half period together, spread off stops at zero
   * - manual_restart_power_down
     - Manual band with restart counts one window and locks in that band, enable low powers down,
       enable high relocks
   * - illegal_n_refused, spread_below_25_refused
     - Writes of N outside 25.0 to 26.0 and of spread reaching below 25.0 refused with nothing
       changed, both ends of the range accepted
   * - search_power_cycle
     - Enable cleared and set again 400 cycles into the band search: a whole new search, a right
       band, lock
   * - search_restart_manual
     - Restart with manual band 5 written 400 cycles into the search: one window in band 5, lock
       there
   * - search_ndiv_restart
     - N = 25.2 written 400 cycles into the search, then a restart: band 3 (right for 25.2, where
       25.6 takes band 4), lock at the new N with the window's count and mean N checked
   * - ndiv_while_locked
     - N = 25.4 written while locked at 25.6: lock at the new N within 3,000 cycles, lol set if
       lock was lost, count right
   * - relock_after_transient
     - The oscillator 10 MHz fast for 100 cycles after lock: locked drops, lol set, relock with
       no band search and no failure flag
   * - calibration_fails_fast
     - Every band too fast: the search ends at band 0 in cal_fail with the loop open
   * - spread_off_while_locked
     - spread_en cleared deep in the profile: the profile runs back to zero in its own steps and
       stays there, locked never drops
   * - spread_phase_at_26
     - N = 26.0 locked, spread started and stopped: the divider's accumulated phase against the
       word that the modulator took has the same mean within a quarter VCO cycle before the
       start, in every 256-cycle block of the profile and after the stop
   * - macro_lock
     - A lock from reset with the logic driving the analog macro's Verilog view (views/gerspan_analog.v):
       band, tap and the rise of locked within 20% of the same lock around the model, and the output over
       2048 cycles after lock within 200 ppm of 25.6 times the reference

A run of benches/logic.py by hand on the RTL and bench of 4ffcf7e passed all 30 cases, with
unknown_outputs 0 and 97,693 cycles compared with the modulator twin without a mismatch. It
simulated 101,541 reference cycles in 131 CPU seconds. In macro_lock the view and the model both
chose band 4 and tap 4 and raised locked at 10.08 us.

The planted fault tests/faults/band_compare.patch inverts the nearer-band comparison. Run by hand
on a patched copy of the same tree, the bench failed 18 of its 30 cases, among them the band
placements, lock_from_reset, macro_lock and five of the new sequence cases (calibration_fails_fast
chose band 1 instead of 0). search_restart_manual and spread_phase_at_26 passed under the fault.
The case spread_phase_at_26 failed on a copy of the tree with the modulator as it was before the
pipeline (its mean phase moved -1.00 VCO cycles between before and after the spread, and one block
of the profile lay 1.12 cycles away), and each of the three cut-search cases failed on a copy whose
band search ignored the abort.

One lock for the model bench
----------------------------

``python3 benches/logic.py lock PARAMETERS.json`` runs one lock from reset around the model built
from a JSON file of model.parameters.Parameters. It writes the file's ICP table into the ICP
register, runs 4,500 cycles (30 us) and prints locked_us, settled_us and lock_us, all from the
release of reset. settled_us is when the 32-cycle mean of the phase error comes within 100 ps of
its settled value (the mean of the last 64 cycles) and stays there, and lock_us is the later of the
two. The command exits 1 when locked never rises or the phase never settles, and 2 when the
simulation leaves no result. With the planned parameters it printed locked_us 10.08, settled_us
9.08 and lock_us 10.08.
