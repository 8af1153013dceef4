Loop model and model bench
==========================

Failures met while writing the edge-by-edge model (model/) and the model bench (benches/model.py,
gerspan/model_measure.py). Figures are from the bench's block runs on the schematic, at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The band-table transient stopped at 0.05 ps ("timestep too small") when vtune started at the lowest
       tap, 0.63 V, through 50 ohm
     - The operating point at that vtune left the tank kick without a solution in the first step. The same deck
       started at 1.2 V runs
     - Every band's transient starts at 1.2 V for 2.5 ns, then steps vtune through the seven taps
   * - With 1.4 ns a tap, the lowest band gave five tank periods, one short of the two settling and three
       measured periods asked for
     - The dwell was counted in periods of the highest band
     - Each tap's frequency is the mean of the whole periods that start 0.55 ns after its step (at least two),
       and every period must lie within 1% of that mean
   * - The first PFD cycle had no UP rising edge, and a DN pulse of the DN sweep fell inside the cycle before
     - UP already sits high in the operating point, and a divider that leads by 0.6 ns fires inside a window
       of one period taken from the cycle's first edge
     - The first cycle is not read, and each window ends just before the next cycle's first edge
   * - The UP widening read from the cycle at zero phase error was -19 ps, against about 260 ps from the cycles
       at 0.2 to 0.5 ns
     - The pump turns on about 0.2 ns after its input, so a 0.2 ns pulse delivers far less than Icp times its
       width. The charge is not linear in the phase error near the locked offset either
     - The PFD run covers the locked offset plus and minus 0.2 ns, about the modulator's dither. The offset
       is where the charge crosses zero, and the widening is set so that the model, with the DC currents,
       locks at that same offset
   * - Two cycles at the same phase error differed by up to 20 fC
     - Slow nodes of the pump carry charge over from the cycle before
     - Every error of the locked range is run twice and only the second cycle is read. pump_history_fc
       prints the largest difference. The slow node was the dummy branch coming back from the operating
       point, and after 16 settling cycles the two cycles agree within 0.2 fC (hand runs of model_pfd)
   * - After the late flag of the PFD was retimed, the DN threshold read -157 ps, between a settling cycle
       and the first point of the DN sweep
     - The last cycle of a run has no following edge and is not read, so the DN sweep was taken one cycle
       early. The new DN threshold, about -0.4 ns at tt, also lay outside the sweep (-0.6 to -1.65 ns)
     - The runs are planned in named groups that the parser maps back onto the cycles, a closing cycle
       follows the last sweep, and the DN sweep covers -0.15 to -1.2 ns. A sweep in which late is already
       high at its first point fails
   * - Band 7 stopped with "timestep too small" in an HBT of the bias block or the oscillator, once at a vtune
       step of 30 ps and once at a constant 1.39 V (5 ps step, tt, revised oscillator). At ff_cold bands 1
       and 5 stopped the same way in the prescaler's reference follower after 300 ps ramps of vtune, and
       bands 4 and 7 in the oscillator and the bias block after 500 ps ramps
     - It depends on the time step and on how fast vtune moves: each point tried alone passes with vtune
       held constant, and band 1 at ff_cold passes with 500 ps ramps
     - vtune moves to each tap in a 500 ps ramp (dwell 1.9 ns) and the step is 4.5 ps (50 a period at
       4.4 GHz). tt and ss_hot passed with 300 ps ramps and a 1.7 ns dwell, but the last tt run, with 500 ps
       ramps, stopped 14 ns into a band in the oscillator's pair. A band whose transient stops is now run
       again alone, first with a 300 ps ramp and then at a 3.5 ps step, and the bench prints how many bands
       it ran again (vco_bands_run_again); it fails if a band stops in every retry. At tt band 6 needed one
       retry (make model)
   * - The oscillator deck had no operating point with the revised prescaler
     - Newton finds no solution with the prescaler powered, as the vco bench found
     - As in the vco bench, the prescaler has its own supply, off in the operating point and ramped up over the
       first 0.5 ns of each transient
   * - The Icarus run of the RTL spread profile gave only x for s
     - rst_n was low from time zero, which gives no negedge to the asynchronous resets
     - The bench pulses rst_n low after time zero
   * - The pump's charge slope near the locked offset is not its DC current: 0.217 mA against 0.256 mA at tt
       (code 6), 0.333 mA against 0.300 mA at ss_hot (code 9). Taken as the loop gain, it gave 1.56 MHz at tt
       with code 6, and 2.48 MHz and 50.5 degrees at ss_hot with code 9. The linear model with those ratios
       found no single code that met both corners
     - The charge curves point to the pump's late turn-on, which moves between corners, so the gain at lock
       does not track Icp R1 as the bandgap V/R bias intends. No run isolated it. The slope is also
       uncertain, because two cycles at the same error differ by up to 16 fC, as much as 0.1 ns of phase
       error changes the charge
     - Most of the ratio came from the run: the dummy branch was still slewing from its operating point and
       the deck's 100 ps largest step moved the pump's switching (PFD, charge pump and loop filter: design
       failures, "Charge slope near lock against the DC current"). The run now settles for 16 cycles and
       steps at most 20 ps. The model and the linear loop take the slope as the pump's gain, as Gerspan
       architecture (Revision after the drawn prescaler and the flow) asks, and the bench prints the DC
       figures (bandwidth_dc_mhz, phase_margin_dc_deg) and the ratio (pump_slope_ratio) beside them

