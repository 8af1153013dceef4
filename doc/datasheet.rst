Gerspan datasheet
=================

Gerspan is a PLL clocking IP on IHP SG13G2 that makes the 3.84 GHz transmit clock of a serial-link PHY
from a 150 MHz reference, with an optional 0.5% triangular down-spread at 32 kHz. It is a fractional-N
charge-pump PLL with a tri-state PFD, a current-steering pump with a 4-bit current code and seven preset
taps, a passive third-order filter, an HBT LC oscillator with eight bands and a pulse-swallow divider
(CML 8/9 prescaler and TSPC counters, N = 24 + s). A MASH 1-1 modulator dithers s around the mean N. The IP
comes as two parts: the analog macro ``pll`` (circuits/pll.sp) and the control logic ``gerspan_logic``
(rtl/), which starts the loop on its own after reset, searches the band, presets vtune, watches the lock and
makes the spread. The output is 150 MHz times N, and the registers accept a mean N from 25.0 to 26.0
(3.750 to 3.900 GHz). Every figure below names the run that made it and whether it comes from the model,
the schematic or the extracted layout.

Block diagram
-------------

::

                 +------------------------------------- pll ----------------------------------------+
  ref 150 MHz -+-+-> PFD --up/dn--> pump, buffer --> filter --vtune--> VCO, 8 bands --> out_buffer -+--> clk_outp/n
               | |    ^                                       |          | tank                     |
               | |    |                                       +-> vtune  v                          |
               | |    +-- div -- counters P=3, S <-- pout, mc --> prescaler 8/9, HBT CML            |
               | |   bias: currents for every block                                                 |
               | +----------------------------------------------------------------------------------+
               |       | div, late            ^ s0 s1, band0-2, icp0-3, pre_en, pre0-2, pd
               |       v                      |
               | +----------------------------------------------------------------------------------+
               +-+-> gerspan_logic on ref_clk: regs, sequencer, band_search, lock_detect,           |--> locked, lol,
      APB3 <-----+-> spread, mash11                                                                 |    cal_fail, lock_fail
                 +----------------------------------------------------------------------------------+

Each logic output reaches its macro input through a kit buffer cell. The testbenches use sg13g2_buf_1 for
the control bits and sg13g2_buf_2 for ref.

Ports and supplies
------------------

The analog macro runs from vdd33 (3.3 V) and vdd (1.2 V), each within 5%, over -40 to 125 C. The control
logic runs from vdd. vdd33 feeds the bias block, the pump and its buffer, the oscillator, the output
buffer and the prescaler's CML. vdd feeds the PFD, the counters and the 1.2 V parts of the other blocks
(the pump's level shifters, the band switch drivers and the prescaler's CMOS output and mc input).
With vdd33 up and vdd at zero the thin-oxide drains of the pump's UP level shifter rise above their 1.32 V
rating, so vdd must not lag vdd33 or be switched off while vdd33 is up.

.. list-table:: Analog macro ``pll``
   :header-rows: 1
   :widths: 18 8 7 10 57

   * - Port
     - Direction
     - Width
     - Domain
     - Description
   * - vdd33
     - supply
     - 1
     - 3.3 V
     - Analog supply
   * - vdd
     - supply
     - 1
     - 1.2 V
     - Supply of the PFD, counters and level shifters
   * - vss
     - ground
     - 1
     -
     - Common ground and substrate
   * - ref
     - in
     - 1
     - vdd
     - 150 MHz reference, CMOS level
   * - s0, s1
     - in
     - 2
     - vdd
     - Divider code from the modulator, N = 24 + s
   * - icp0 to icp3
     - in
     - 4
     - vdd
     - Pump current code, Icp = 100 + 25 x code uA (250 uA at code 6)
   * - pre_en
     - in
     - 1
     - vdd
     - High holds vtune at the preset tap with the pump parked on its dummy branch, and bypasses the
       filter of the oscillator's varactor-bias ladder
   * - pre0 to pre2
     - in
     - 3
     - vdd
     - Preset tap, nominally 0.63 + 0.19 x tap V (tap 3 at 1.2 V, taps 0 to 6)
   * - band0 to band2
     - in
     - 3
     - vdd
     - Oscillator band, 0 the lowest frequency
   * - pd
     - in
     - 1
     - vdd
     - Power-down of the analog blocks, active high
   * - clk_outp, clk_outn
     - out
     - 2
     - vdd33
     - Differential CML clock output, specified into 100 fF a side
   * - div
     - out
     - 1
     - vdd
     - Divider output, 150 MHz in lock
   * - late
     - out
     - 1
     - vdd
     - PFD late flag for the lock detector
   * - vtune
     - out
     - 1
     - analog
     - Loop filter output, brought out for test. Any load on this pin becomes part of the loop filter

