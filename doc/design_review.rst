Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it and kept only faults they could show. A second review of the plan added five more cases
(R1 to R5 below). The table gives each failing case, its severity, what the design does about it, and the
test or run that covers it. A later review of the first closed loop (L1 to L11, P1 to P7) follows in the
same form. Runs named "signoff sim" were made on the schematic, one bench at one corner, while the repairs
went in; the figures of the CI run are in the README.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 3-bit binary search ends on a bracketing band that can be 3.5 counts from the target while the
       other bracketing band is 1.7 counts away, so the half-step cal_fail bound fails a healthy part.
     - serious
     - All trial counts are kept and the nearer bracketing band wins, with a fourth window at code 0 or 7.
       cal_fail only beyond the reach of the preset taps.
     - Logic bench cases band_placed_0p3, 0p5, 0p7 and 0p95 and band_code0 and band_code7 (RTL around the
       model with placed band tables) pass. The planted fault band_compare fails 14 of the 22 cases (macro_lock among them, on a patched copy by hand). The loop
       bench runs the same rule to pick its preset band.
   * - 2
     - A lock window of one count in 64 is wider than any band miss, so locked rises with the phase still
       about 1 ns off and stays up while a railed loop slips.
     - serious
     - The PFD's late output, locked only after 256 cycles within one count and no late, a 10 us timeout
       with one re-search, then lock_fail.
     - The pump bench sweeps the late flag over phase errors of both signs and slips both ways at every
       corner (rows late_cases and late_margin). Logic bench cases slipping_vco (locked never rises, two
       searches, then lock_fail) and loss_of_lock pass. The model measures the late thresholds at each corner.
   * - 3
     - At N = 26.0 the first spread step wraps the fraction, s runs to 4 and the divider counts 24.
       Clearing spread_en and then writing a low N is accepted while the profile is still deep.
     - serious
     - The deviation is subtracted from the whole N before the split, and every write to NDIV, SPREAD and
       CTRL is checked with the spread counted as applied until the profile is back at zero.
     - Logic bench cases spread_at_26, write_spread_then_ndiv, write_ndiv_then_spread,
       spread_off_then_low_n and spread_below_25_refused pass. The modulator alone is tested at N = 26.0
       (tests/test_mash.py).
   * - 4
     - With the band chosen at the undeviated N, half a step plus the spread needs Vtune below 0.5 V at
       ss_hot, so the bottom of each triangle is clipped.
     - serious
     - Search at the spread's centre, bands overlapping by 40% of a step, Kvco within 10% over 0.5 to 1.9 V,
       and preset taps for the count error.
     - The vco bench holds band_overlap_share (at least 40% of a step) and kvco_flatness (within 10% over
       0.5 to 1.9 V) at every corner. Logic bench case spread_on_after_lock keeps vtune within 1.49 to
       1.75 V over a whole profile period. The model bench's deviation row runs with the spread on at every
       corner (0.5006% at tt and ss_hot in signoff sim).
   * - 5
     - A pump current from the beta multiplier makes Icp R1 go as 1/(mu Cox R), so the crossings of
       transistor and passive corners move the bandwidth out of its limits.
     - serious
     - A VBE plus delta-VBE voltage across rppd drawn like R1 sets the pump and CML currents, so Icp R1
       depends on a resistor ratio.
     - The bias bench prints bias.icp_r1_v at every corner, and `make crossings` at the four crossings
       (2.64 to 2.71 V, schematic). At the passive crossings the model bench gives 1.66 MHz and 63.8
       degrees (ss with bcs passives) and 1.88 MHz and 57.1 degrees (ff with wcs), both met (model). With
       the vco bench's Kvco in place of the model's band table, the linear loop gives 55.1 degrees at ff
       with wcs passives (doc/failures/crossings.rst). The gain and RC grid: not run.
   * - 6
     - The varactor's 0.5 to 1.5 pF on vtune pulls the third pole down, and phase margin falls to 43.6
       degrees.
     - serious
     - The vtune capacitance is part of the filter design, with Icp about 250 uA and R1 about 10 kOhm.
     - The vco bench prints the vtune input capacitance (0.70 to 1.51 pF at tt, 0.76 to 1.58 pF at ff_cold,
       a little over the 1.5 pF of the plan). The model bench measures the vtune load at the corner and
       prints phase_margin (59.7 and 57.3 degrees at tt and ss_hot in signoff sim). The grid: not run.
   * - 7
     - A pump table indexed by band corrects nothing, since every band locks at 3.84 GHz with the same
       total capacitance.
     - serious
     - The pump table is indexed by the preset tap, which follows the lock Vtune.
     - The vco bench prints Kvco along Vtune and holds its spread within 10% (6.6, 3.2 and 6.8% at tt,
       ss_hot and ff_cold). The model bench prints bandwidth with the programmed table at every corner. The
       table now holds code 6 on every tap, because Kvco is flat enough that one code meets the bandwidth at
       the three corners.
   * - 8
     - Once the filter must hold over the corners, the MASH term alone reaches 1.14 to 1.59 ps.
     - serious
     - Loop gain held within 8%. The jitter stretch row is recorded as at risk at a corner.
     - The model bench prints rj_ps with each source (model/noise.py, an estimate). Run by hand at tt it
       gave 1.49 ps, of which MASH 0.77, VCO 0.99 and pump and bias 0.81 ps; the VCO and pump terms are
       over their budgets (pending: jitter).
   * - 9
     - The bleed holds the locked PFD 0.53 ns off zero, so a raw phase error counts about half the cycles
       as wrong-sign.
     - serious
     - Phase error in the loop rows is measured from its settled value.
     - tests/test_measure.py: a synthetic locked record with the offset and MASH dither gives no wrong-sign
       cycle, and the same record with UP and DN swapped gives every large cycle wrong.
   * - 10
     - A start frequency error of 1 MHz changes the compared step response by up to 128%.
     - serious
     - The loop run holds the pump at its preset for 20 ns at its own step and method and measures the VCO
       there.
     - The loop bench prints start_error_mhz and runs the model from that frequency with the same 0.5 ns
       step (model/compare.py, tests/test_model_compare.py), printing model_error_pct (pending:
       model_agreement).
   * - 11
     - From half a band step, acquisition takes 6.4 to 6.7 us, and a lock read from the coarse flag claims
       an off-frequency clock.
     - moderate
     - Preset taps leave 8 MHz or less. Lock is the later of the flag and the phase within 100 ps.
     - Logic bench case acquire_half_step: locked at 11.78 us, phase settled at 10.90 us. The model bench
       prints lock_us as the later of the locked flag and the phase settling, from reset with the band search
       (10.08 and 8.68 us at tt and ss_hot in signoff sim). The worst band-search exit at every corner: not
       run.
   * - 12
     - A 2 us transistor run ends before the R1 C1 doublet has settled.
     - moderate
     - Start from a 0.5 ns step and run at least 3 us.
     - The loop bench's settling run goes 300 reference cycles (2 us) past the step, prints settle_us and
       drift_ps_per_us, and checks that it reached its stop time. make loop-full ran 3 us on transistors at
       tt.
   * - 13
     - The CPU time of the transistor loop was not known.
     - moderate
     - Measure it in the first closed loop.
     - The loop bench prints steps and cpu_s of its transistor run. At one job a core the transistor run
       took 16 to 19 ms a step at the three corners (26,625 steps in 431 CPU seconds at tt), and a 66-cycle
       trial of make loop-full took 285 steps a nanosecond, so 3 us costs about four CPU hours. That keeps
       the loop in the specification's two-run form at every corner in CI, with make loop-full at tt by
       hand: 890,892 steps in 15,572 CPU seconds at tt.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A band chosen hot has little room when the part cools with the band code held, so Vtune can leave its
       range over -40 to 125 C.
     - serious
     - The varactor bias ladder stands on one VBE, so every slice bias falls by about 1 mV/K and follows the
       varactor threshold. Band 4 at 1.2 V now moves about 1 MHz from -40 to 125 C at tt, against 16.3 MHz
       before.
     - Row vco_drift on the vco bench at every process corner: the band chosen at 125 C is held down to
       -40 C and the reverse, and the vtune for 3.84 GHz with the spread stays 0.36, 0.55 and 0.50 V inside
       0.5 to 1.9 V at tt, ss_hot and ff_cold (signoff sim).
   * - R2
     - Turning spread on after a search made with spread off can need Vtune below 0.5 V.
     - serious
     - band_search always aims at the centre of the programmed spread range, whatever spread_en is.
     - Logic bench case spread_on_after_lock passes: vtune stays within 1.49 to 1.75 V over a whole profile
       period.
   * - R3
     - When div leads, a reference edge delayed by 1.3 ns finds DN low however long it lasted, so late
       misses a slipping loop and locked can rise.
     - serious
     - A delayed copy of DN is sampled at the undelayed reference edge, and UP at a delayed reference edge.
     - The pump bench's late cases at every corner (row late_cases): phase errors of both signs, a missing
       and an extra divider edge. Logic bench case slipping_vco.
   * - R4
     - A SPREAD write at the lowest point of the profile can leave the deviation cycling away from zero, so
       spread never stops.
     - serious
     - Step and half period are copied into the profile generator together, only at zero deviation, and
       the range check covers old and new settings until then.
     - Logic bench case spread_write_at_bottom passes.
   * - R5
     - No bench starts the bias from zero current, so a part that fails to start passes every row.
     - serious
     - The bias bench ramps the supply and releases pd from zero current at every corner.
     - The bias bench's startup_us and ramp_startup_us at every corner, held by the rows bias_startup and
       bias_ramp_startup.

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The thick-oxide mc pair could not pass the 0.4 mA tail, so M swung 96 to 207 mV against the latches'
       300 mV.
     - serious
     - mc is turned into a CML level by a thick-oxide pair and followers, and steers an HBT pair under the
       Q4 pair. mb is loaded like m. The gate alone swings 304, 322 and 282 mV at tt, ss_hot and ff_cold.
     - Row modulus_gate_swing (M against the divide-by-2 swing: 106.8, 104.4 and 111.7%), divide_4g4 at
       three corners and divide_mismatch (0 errors in 5 samples), signoff sim of the divider bench.
   * - L2
     - The varactors' thin oxide saw up to 1.53 V with the tank swing.
     - serious
     - Fourteen thick-oxide varactors in seven slices, in inversion, with a coupling MIM 2.5 times the
       varactor.
     - Row varactor_stress (largest peak across two terminals: 3.24, 3.17 and 3.33 V against 3.63 V), with
       each slice's peak printed.
   * - L3
     - The output buffer's base-collector junction was forward by 0.415 to 0.456 V.
     - moderate
     - AC-coupled bases biased about 0.6 V below vdd33, with wire loads.
     - Rows hbt_forward (0.15, 0.07 and 0.24 V) and buffer_swing (0.84, 0.74 and 0.93 Vppd into 100 fF).
   * - L4
     - The divider bench drove 0.3 V a side, more than the tank gives, and Q = 10 was never simulated.
     - moderate
     - The divider bench measures the tank's swing at band 0 and 1.9 V with a Q = 10 coil, loaded by the
       buffer and the prescaler, and drives the divider with it.
     - divide_4g4 on 212, 161 and 261 mV a side at tt, ss_hot and ff_cold.
   * - L5
     - The divide-by-2 master had a 6% longer load, q4b carried no load, and ref2 sat half a swing low.
     - moderate
     - Equal loads, with the balance broken by a kick in the bench's power-up. q4b has a copy of the first
       output stage. The cascode base comes from a follower at the y level.
     - divide_4g4 and divide_mismatch, on the extracted prescaler since it is drawn. In the layout both
       nets of each pair run on neighbouring tracks of equal length (layout/prescaler.py).
   * - L6
     - The bleed left about 34 ps before the PFD crossed zero under the MASH dither.
     - serious
     - Bleed raised from 8 to 12% of Icp.
     - Row pump_lead at every corner (smallest UP lead 277, 228 and 336 ps) and pump_lead_mismatch over five
       samples, signoff sim of the pump bench. The larger bleed adds pump noise (jitter row).
   * - L7
     - The ten transistor cycles started from the preset tap, 6.2 MHz off at ss_hot.
     - serious
     - They start in lock: the filter at the settling run's final voltages, the pump free from the start,
       and the reference placed at the settled offset plus the mean of the modulator's dither.
     - Row sign_corners. The locked run with this start, run outside signoff at tt and ss_hot, showed no
       wrong-sign cycle in 11.
   * - L8
     - The fit used the nominal tap voltages, wrong_sign counted charge on typed-in capacitors, and the vtune
       load was typed in.
     - moderate
     - The fit uses the held vtune, the pump current is read through a 0 V source, and the vtune load is
       measured at the corner.
     - tests/test_loop_preset.py and tests/test_measure.py. The loop bench prints the held vtune and the
       measured load.
   * - L9
     - average_power accepted negative power, read_raw trimmed a short block, and the settling run did not
       check its stop time.
     - moderate
     - Each fails now.
     - tests/test_measure.py and tests/test_spice.py.
   * - L10
     - Twenty jobs on eight cores made each step 2.3 times dearer, and the loop chain was long.
     - serious
     - One job a core. The loop bench runs at most two ngspice processes, its trials two at a time, and its
       settling run 300 cycles at a 100 ps step. The divider bench fell from about 108,000 to 31,000 steps a
       run.
     - CI's printed wall time and doc/ci.rst.
   * - L11
     - With the band held, the oscillator moved 16.3 MHz from -40 to 125 C.
     - serious
     - As R1 above.
     - Row vco_drift at every corner.
   * - P1
     - The mc-swap fault would go blind once the prescaler is drawn.
     - serious
     - The fault inverts the sense of mc in the counters, which stay schematic.
     - Fault mc_sense fails row divide_short (bench divider_short, about 17,400 steps a corner). By hand at
       tt: the clean copy counts 0 of 6 periods wrong, the patched copy 6 of 6.
   * - P2
     - The fault phase and the main phase were not budgeted.
     - serious
     - Faults aimed at short benches, and a measured table per bench.
     - doc/ci.rst.
   * - P3
     - The model bench could exceed 10 CPU minutes a corner.
     - serious
     - Impulse sensitivity from kicks of both signs in two runs, the tank loaded by the prescaler's input
       stage alone, and the band table in one transient a band.
     - The model bench prints steps and CPU (about 435 CPU seconds at tt and ss_hot in signoff sim).
   * - P4
     - The late flag sat inside the MASH dither once the bleed grew.
     - serious
     - The late delays are sized with the bleed (UP side rppd 30 um, DN side 2 um and 4 um).
     - Rows late_margin (348, 517 and 159 ps) and late_cases at every corner, late_margin_mismatch over five
       samples. The model measures the late thresholds at each corner.
   * - P5
     - The prescaler had not met its worst crossing before drawing.
     - serious
     - None needed.
     - The divider bench at ss, -40 C, 1.14 and 3.135 V with wcs passives and HBTs, outside signoff: 0 errors
       in 16 periods on a 183 mV swing, gate swing 101.7%, mc margin 75 ps (the smallest of any run). On the
       extracted prescaler, ``signoff sim signoff/crossings.toml divider`` at that crossing gives 0 of 17
       with the divider count mended (doc/failures/crossings.rst) and an mc margin of -88 ps, with the
       prescaler still swallowing in the right cycle.
   * - P6
     - lock_error did not see a slow drift.
     - moderate
     - The settling run prints drift_ps_per_us from 32-cycle means over its last 64 cycles.
     - Loop bench figure drift_ps_per_us (-0.38 ps a microsecond at tt, -1.9 at ss_hot).
   * - P7
     - A row shown out of reach needs out_of_reach in the locked limits file.
     - moderate
     - Rows still unmet stand in signoff/pending with their attempts.
     - signoff/pending.
   * - P8
     - The register block's range check (step times half_period, then the compare with the lowest N) must
       settle inside a zero-wait-state APB access, about 10 ns at the kit's slow corner against 4.5 ns.
       Behind it, the spread's modulator word feeds the MASH's two chained 24-bit accumulators in one cycle.
     - serious
     - Not fixed. The check needs registers and wait states, and the spread and modulator path a register
       stage, with the model's MASH twin moved by the same cycle.
     - Flow rows setup_slow and setup_fast (-9.73 and -2.59 ns in signoff sim of the flow bench), pending.
