Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it and kept only faults they could show. A second review of the plan added five more cases
(R1 to R5 below). The table gives each failing case, its severity, what the design does about it, and the
test or run that covers it. A later review of the first closed loop (L1 to L11, P1 to P7) and the
review of the drawn prescaler and the flow (D1 to D23, Q1 to Q5) follow in the same form. Runs named
"signoff sim" were made on the schematic, one bench at one corner, while the repairs went in, and the
figures of the CI run are in the README.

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
       model with placed band tables) pass. The planted fault band_compare fails 18 of the 30 cases (macro_lock among them, on a patched copy by hand at 4ffcf7e). The loop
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
       ss_hot and ff_cold in the CI of d3b4bcd, 6.3, 3.1 and 6.4% in the CI of 00ada7a). The model bench prints bandwidth with the programmed table at every corner. The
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
       model_agreement). The 20 ns hold did not settle the start, and D1 below replaces it.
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
     - They start in lock: first the filter at the settling run's final voltages and the reference at the
       settled offset; now, beside the settling run to shorten CI, the filter at the trials' lock vtune and
       the reference at the PFD-into-pump run's locked offset, judged against the settling run's settled
       value. The pump is free from the start, and the mean of the modulator's dither is added.
     - Row sign_corners. The locked run with the first start, run outside signoff at tt and ss_hot, showed
       no wrong-sign cycle in 11; with the present start, ``signoff sim`` at ac65142 showed none at tt and
       one at ff_cold, where the settling run had not settled, and with the settling run near lock none at
       ss_hot and ff_cold (loop design failures).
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
       run. Later the loop bench came to run up to four (a search stage's trials beside the vtune load, the
       oscillator's description beside the align run), and every ngspice run of every bench takes one of
       as many machine slots as cores.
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
       extracted prescaler, ``signoff sim benches/crossings.toml divider`` at that crossing gives 0 of 17
       with the divider count mended (doc/failures/crossings.rst) and an mc margin of -88 ps, with the
       prescaler still swallowing in the right cycle.
   * - P6
     - lock_error did not see a slow drift.
     - moderate
     - The settling run prints drift_ps_per_us from 32-cycle means over its last 64 cycles.
     - Loop bench figure drift_ps_per_us: -0.38 and -1.9 ps a microsecond at tt and ss_hot in signoff sim on
       the schematic prescaler, -3.1, -21.6 and 3.3 at tt, ss_hot and ff_cold in the CI of 00ada7a.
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

Review of the drawn prescaler and the flow
------------------------------------------

Five reviewers read the design once the prescaler was drawn and the logic went through the flow (D1 to
D23), and a sixth read the plan's revision that followed (Q1 to Q5). The figures in the failing cases
come from the reviewers' own short runs on the landed design (schematic, with the prescaler extracted)
and their loop arithmetic. The table names what is done about each finding and what covers it. A row
that is still open names what is missing, and its figures will come from CI once the fix lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The model and the settling run start from different states: at ss_hot the model starts 3.25
       MHz low with every filter node at one voltage, while the settling run releases the pump
       with 83 mV across R1 and takes a 363 ps step, so model_agreement reads 590%.
     - serious
     - The model starts from the settling run's own state at the pump's release (cpout, C1 and
       vtune, the fitted oscillator's frequency at that vtune and the phase error of the first
       divider edge) and runs the same modulator sequence.
     - Row model_agreement at every corner in CI, and tests/test_model_compare.py.
   * - D2
     - The agreement metric jumps on small changes: a response that never crosses zero is found to
       cross inside the final averaging window, and an overshoot is divided by a 14 ps feature, so
       close runs give 15.6% or 590%.
     - serious
     - A feature that one response has and the other lacks, or a zero crossing found only inside
       the final window, fails the row.
     - tests/test_model_compare.py, with responses of known answer, and model_agreement in CI.
   * - D3
     - Two oscillator fits are compared: at ss_hot the model bench's band table gives 74.5 MHz/V,
       the loop's trials 89.9 and the vco bench 84.8, and with the vco bench's gain the bandwidth
       at tt is 2.06 MHz, not 1.83.
     - serious
     - One oscillator description at a corner, measured by the vco bench's method at the lock band
       with the extracted prescaler as load, is used by the model bench, the settling run and the
       bandwidth rows.
     - Rows bandwidth, phase_margin and model_agreement in CI.
   * - D4
     - The pump's gain is taken as its DC current, while its charge slope near lock is 217 against
       256 uA at tt and 285 against 231 uA at ss_hot, so the loop spans 1.47 to 2.29 MHz over the
       corners.
     - serious
     - Partly fixed. The model and the linear loop use the pump's charge slope, and there is one
       ICP table, the RTL's reset values, for every bench. Open: the pump itself, whose charge
       slope must track its DC current within 5% at every corner and crossing.
     - Rows bandwidth and phase_margin in CI, and the model bench at ss_bcs and ff_wcs through the
       crossings' configuration. The slope's tracking: pending pump_slope_tracking.
   * - D5
     - The jitter estimate adds the pump's sources common to UP, DN and the bleed as power,
       although their transfers per PFD state nearly cancel in lock (0.593 ps as summed against
       0.017 ps with signs at tt).
     - serious
     - Common sources are summed with their signs in each PFD state, private sources as power.
     - Known-answer tests of the noise sum (tests/test_noise.py), and row jitter in CI.
   * - D6
     - The oscillator is pushed mostly through the varactor-bias ladder (-4.64 MHz/uA against
       +0.62 through the tail), whose noise was left out of the estimate.
     - serious
     - Both pushing paths and the ladder's devices are sources in the estimate. The ladder
       mirror's gate sits behind 10 kOhm and 50 pF, bypassed while pre_en is high, with a x15
       copy of the oscillator's diode behind the resistor, which charges the MIM and stays on, so
       the gate holds the same voltage with pre_en high and low. Open: the ladder's own mirror,
       which the filter cannot reach, and the ladder's settling during band search.
     - Row ladder_settled (vco bench) and row jitter in CI.
   * - D7
     - The noise decks ran the oscillator at 3.8749 GHz with only the prescaler's input stage as
       load, and the div edge's wander with the modulus history, hidden from the count by its
       0.35-cycle tolerance, was not counted.
     - moderate
     - Fixed. The noise decks run the oscillator at the model's lock point, and the divider's delay
       against the modulus history is measured there and added to the MASH twin's phase. The
       kicked and pushed runs load the tank with the extracted prescaler, dividing by 8, and the
       output buffer, and run within 0.06% of the description there at tt and ss_hot (signoff sim
       of the model bench at 536d6a2, schematic with the prescaler extracted). The held and bias
       decks keep the input stage, because no operating point is found with the prescaler powered.
     - Row jitter in CI, tests/test_noise.py and the divider bench's delay_spread_lock_ps.
   * - D8
     - The MASH term sets a floor of 0.80 to 1.19 ps over 1.6 to 2.4 MHz of bandwidth, and moving
       the third pole buys almost nothing.
     - moderate
     - Open. The bandwidth is to be centred in 1.65 to 1.95 MHz with the ICP table. A total of 1.0
       ps needs a change on the modulator's side.
     - Row jitter by source in CI. The bandwidth aim: none yet.
   * - D9
     - The thin-oxide drain of the pump's UP level shifter sits at 1.277 V through the preset at
       ss and -40 C against 1.32 V, with peaks of 1.383 V.
     - serious
     - Open: a weak keeper to vss on each drain, checked with the bleed balance.
     - The cp bench at every corner and crossing (pending crossing_ss_cold_cp and
       crossing_ss_bcs_cp).
   * - D10
     - The late delay moves 1.65:1 over the corners, so the pump bench's sweep never sees late at
       ss_cold.
     - moderate
     - Open: the late window timed from the locked oscillator or from a ratio to the reference
       period (Q5).
     - The pump bench's late rows at the corners and crossings (pending crossing_ss_cold_pump).
   * - D11
     - The prescaler's tails lack headroom: the gated masters' tail drains sit at 0.183 V at
       ss_cold, where a tail gives 341 against 400 uA.
     - moderate
     - Open: the ckl shift lowered to about 0.5 V, so every tail keeps at least 0.25 V at ss and
       -40 C.
     - None yet. A headroom figure of the prescaler bench is to come.
   * - D12
     - The pulse-swallow feedback is short in the schematic and long in the layout's single row
       (100 to 200 um), so the extracted prescaler reaches 5.65 GHz at ss_hot against 7.90 on the
       schematic, and the mc margin at ss_cold falls to -88 ps.
     - serious
     - Open: the prescaler redrawn in two rows with every feedback and swallow net at most 50 um
       long.
     - None yet. The prescaler bench at 6.6 GHz on the extracted layout is to come.
   * - D13
     - The layout script is a 987-line generator library with its own track router.
     - moderate
     - Open: subcells for the latch, the gated latch and the follower pair, joined by explicit
       wires, in about 450 lines.
     - Reading.
   * - D14
     - Band search ignores power-down and restart: power cycled during the search ends in CAL_FAIL
       on a part that locks.
     - serious
     - The sequencer aborts the search on power-down or restart, and the next start runs a fresh
       search.
     - Logic bench cases search_power_cycle, search_restart_manual and search_ndiv_restart, each cut
       400 cycles into the search. All three failed on a copy whose search ignored the abort (by hand).
   * - D15
     - The logic misses setup by up to 13 ns at the kit's slow corner (pslverr, the write enables
       and the MASH accumulators).
     - serious
     - Wait states and registered checks, the incremental spread, a registered modulator word and
       tap offset, and a pipelined MASH.
     - Rows setup_slow and setup_fast: 0.47 and 0.87 ns in the flow bench by hand on the RTL of
       8b34adf.
   * - D16
     - The MASH reads n_int a cycle out of step, so at N = 26.0 with spread the mean phase jumps
       by one VCO cycle each time the spread starts or stops.
     - moderate
     - n_int captured with n_frac and the second accumulator pipelined, so s is the plain sequence
       one cycle late (tests/test_mash.py shows the one-cycle delay).
     - Logic bench case spread_phase_at_26. On a copy with the earlier modulator (by hand) its mean
       phase moved -1.00 VCO cycles.
   * - D17
     - The logic bench has no case for a restart or an enable toggle during the search, an NDIV
       write while locked, a relock, cal_fail on the fast side, the spread switched off while
       locked, or pready and pslverr after reset.
     - moderate
     - The cases, each checking itself.
     - Logic bench cases ndiv_while_locked, relock_after_transient, calibration_fails_fast,
       spread_off_while_locked, the three cut-search cases and the reset test's access checks.
   * - D18
     - The flow repairs timing to 0.2 ns of margin and applies the 5% derate only afterwards.
     - moderate
     - The derate is set in flow/constraint.sdc, so the flow's repair after the clock tree and at
       global routing works against it. The timing sessions remove it for their underated reports
       and apply the constraints' own derate again.
     - Flow rows.
   * - D19
     - On a fresh clone, ``bash .ci/setup && make loop`` stops in 1.9 s, because no target builds
       the extracted prescaler netlist first.
     - serious
     - Every make target whose bench holds the prescaler (loop, model, vco, divider,
       divider_short, pump, prescaler, prescaler-speed, crossings, signoff) depends on
       ``extracted``, and those that need the RTL on ``rtl``. make loop-full runs every cell on
       its schematic and needs no extraction.
     - ``make -n`` of each target on a fresh clone lists the layout and the extraction first. A
       clean-clone run of the README's two commands: not made yet.
   * - D20
     - The README's crossings table showed passes where benches had stopped, because one edit put
       the CI corners' figures into the cp and spur rows.
     - serious
     - The cells are restored from the crossings run, stopped benches included, and the one row
       from a later run says so.
     - Reading against the crossings run's own table.
   * - D21
     - Figures and plots from older runs were not marked: the datasheet's tuning table (lock at tt
       in band 4 at 1.10 V against 1.29 V), plots from three older commits, and a drift of -0.38
       against -3.1 ps/us.
     - moderate
     - The datasheet takes the README's figures of the CI of 00ada7a and names the run of each.
       Every plot script puts its run and commit in the title, and the plots not redrawn are
       marked with the commit they came with. Open: the plots that need their bench's run to be
       redrawn.
     - Reading.
   * - D22
     - CI left out a configuration in signoff/ (the crossings'), while every configuration there
       must run.
     - moderate
     - The crossings' configuration is benches/crossings.toml, and .ci/run runs every
       configuration in signoff/.
     - tests/test_crossings.py (the configuration stays outside signoff/) and CI.
   * - D23
     - The div edge moves 32 to 41 ps with the modulus history, almost all of it in the
       prescaler's AC-coupled output stage, which adds about 1.1 ps of jitter at tt and 1.4 ps at
       ss_hot (estimate).
     - serious
     - Measured by the divider bench and counted in the jitter estimate. The output stage is
       DC-coupled and differential, and the spread at the lock point is 4.8, 6.9 and 3.8 ps at tt,
       ss_hot and ff_cold (extracted). Open: at most 4 ps at every corner.
     - Row divider_delay_spread (the model bench's lock-point run) and row jitter in CI.
   * - Q1
     - If the pump's charge slope drifts from its DC current (0.85 of it at tt, 1.23 at ss_hot),
       one pump table cannot hold the bandwidth: 1.75 MHz at tt gives 2.47 MHz at ss_hot. A table
       derived by the benches at each corner would pass every row while a programmed part fails.
     - serious
     - Partly fixed. One ICP table, the RTL's reset values, serves every corner and crossing, and
       no bench derives its own. Open: the pump's charge slope tracking its DC current within 5%.
     - Rows bandwidth and phase_margin in CI. A pump row of the project's own: none yet.
   * - Q2
     - A divider delay tied to the modulus history folds the MASH noise into the loop's band: 10
       ps tied to s = 3 costs 0.44 ps at 1.8 MHz.
     - serious
     - Partly fixed, as D23: the output stage is DC-coupled. Open: the spread at most 4 ps at every
       corner, with a retimer at the oscillator's rate if the core and counters leave more.
     - Row divider_delay_spread and row jitter in CI.
   * - Q3
     - A settling run that acquires, settles and steps again would grow from 2.0 to 7.7 us and
       cost 23 to 68 CPU minutes more a corner, past CI's limit.
     - serious
     - The settling run keeps its length, and the model starts from its state at the pump's
       release (D1).
     - Row model_agreement and CI's printed wall time.
   * - Q4
     - With the bandwidth at 2.1 MHz the MASH term is 1.04 ps and the total 1.24 ps, over the
       stretch row.
     - moderate
     - Open: bandwidth aim 1.65 to 1.95 MHz, with a budget of 1.13 ps at 1.8 MHz and 1.19 ps at
       1.95 MHz.
     - None yet. The jitter row at both ends of the aim is to come.
   * - Q5
     - An RC late delay cannot reach 1.25:1, because R times C alone moves 1.49:1 between bcs and
       wcs passives.
     - moderate
     - Open: the late window timed from the locked oscillator or from a ratio to the reference
       period.
     - The pump bench's late rows at the corners and crossings.
   * - E1
     - At ss_hot the UP shifter's latch bent the pump's charge at short pulses, and the MASH term read
       3.58 ps.
     - serious
     - Shifter with rppd loads, bleed 10%: the curve lies within 1 fC of a line.
     - Rows mash_jitter and jitter.