.. list-table:: Control logic ``gerspan_logic``
   :header-rows: 1
   :widths: 28 8 7 10 47

   * - Port
     - Direction
     - Width
     - Domain
     - Description
   * - ref_clk
     - in
     - 1
     - vdd
     - The 150 MHz reference, also the APB clock
   * - rst_n
     - in
     - 1
     - vdd
     - Asynchronous reset, active low, also the APB reset. Release it away from a rising edge of ref_clk
   * - psel, penable, pwrite
     - in
     - 1 each
     - vdd
     - APB3 controls
   * - paddr
     - in
     - 8
     - vdd
     - APB3 word address
   * - pwdata
     - in
     - 32
     - vdd
     - APB3 write data
   * - prdata
     - out
     - 32
     - vdd
     - APB3 read data
   * - pready, pslverr
     - out
     - 1 each
     - vdd
     - From registers. pready rises after the access's wait states, and pslverr, valid with it,
       marks a refused write or an unmapped address
   * - div, late
     - in
     - 1 each
     - vdd
     - From the macro's div and late
   * - s
     - out
     - 2
     - vdd
     - To s0 and s1, launched on the falling edge of ref_clk, the MASH 1-1 sequence one reference
       cycle late
   * - band
     - out
     - 3
     - vdd
     - To band0 to band2
   * - pre_en, tap
     - out
     - 1, 3
     - vdd
     - To pre_en and pre0 to pre2
   * - icp
     - out
     - 4
     - vdd
     - To icp0 to icp3, the ICP register's entry for the present tap
   * - pd
     - out
     - 1
     - vdd
     - To pd
   * - locked, lol, cal_fail, lock_fail
     - out
     - 1 each
     - vdd
     - Status, the same bits as in STATUS

While rst_n is low, pd and pre_en are high, band is 4, tap is 3, icp is 6 and s is 1. The outputs that
reach the macro (band, pre_en, tap, icp and pd) leave through one register stage on the rising edge of
ref_clk, so they never glitch.

Characteristics
---------------

The figures are given at the three CI corners. tt is tt at 1.2 V and 3.3 V, 27 C. ss_hot is ss at 1.14 V
and 3.135 V, 125 C with wcs passives and HBTs. ff_cold is ff at 1.26 V and 3.465 V, -40 C with bcs
passives and HBTs. Typ is tt, and min and max are the extremes over the three corners, with the corner in
parentheses.

