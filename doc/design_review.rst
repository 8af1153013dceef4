Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it and kept only faults they could show. A second review of the plan added five more cases
(R1 to R5 below). The table gives each failing case, its severity, what the design does about it, and the
test or run that covers it. Where that test belongs to the logic and the model, which are not built yet, the
entry says so plainly: the case is then held by the written rule and by the pending list, not by a run.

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
     - Logic bench with placed band tables: not yet run (logic and model work). The loop bench runs the
       same rule to pick its preset band.
   * - 2
     - A lock window of one count in 64 is wider than any band miss, so locked rises with the phase still
       about 1 ns off and stays up while a railed loop slips.
     - serious
     - The PFD's late output, locked only after 256 cycles within one count and no late, a 10 us timeout
       with one re-search, then lock_fail.
     - The PFD's late output is built. It was swept over phase errors of both signs on the PFD alone, outside
       signoff (doc/failures/pump.rst); no bench prints it yet (pending pfd_late_bench). The lock detector and
       its model runs: not yet run (logic and model work).
   * - 3
     - At N = 26.0 the first spread step wraps the fraction, s runs to 4 and the divider counts 24.
       Clearing spread_en and then writing a low N is accepted while the profile is still deep.
     - serious
     - The deviation is subtracted from the whole N before the split, and every write to NDIV, SPREAD and
       CTRL is checked with the spread counted as applied until the profile is back at zero.
     - Logic bench at N = 26.0 with spread, and both write orders: not yet run (logic work). The modulator
       alone is tested at N = 26.0 (tests/test_mash.py).
   * - 4
     - With the band chosen at the undeviated N, half a step plus the spread needs Vtune below 0.5 V at
       ss_hot, so the bottom of each triangle is clipped.
     - serious
     - Search at the spread's centre, bands overlapping by 40% of a step, Kvco within 10% over 0.5 to 1.9 V,
       and preset taps for the count error.
     - The vco bench prints each band's reach below and above 1.2 V at every corner
       (vco.reach_low_mhz, vco.reach_high_mhz). The model run at ss_hot with spread: not yet run.
   * - 5
     - A pump current from the beta multiplier makes Icp R1 go as 1/(mu Cox R), so the crossings of
       transistor and passive corners move the bandwidth out of its limits.
     - serious
     - A VBE plus delta-VBE voltage across rppd drawn like R1 sets the pump and CML currents, so Icp R1
       depends on a resistor ratio.
     - The bias bench prints bias.icp_r1_v at every corner. The crossings were run once outside CI on the
       bias block alone (doc/failures/bias.rst gives the figures). Model bandwidth at the crossings: not yet
       run.
   * - 6
     - The varactor's 0.5 to 1.5 pF on vtune pulls the third pole down, and phase margin falls to 43.6
       degrees.
     - serious
     - The vtune capacitance is part of the filter design, with Icp about 250 uA and R1 about 10 kOhm.
     - The vco bench prints the vtune input capacitance (vco.cin_min_pf, vco.cin_max_pf). Model phase margin
       over the grid: not yet run.
   * - 7
     - A pump table indexed by band corrects nothing, since every band locks at 3.84 GHz with the same
       total capacitance.
     - serious
     - The pump table is indexed by the preset tap, which follows the lock Vtune.
     - The vco bench prints Kvco along Vtune (vco.kvco_min_mhz_v, vco.kvco_max_mhz_v). Model bandwidth with
       the table: not yet run.
   * - 8
     - Once the filter must hold over the corners, the MASH term alone reaches 1.14 to 1.59 ps.
     - serious
     - Loop gain held within 8%. The jitter stretch row is recorded as at risk at a corner.
     - Model jitter with each source: not yet run (model work).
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
     - The loop bench prints start_error_mhz (-7.1, -6.2 and +1.3 MHz at tt, ss_hot and ff_cold). The model
       comparison from that frequency: not yet run.
   * - 11
     - From half a band step, acquisition takes 6.4 to 6.7 us, and a lock read from the coarse flag claims
       an off-frequency clock.
     - moderate
     - Preset taps leave 8 MHz or less. Lock is the later of the flag and the phase within 100 ps.
     - Model run from reset: not yet run (model work).
   * - 12
     - A 2 us transistor run ends before the R1 C1 doublet has settled.
     - moderate
     - Start from a 0.5 ns step and run at least 3 us.
     - The loop bench's settling run goes 450 reference cycles (3 us) past the step and prints settle_us
       (2.12, 1.89 and 1.97 us at tt, ss_hot and ff_cold, with lock errors of 8.8, 9.0 and 8.7 ps over the
       last 64 cycles).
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
     - Not fixed yet. With band 4 held at 1.2 V, the oscillator moved 16.3 MHz from -40 to 125 C at tt
       (about -26 ppm/C). Half a band step (about 35 MHz) plus half the spread plus that drift needs about
       61 MHz of reach, against the smallest reach of 54.5 MHz down and 33.3 MHz up, so the case holds.
     - Three vco-bench transients at tt, -40, 27 and 125 C, outside signoff. Open in the pending list
       (vco_drift).
   * - R2
     - Turning spread on after a search made with spread off can need Vtune below 0.5 V.
     - serious
     - band_search always aims at the centre of the programmed spread range, whatever spread_en is.
     - Logic bench case: not yet run (logic work). The rule is written into band_search's entry in the
       pending list.
   * - R3
     - When div leads, a reference edge delayed by 1.3 ns finds DN low however long it lasted, so late
       misses a slipping loop and locked can rise.
     - serious
     - A delayed copy of DN is sampled at the undelayed reference edge, and UP at a delayed reference edge.
     - A sweep of phase errors of both signs on the PFD alone, outside signoff. At ff_cold the DN side fires
       from about 0.43 ns. No bench prints it yet (pending pfd_late_bench).
   * - R4
     - A SPREAD write at the lowest point of the profile can leave the deviation cycling away from zero, so
       spread never stops.
     - serious
     - Step and half period are copied into the profile generator together, only at zero deviation, and
       the range check covers old and new settings until then.
     - Logic bench case: not yet run (logic work). The rule is written into spread's entry in the pending
       list.
   * - R5
     - No bench starts the bias from zero current, so a part that fails to start passes every row.
     - serious
     - The bias bench ramps the supply and releases pd from zero current at every corner.
     - The bias bench's startup_us and ramp_startup_us at every corner, held by the rows bias_startup and
       bias_ramp_startup.