The pump deck's supplies through numparam at ff_cold
----------------------------------------------------

The CI run of commit bc14a77 stopped the model bench at ff_cold, and with it the loop bench's model
comparison: in the pump sweep, code 12 with DN on found no operating point at vforce = 0.82 V ("trouble
with xbias.xq1"). The bench's circuit had just moved from Python into the plain deck
benches/model_pump.cir, which took vdd and vdd33 as `{vdd}` and `{vdd33}`, while the old deck wrote
them as plain numbers (1.26 and 3.465). numparam reads such values back up to one ulp away, and the
bias block's operating point at that sweep point sits close enough to the edge of convergence for that
to matter. The pump and PFD decks now take the supplies as their own parameters, which the bench writes
in as plain numbers. The pump deck filled that way at ff_cold ran all 48 sweeps by hand.

The band table's gain read low
------------------------------

The band table gave 75.4 MHz/V at the lock point at tt (band 4) and 74.5 MHz/V at ss_hot (band 6),
where the vco bench found 85.5 and 84.8 MHz/V and the loop bench's preset trials 89.9 MHz/V at ss_hot.
The table's deck held every band in one transient and stepped vtune through the seven taps, with a
500 ps ramp and 1.9 ns a tap, and read each tap from 0.45 ns after its ramp.

Each varactor gate is held at its tap through 10 kOhm and sits between a MIM of about 330 fF to the
tank and the varactor itself, whose source and drain are vtune. A step of vtune first carries the gate
along through the varactor, so the gate-to-channel voltage changes by less than the step, and the rest
follows only through the 10 kOhm (about 5 ns, and the taps' own filter behind them). Two runs by hand at
tt, on the schematic of every cell, show the lag in band 4 at tap 4 (1.39 V), the frequency read over
2 ns windows (the runs saved the tank alone, not the gates):

.. list-table::
   :header-rows: 1

   * - Window from
     - vtune at 1.39 V from the start (GHz)
     - vtune stepped from 1.2 V at 2.5 ns (GHz)
     - Difference (MHz)
   * - 3.5 ns
     - 3.86599
     - 3.86395
     - -2.04
   * - 5 ns
     - 3.86503
     - 3.86326
     - -1.77
   * - 8 ns
     - 3.86455
     - 3.86298
     - -1.57
   * - 12 ns
     - 3.86439
     - 3.86294
     - -1.45

The step of 0.19 V is worth about 16 MHz, so the table's window read it about 13% short, which is the
gap between the table and the vco bench. Ten nanoseconds later it was still 9% short. Note that the
point started at 1.39 V drifts too, by -1.9 MHz over its first 30 ns (cause not isolated). Every point
of the vco bench is read at the same time after its start, so such a drift moves the band but hardly
its gain.

A dwell long enough for the gates would cost more than the whole bench, so every point of the table
now starts from its own operating point (benches/model_bands.cir): bands and taps are stepped in the
deck's control section, and each point reads six or more periods from 2.5 ns, as the vco bench's points
do. Band 4 run that way by hand at tt gave 81.1 to 86.7 MHz/V between taps (86.7 MHz/V from 1.2 to
1.39 V), against 80.5 to 89.2 MHz/V in the vco bench. The bench then measures the oscillator's
description at the lock band (gerspan/oscillator.py, the vco bench's own decks and points) and takes the
lock vtune, Kvco and the vtune load from it. It prints the table's own gain at the lock point as
kvco_table_mhz_v beside kvco_mhz_v.

`signoff sim signoff/gerspan.toml model --corner ss_hot` on commit 3fd0286 (schematic, prescaler
extracted) gave kvco_table_mhz_v 85.1 and kvco_mhz_v 84.8 MHz/V in band 6 at 1.469 V, as the vco
bench gave in the CI of 00ada7a. With the higher gain the model's loop gives 2.01 MHz and 55.8 degrees, where the CI of
00ada7a gave 1.80 MHz and 58.1 degrees, so the phase margin at ss_hot now stands 0.8 degrees above its
limit. At tt the same bench on commit 48bf611 gave 85.5 MHz/V from both the table and the description in
band 4, 2.06 MHz and 58.2 degrees (1.83 MHz and 60.2 degrees in the CI of 00ada7a), and took 1,923 CPU s
of ngspice in all. The band table costs more now, 280 ns of transient against 126 ns before. On a
shared machine its deck of bands 0 to 3 took 519 CPU s at ss_hot, and the two decks took 545 and
548 CPU s at tt (about 32,000 steps each).