Each row names its run. Those of the pump, the loop and the model come from the clean-clone CI run of
44d3c68, the others from the CI of a444d95, whose blocks are the same for those rows. Both simulated the
prescaler extracted from its layout in every bench that holds it and every other block on its schematic.
They are the README's figures of the same runs. The model rows come from the model bench, whose
edge-by-edge model takes its parameters from block simulations at the same corner: the oscillator's
description at the lock band (the vco bench's own decks and points) and the pump's charge slope near lock
as the loop's gains, with the pump's measured charge curve in the jitter estimate's MASH term. Random
jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

.. list-table::
   :header-rows: 1
   :widths: 17 20 9 7 9 11 8 19

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Status
     - Run
   * - Loop bandwidth (MHz)
     - Closed-loop -3 dB of the jitter transfer, pump code 6, the pump's charge slope near lock as its gain
     - 2.01 (ff_cold)
     - 2.05
     - 2.08 (ss_hot)
     - 1.6 to 2.4
     - met
     - CI of 44d3c68, extracted prescaler, model bench (model)
   * - Phase margin (deg)
     - Open loop, with the PFD's sampling delay and the measured vtune load
     - 54.98 (ss_hot)
     - 58.25
     - 61.28 (ff_cold)
     - at least 55
     - not met
     - CI of 44d3c68, extracted prescaler, model bench (model)
   * - Random jitter (ps rms), estimate
     - 10 kHz to 100 MHz, spread on with its profile removed, the pump through its measured charge curve, the divider's delay by modulus history counted, reference apart
     - 1.31 (tt)
     - 1.31
     - 1.39 (ss_hot)
     - at most 1.5 (stretch 1.2)
     - met, stretch not met
     - CI of 44d3c68, extracted prescaler, model bench (model)
   * - Reference spur (dBc)
     - PFD, pump and filter at the lock point, with the measured oscillator gain
     - -54.0 (ss_hot)
     - -53.8
     - -51.7 (ff_cold)
     - at most -40 (stretch -45)
     - met, stretch met
     - CI of 44d3c68, extracted prescaler, pump bench (schematic)
   * - Peak down-spread deviation (%)
     - Reset value of SPREAD at N = 25.6, output frequency in 64-cycle means
     - 0.5002 (tt)
     - 0.5002
     - 0.5003 (ff_cold)
     - 0.45 to 0.55
     - met
     - CI of 44d3c68, extracted prescaler, model bench (model), RTL spread
   * - Lock time from reset (us)
     - From the release of rst_n, band search included, the later of locked and the phase error's 32-cycle mean within 100 ps of its settled value
     - 8.37 (tt)
     - 8.37
     - 10.21 (ss_hot)
     - at most 20
     - met
     - CI of 44d3c68, extracted prescaler, model bench (model), RTL sequencer
   * - Lock error (ps)
     - Largest departure of a 32-cycle mean phase from its settled value over the last 64 of 300 cycles after the step
     - 9.1 (ss_hot)
     - 9.3
     - 9.3 (tt)
     - at most 25
     - met
     - CI of 44d3c68, extracted prescaler, loop bench settling run (schematic)
   * - Settling time (us)
     - To 25 ps after the reference moves 0.3 ns, from a start near lock
     - 0.30 (ff_cold)
     - 0.58
     - 0.65 (ss_hot)
     -
     -
     - CI of 44d3c68, extracted prescaler, loop bench settling run (schematic)
   * - Output swing (Vppd)
     - clk_outp and clk_outn into 100 fF a side
     - 0.74 (ss_hot)
     - 0.84
     - 0.92 (ff_cold)
     - at least 0.4
     - met
     - CI of a444d95, extracted prescaler, vco bench (schematic)
   * - Bias start-up (us)
     - From the fall of pd, within the sequencer's 0.667 us bias wait
     - 0.165 (ff_cold)
     - 0.167
     - 0.222 (ss_hot)
     - at most 0.667
     - met
     - CI of a444d95, bias bench (schematic)
   * - Current from vdd33 (mA)
     - Eleven reference cycles on transistors started in lock
     - 15.12 (ss_hot)
     - 17.23
     - 19.75 (ff_cold)
     -
     -
     - CI of 44d3c68, extracted prescaler, loop bench transistor run (schematic)
   * - Current from vdd (mA)
     - The same run
     - 0.541 (ss_hot)
     - 0.577
     - 0.667 (ff_cold)
     -
     -
     - CI of 44d3c68, extracted prescaler, loop bench transistor run (schematic)
   * - Power (mW)
     - Both supplies, eleven reference cycles on transistors started in lock
     - 48.0 (ss_hot)
     - 57.6
     - 69.3 (ff_cold)
     - at most 90 at tt
     - met
     - CI of 44d3c68, extracted prescaler, loop bench transistor run (schematic)

The settling run keeps the PFD, the pump with its buffer, the filter and the bias on transistors, with the
oscillator's description at the lock band and an ideal divider. It starts near lock, with the filter at
the description's lock vtune and the pump free before the first reference edge, and the reference moves
0.3 ns earlier from its first edge after 20 ns. The lock error is measured from the settled phase, because the bleed (10% of
Icp) holds the locked PFD about 0.5 ns away from zero.

The oscillator covers the output range at every corner. The table gives the reach of the eight bands and
the lock point of the search.

.. list-table:: Tuning at each corner (CI of a444d95, vco bench, schematic with the extracted prescaler as the tank's load)
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Lowest band at vtune 0.5 V (GHz)
     - 3.530
     - 3.377
     - 3.704
     - at most 3.75
   * - Highest band at vtune 1.9 V (GHz)
     - 4.136
     - 3.962
     - 4.327
     - at least 3.90
   * - Smallest overlap of adjacent bands (MHz, share of a step)
     - 36.1, 60%
     - 27.5, 47%
     - 45.2, 74%
     - at least 0 and 40%
   * - Band and vtune for 3.84 GHz
     - 4, 1.30 V
     - 6, 1.47 V
     - 1, 1.51 V
     -
   * - Kvco at lock (MHz/V), its spread over 0.5 to 1.9 V
     - 83.7, 4.7%
     - 85.0, 3.0%
     - 81.5, 8.2%
     - spread at most 10%
   * - Vtune input capacitance (pF)
     - 0.71 to 1.52
     - 0.60 to 1.41
     - 0.81 to 1.59
     -
   * - Band held from 125 to -40 C and back, vtune's least distance to 0.5 or 1.9 V (V)
     - 0.57
     - 0.43
     - 0.39
     - at least 0

.. list-table:: Random jitter by source in ps rms (estimate, CI of 44d3c68, model bench, model)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - VCO (ladder path, tail path, tank)
     - 0.72 (0.68, 0.27, 0.11)
     - 0.91 (0.81, 0.43, 0.14)
     - 0.68 (0.67, 0.17, 0.07)
   * - Pump and bias (common with signs, private)
     - 0.26 (0.22, 0.14)
     - 0.26 (0.22, 0.15)
     - 0.23 (0.19, 0.12)
   * - Filter resistors
     - 0.05
     - 0.06
     - 0.04
   * - Divider and PFD edges
     - 0.11
     - 0.19
     - 0.08
   * - MASH quantization through the pump's measured charge curve, with the divider's delay by modulus history
     - 1.05
     - 1.00
     - 1.10
   * - Total
     - 1.31
     - 1.39
     - 1.32
   * - Reference, assumed crystal, not in the total
     - 0.051
     - 0.052
     - 0.051

The VCO term comes mostly from the varactor-bias ladder: the filter on its mirror's gate removes the bias
block's noise above about 320 kHz, and the ladder's own mirror is left. The MASH term counts the div edge's
delay against the modulus history, which the DC-coupled output stage took from 34 to 43 ps down to 3.8 to
6.9 ps, and it grows with the bandwidth, here 2.0 to 2.1 MHz. The MASH term comes from the loop run cycle
by cycle with each cycle's pump charge read off the PFD-into-pump curve over the locked offset plus and
minus 400 ps, so a pump whose charge bends over the leads of the locked loop shows in it. The pump's sources that every pump current
shares are summed with their signs per PFD state.
The reference is given for an assumed crystal of -90 dBc/Hz at 100 Hz, -120 at 1 kHz, -140 at 10 kHz,
-150 at 100 kHz and -155 from 1 MHz, and is not in the total.

Varactor bias filter
--------------------

The varactor-bias ladder sets the gate bias of every varactor slice, so any noise on its current moves
the frequency (about -2.0 MHz/uA of the ladder's own current at tt). Its mirror therefore takes its gate
through 10 kOhm of rppd (1 by 40 um) from a 50 pF MIM (183 by 183 um, 0.033 mm2), which puts a pole near
320 kHz, well below the loop bandwidth. The node behind the resistor is a copy of the oscillator's bias
diode at 15 times its current, which stays on and takes about 0.39 mA from vdd33. Seven transistors were
added (the copy's four, the bypass and the inverter that drives it), so the oscillator's netlist holds 36
PSP devices against 29 before.

The filter's time constant is about 0.5 us, too slow for the 100-cycle bias wait. While pre_en is high the
resistor is bypassed by a thin-oxide PMOS, and the copy's 300 uA charges the MIM within about 0.2 us of
the bias coming up. A first filter with 100 pF (0.067 mm2) took the ladder's gate 1.2 us after pd falls to
settle, so the MIM was halved to let the ladder follow the bias as fast as it did before the filter. The gate then holds the same voltage with pre_en high and low, so band search sees the
bias of the locked loop and the loop sees no frequency step when pre_en falls. The vco bench checks this
from zero supplies with the shortest sequence (bias wait, three band-search counts and the preset, pre_en
falling 5.987 us after pd) and with the tank held still.

.. list-table:: Ladder through start-up (CI of a444d95, vco bench, schematic)
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Largest tap error when pre_en falls, against the final value with pre_en low (mV)
     - 0.0001
     - 0.0000
     - 0.0002
     - at most 1
   * - Largest tap error at the end of the bias wait (mV)
     - -819
     - -1415
     - -400
     -
   * - Time after pd falls for every tap to stay within 1 mV (us)
     - 2.05
     - 2.44
     - 1.70
     -
   * - Largest tap change after pre_en falls (mV)
     - +0.83
     - +0.57
     - +1.14
     -
   * - Oscillator against the top tap at the lock band and 1.2 V (MHz/V)
     - -39.9
     - -47.8
     - -37.8
     -
   * - Frequency step when pre_en falls (MHz)
     - -0.033
     - -0.027
     - -0.043
     -

The taps follow the filter's gate with a time constant of about 0.2 us, the resistor string's with its tap
and varactor-gate capacitors, so the first band-search count after the bias wait still sees the ladder
moving. The step comes from the bypass's charge as it opens, and the oscillator's gain against the ladder
is measured from two runs at the lock band, one of them with 2 uA pulled from the ladder mirror's diode.

Registers
---------

The registers sit on an APB3 slave clocked by ref_clk. Every register is 32 bits wide at a word address,
and unused bits read 0. A read, a write to ICP, LOCK or STATUS and an access to an unmapped address take
one wait state. A write to CTRL, NDIV or SPREAD takes 17 wait states for its range check, and takes effect
in the cycle in which pready is high.

.. list-table::
   :header-rows: 1
   :widths: 8 10 14 13 55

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
     - Pump code of tap k in [4k+3:4k] for the seven taps, code 6 (250 uA) at reset
   * - 0x10
     - LOCK
     - RW
     - 0x0000_0641
     - [3:0] lock_tolerance (1 count), [7:4] late_limit (4 in 64 cycles), [11:8] timeout_windows
       (6 windows of 256 cycles)
   * - 0x14
     - STATUS
     - RO, bits 5 and 15 W1C
     - 0x0000_3400
     - [3:0] state, [4] locked, [5] lol (sticky), [6] cal_fail, [7] lock_fail, [10:8] band,
       [14:12] tap, [15] refused write (sticky), [25:16] last count

STATUS reads 0x0000_3400 only while rst_n is low. The sequencer leaves RESET at the first clock edge after
reset, so the first read normally shows state 1 (0x0000_3401).

A write to CTRL, NDIV or SPREAD is checked before it lands. It is refused when the highest N it would give
exceeds 26.0, or when the lowest N falls below 25.0 with the spread counted in. The spread counts while it
may still be applied: the new setting when spread_en is to be set, the programmed setting while spread_en
is set, and the running profile until it is back at zero deviation. A refused write raises pslverr, sets
bit 15 of STATUS and changes nothing else. For example, with the spread running at N = 25.6, clearing
spread_en and then writing N = 25.05 is refused until the profile reaches zero, and the same write is
accepted after that.

Software writes CTRL whole. A restart is a single write with enable and restart set. Clearing enable or
writing restart during the band search aborts it, and the next start runs a fresh search.

Start-up sequence
-----------------

After reset the logic starts the loop on its own at N = 25.6 with the spread off, so a part that is never
programmed still comes up at 3.84 GHz. The states below are the values of STATUS[3:0].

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
     - Clears cal_fail and lock_fail and goes to BIAS_WAIT when enabled
   * - 1
     - BIAS_WAIT
     - 0
     - 1
     - 100 cycles (0.667 us) for the bias and the oscillator to start, vtune held at tap 3
   * - 2
     - BAND_SEARCH
     - 0
     - 1
     - Band search with vtune at tap 3. Goes to PRESET with the chosen band and tap, or to CAL_FAIL
   * - 3
     - PRESET
     - 0
     - 1
     - 30 cycles (0.2 us) with vtune held at the chosen tap
   * - 4
     - ACQUIRE
     - 0
     - 0
     - Loop closed with the lock detector running. locked goes to LOCKED. The first timeout runs the band
       search again and the second goes to LOCK_FAIL
   * - 5
     - LOCKED
     - 0
     - 0
     - A loss of lock goes to LOSS_OF_LOCK and sets lol
   * - 6
     - LOSS_OF_LOCK
     - 0
     - 0
     - One cycle, then back to ACQUIRE with the lock detector restarted
   * - 7
     - CAL_FAIL
     - 0
     - 1
     - Loop left open with vtune at tap 3, until a restart
   * - 8
     - LOCK_FAIL
     - 0
     - 0
     - Loop left closed as it was, until a restart
   * - 9
     - POWER_DOWN
     - 1
     - 1
     - Entered from any state when enable is cleared. Setting enable again starts at BIAS_WAIT

locked rises after a window of 256 cycles (1.71 us) whose divider count lies within lock_tolerance of 256
and in which late never rose. Without lock, a timeout comes every timeout_windows windows (1536 cycles,
10.24 us, at reset). The lock time above is the later of the locked flag and the phase error's 32-cycle
mean settling within 100 ps. In the logic bench (model) locked rose after the phase had settled, at 10.08 against
9.08 us with the planned parameters and at 11.78 against 10.90 us from half a band step, so the PHY can
take locked as its start signal. Figure `Lock from reset`_ shows one lock from reset.

Modes
-----

Every mode is set through the registers. A change of NDIV keeps the band that the search chose for the old
N, so we restart the loop after any NDIV write to let the search run for the new N.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Mode
     - Setting
   * - Fractional
     - The reset mode. Write NDIV with N x 2^24, for example 0x194C_CCCD for N = 25.3 (3.795 GHz), then
       restart (CTRL = 0x0000_0101 with the spread off and the band search automatic).
   * - Integer
     - Write SPREAD = 0 and NDIV = 0x1900_0000 (N = 25, 3.750 GHz) or 0x1A00_0000 (N = 26, 3.900 GHz),
       then restart. With n_frac at zero the modulator holds s constant. SPREAD is cleared because the search
       aims at the centre of the programmed spread range, and a fractional search target would leave a
       residue in the modulator's accumulators. The restart passes through RESET, which clears them. The
       logic bench runs N = 26.0 only with the spread on, so no case covers this mode.
   * - Spread
     - Set spread_en (CTRL = 0x0000_0003). The default SPREAD gives 0.4999% at 31.997 kHz with a lowest mean
       N of 25.472. The peak deviation in N is step x half_period / 2^24, and the profile's period is
       2 x half_period reference cycles. The profile starts and stops only at zero deviation, and the search
       always aims at the centre of the programmed range, so spread can be turned on after lock without a
       new search.
   * - Manual band
     - Write CTRL with enable, manual, the band in manual_band and restart (0x0000_0145 for band 4). The
       search then counts that band alone and picks the preset tap the same way.
   * - Power-down
     - Clear enable (CTRL = 0x0000_0000). pd and pre_en go high from any state. Setting enable again runs
       the whole start-up from BIAS_WAIT. The current in power-down has not been measured.

Calibration
-----------

The band search holds vtune at tap 3 (1.2 V) and aims at the centre of the programmed spread range,
N minus half of step x half_period, limited to 25.0. Each trial sets a band, waits 32 cycles and counts
divider edges over 256 cycles, so a count of 256 is on target and one count is about 15 MHz. The binary
search starts at band 4 and takes three trials of 1.92 us each, plus a fourth when it ends at band 0. Of
the two bands that bracket the target, the one whose count is nearer 256 wins.

The count error e = count - 256 of the chosen band then picks the preset tap as 3 - e, one tap (0.19 V)
for about one count at 80 MHz/V. The loop starts at the top of the spread range, so the tap is raised by
half the programmed range in counts (one tap with the default spread), up to tap 6. The pump code for
acquisition and lock is the ICP register's entry for that tap.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Flag
     - Set when
     - What the integrator does
   * - cal_fail
     - 3 - e lies outside 0 to 6, so the chosen band is more than three counts (about 45 MHz) from the
       target and beyond the reach of the preset taps. The loop stays open
       with vtune at tap 3, and clk_out runs at that band's frequency, not at N times the reference.
     - Check the reference frequency and NDIV, read the band and the last count in STATUS, and restart. A
       part that fails again cannot reach the programmed N.
   * - lock_fail
     - Acquisition timed out twice, with one new band search in between. The loop stays closed as it was.
     - Treat clk_out as invalid. Check the reference and the supplies, then restart.
   * - lol
     - The loop had locked and then lost it, through a window off by lock_tolerance + 1 counts or more, or
       late_limit late cycles within 64. locked falls at once and the sequencer goes back to ACQUIRE
       without a new search.
     - Treat clk_out as invalid until locked rises again, then clear lol by writing 1 to STATUS bit 5. lol
       is sticky, so it also reports a loss that has since recovered.

cal_fail and lock_fail are cleared by a restart or by clearing and setting enable.

Verilog view
------------

views/gerspan_analog.v is a behavioural view of the analog macro for simulating it beside the control
logic. Its ports are those of ``pll`` in the same order (``ref`` is written ``\ref`` because it is a
SystemVerilog keyword, and the tap comes in as ``pre[2:0]``). The supplies must be 1, 1 and 0, or every
output goes to X. The view holds the band table with one tuning gain, the tri-state PFD with the bleed's
locked offset and its late flag, the pump's code and preset taps, the filter's R1, C1 and C2 solved exactly
between events, and the 24 + s divider, and it exports vtune as a real. It has no noise, no bias or
oscillator start-up, no PFD reset delay, no R3 pole and no divider delay. Its defaults are the model's
planned values (band 4 at 3.84 GHz at 1.2 V, 82 MHz a band, 80 MHz/V), and every value is a parameter.
It needs Icarus with -g2012. The logic bench's case macro_lock drives it from reset with the RTL: at tt
both it and the model chose band 4 and tap 4 and raised locked at 10.08 us, and the output after lock was
0.58 ppm below 25.6 times the reference (logic bench in the CI of 00ada7a, RTL in Icarus).

Open items
----------

The items below are rows of the specification not met yet, or parts not built. Each stands in the
project's pending list with its attempts, except count and sign. Those two rows were met before, so a miss
fails CI instead.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Item
     - Best figure and reason
     - Status
   * - Random jitter, stretch row
     - 1.31, 1.39 and 1.32 ps at tt, ss_hot and ff_cold against the stretch row's 1.2 ps (CI of 44d3c68,
       model bench, estimate), which meets the jitter row of 1.5 ps. The MASH term stands near 1 ps with the
       bandwidth at 2.0 to 2.1 MHz and the divider's delay spreading 4.8 and 6.9 ps at tt and ss_hot, and
       the ladder's own mirror carries most of the VCO term (jitter table above).
     - stretch not met, attempt 3 of 3
   * - Div edge's delay against the modulus history
     - 4.83, 6.86 and 3.78 ps at tt, ss_hot and ff_cold at the lock point against 4 ps (CI of a444d95, model
       bench, extracted prescaler), with the output stage DC-coupled. What is left comes from Q4's waveform
       after a divide-by-9 cycle and from the counters' load on pout.
     - not met, attempt 1 of 3
   * - Count and sign on transistors at every corner
     - The CI of 991b34e counted 3 of 10 divider periods wrong at ss_hot and the CI of 1c15166 1 of 10 at
       tt, both in the first period after the transistor run's start. The counters now start in a defined
       state with the first divider edge after the prescaler's start-up cycle, and the CI of 00ada7a
       (extracted prescaler) gave 0 count errors and 0 wrong-sign cycles at tt, ss_hot and ff_cold.
     - met at every corner
   * - Logic flow timing
     - Routed with no violation, setup slack 0.47 ns (slow) and 0.87 ns (fast) and hold slack 0.27 ns and
       0.10 ns with the 5% derate in the constraints (flow bench in a clean-clone CI run of 692f670,
       stopped later in its loop bench, and the same in the CI of 967634a and by hand on the RTL of
       8b34adf). The register block answers from registers with wait states, and the spread's word and
       the MASH's second accumulator are registered
     - met
   * - Logic layout DRC
     - The kit's KLayout deck (main rule set and density rules) finds no error on the flow's GDS with
       its metal and Activ fill (flow bench in a clean-clone CI run of 692f670, and flow/run.sh and the
       deck by hand on the RTL of e6cb145, where Activ stood at 35.94% against the kit's 35%). The
       clean-clone CI of 967634a found none on the earlier GDS with decoupling cells.
     - met
   * - Whole loop on transistors
     - ``make loop-full`` at tt before the repairs (96cd978, schematic) gave a lock error of 11.1 ps,
       0 count errors in 452 periods and 49.1 mW, but the settled phase drifted -86 ps/us over the last
       64 cycles and 13 cycles counted as wrong-sign against that window's mean. It has not been run again.
     - open
   * - Crossings
     - ``make crossings`` (schematic, extracted prescaler): the pump's UP shifter puts 1.38 V on a
       thin-oxide drain at ss with -40 C and with bcs passives, the late flag's delay is beyond the pump
       bench's sweep at ss and -40 C, Kvco is 11.0% off flat there, and the jitter estimate is 1.71 and
       1.69 ps at the passive crossings. Bandwidth and phase margin hold at both passive crossings.
     - not met, attempt 1 of 3
   * - 5 GHz variant
     - The second prescaler ratio is later work.
     - not built

Plots
-----

.. figure:: plots/vco_tuning_tt.png
   :width: 60%

   Frequency of every band against vtune, vco bench at tt (schematic, before the prescaler was drawn,
   plot committed with d3b4bcd, older than the tuning table above). The grey strip is 3.75 to 3.90 GHz.
   ``make vco`` redraws it.

.. figure:: plots/vco_tuning_ss_hot.png
   :width: 60%

   The same from the vco bench at ss_hot (schematic, plot committed with d3b4bcd).

.. figure:: plots/vco_tuning_ff_cold.png
   :width: 60%

   The same from the vco bench at ff_cold (schematic, plot committed with d3b4bcd).

.. _Lock from reset:

.. figure:: plots/lock_reset_tt.png
   :width: 70%

   Lock from reset, ``make model`` at tt with the RTL around the model (model, plot committed with
   8aa21dd with the first model, older than the figures above). The shading marks the band search, the
   preset and the acquisition, and locked rises at about 10 us.

.. figure:: plots/phase_noise_tt.png
   :width: 60%

   Phase noise at the output by source, model bench at tt in the CI of 44d3c68 (estimate, model), with the
   MASH term through the pump's measured charge curve. The reference's assumed crystal is drawn apart and
   is not in the total.

.. figure:: plots/lock_transient_tt.png
   :width: 70%

   Settling after the 0.3 ns phase step from a start near lock, loop bench settling run at tt in the
   CI of 44d3c68 (schematic PFD, pump, filter and bias, the oscillator's description at the
   lock band, ideal divider). The dashed lines are 25 ps either side of the settled phase.

.. figure:: plots/prescaler_layout.png
   :width: 100%

   The prescaler layout, 560 um by 71 um, drawn by ``make layout-plot`` from layout/prescaler.py at
   3b51a36. The prescaler is the one block drawn in layout. The CI of 991b34e gave 0 DRC
   errors and an LVS match (145 devices, 8 ports) on it, and its extracted netlist divided 4.4 GHz with
   mc changing every cycle without a wrong period at the three corners.
