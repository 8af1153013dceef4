Crossings: design failures
==========================

``make crossings`` runs each block's shortest bench once at four corners that CI leaves out: ss at -40 C
and ff at 125 C, both at 1.14 V and 3.135 V, and ss against bcs passives and ff against wcs passives at
27 C and nominal supplies. The figures below come from that run on 2026-12-21 (schematic, with the
prescaler extracted in the benches that hold it) unless a paragraph names a run by hand. Those hand runs
used the crossing's own header and netlist with one change, in a copy of the netlist or of the bench,
and none of the changes is in circuits/ or benches/. The cases still open are listed in signoff/pending
as ``crossing_*``. The crossings' configuration was signoff/crossings.toml for these runs and is now
benches/crossings.toml with the same corners, because CI runs every configuration in signoff/.

Loop gain at the passive crossings
----------------------------------

These two crossings were expected to be the bandwidth's worst, but with the bandgap V/R bias Icp R1
stays at 2.64 to 2.71 V over all four (2.67 V at tt), and the model bench meets both rows: 1.66 MHz and
63.8 degrees at ss_bcs, 1.88 MHz and 57.1 degrees at ff_wcs. The loop gain now follows Kvco. The model
takes Kvco from its own band table (67.6 and 80.0 MHz/V at its lock points), while the vco bench gives
77.7 and 89.8 MHz/V at its own. With the vco bench's Kvco the same linear loop, rerun by hand on the
saved parameters, gives 1.92 MHz and 62.2 degrees at ss_bcs and 2.08 MHz and 55.1 degrees at ff_wcs,
which leaves ff_wcs at the edge of the phase margin row. The model bench's figures from the pump's
charge slope give 51.6 degrees there (phase_margin_slope_deg, no row).

The model bench now takes Kvco from the oscillator's description at the lock band and the pump's charge
slope as its gain. ``signoff sim benches/crossings.toml model`` on commit 82dd1f8 gave 1.93 MHz and 62.08
degrees at ss_bcs (77.7 MHz/V, 289 uA) and 2.08 MHz and 54.98 degrees at ff_wcs (89.8 MHz/V, 231 uA), so
the phase margin row misses at ff_wcs by 0.02 degrees. The slope and the DC current agree there to 0.1%,
so the miss comes from Kvco and the one ICP table, whose setting belongs to the pump's work across
corners. Status: open (``crossing_ff_wcs_model``).

Thin-oxide drain in the pump's UP shifter
-----------------------------------------

At ss_cold and ss_bcs the cp bench stops on its thin-oxide check, with 1.383 V and 1.379 V on a
pull-down drain against the 1.32 V rating. The drain rests at about 1.04 V, and the peak is a spike
about 43 ns into the kick run. With its pull-down off the drain carries nothing but its own junction and
the cascode's source, so we take the spike to be coupled from the latch node above the cascode, and the
MIM runs below bear that out. ff_hot gives 1.021 V, and the same bench run by hand at tt 1.249 V.

A larger decoupling capacitor on the cascode gate (0.6 pF in place of 0.15 pF) changed nothing (1.383 V
at ss_cold). A 6 by 6 um MIM from each thin drain to vss brought the peak to 1.293 V at ss_cold, 1.297 V
at ss_bcs, 1.171 V at tt and 0.963 V at ff_hot. It also lengthens the UP width that balances the bleed,
from 738 to 762 ps at ss_cold, 761 to 802 ps at ff_hot and 752 to 772 ps at tt, which moves the locked
offset that the bleed and the late delay were sized for. A 9 by 9 um MIM gave 1.285 V at ss_cold, so the
capacitor alone leaves only about 25 mV of margin. Status: open (``crossing_ss_cold_cp``,
``crossing_ss_bcs_cp``).

Late flag too slow at ss_cold
-----------------------------

The pump bench stops at ss_cold because late never rises in its coarse sweep, which reaches the largest
locked UP lead plus 0.625 ns (1.33 ns). A copy of the bench with twice as many coarse points found the
threshold at 1558 ps of UP lead (at ss_cold), against 988 ps at ff_hot, 1154 ps at ss_bcs and 1176 ps at
ff_wcs. With that threshold one of the four error cases raises no late (the UP pulse 1 ns longer than in
lock), so late_cases is 1 there. The spur and lead rows of that run are met (-52.3 dBc, smallest lead
171 ps). The UP delay of the late logic is an rppd and MIM RC squared by inverters, and both are at
their slow end at ss_cold (ss MOS at -40 C and 1.14 V, wcs resistor and MIM). Shortening the delay would
cost ff_hot, whose late margin is 143 ps. Status: open (``crossing_ss_cold_pump``).

Divider periods counted wrong at ss_cold and ss_bcs
---------------------------------------------------

divider_short counted 2 of 6 periods wrong at ss_cold and 5 of 7 at ss_bcs. The full divider bench, run
at the same two crossings with ``signoff sim benches/crossings.toml divider`` after ``make crossings``,
counted 6 of 17 and 9 of 18 wrong (divide_4g4). The prescaler and counters divided as commanded in all
four runs, read two other ways from the same waveforms:

- The time between div edges, in input periods, rounds to the commanded modulus in every judged period
  (for example 26.85 for 27 and 24.28 for 24 at ss_cold).
- Every prescaler output cycle, rounded to whole input periods, follows the commanded 8 and 9 pattern
  (51 cycles at ss_cold and 54 at ss_bcs in the full runs).

The bench counts input clock edges between div edges instead. At ss_bcs seven of the nine div edges of
the short run lie within 7 ps of an input clock edge, so the count flips by one either way, and the
wrong periods come in pairs that sum right. At ss_cold the div edge moves by up to 0.29 input periods
(66 ps) with the modulus history, so single periods are counted one short or one over. The same full run
at ss_cold gives an mc margin of -88 ps, against 75 ps on the schematic prescaler at this crossing
before it was drawn, with the gate swing at 109.6%.

The count now comes from the fractional position of each div edge among the input edges: a period is
wrong when its length rounds to another modulus or lies more than 0.35 input periods from a whole
number (gerspan/divider_measure.py). A true miscount moves the length by a whole period, so it is
still caught, and a delay that wanders with the modulus history is not. With it, ``signoff sim
benches/crossings.toml divider_short`` gave 0 of 6 at ss_cold and 0 of 7 at ss_bcs, and the full divider
bench 0 of 17 at ss_cold (extracted prescaler). The mc margin there stays at -88 ps: mc reaches the
gating pair after the point that the margin takes as the gate's opening, and the prescaler still
swallows in the right cycle. The full bench at ss_bcs then gave 0 of 18 with an mc margin of 196 ps
(run while its circuit was being moved into plain decks, whose text matched the old deck's). The
wander that the count now lets through is still a noise source in the loop (Divider design failures,
section "Div edge moves with the modulus history").

The tolerance answers the count, but the wander it tolerates is also a noise source. A div edge whose
delay depends on which of the last prescaler cycles divided by 9 turns the MASH's modulus sequence into
phase at the PFD, and the part of it that is not linear in s folds the modulator's shaped noise down
into the loop's band, where the loop passes it to the output. The review of the drawn prescaler and the
flow measured the delay with the divider bench's clocked runs on the extracted prescaler: 32 ps peak to
peak over the modulus histories at tt and 40 ps at ss_hot. Its estimate through the loop, with the MASH
twin and the spread on, is about 1.1 ps of jitter at tt and 1.4 ps at ss_hot (estimate), against a
budget of 0.25 ps for the divider, the PFD and this delay together. Almost all of it comes from the
prescaler's output stage, whose AC coupling (about 100 fF into 40 kOhm) drifts with the density of
divide-by-9 cycles. The CML core moves the edge 2.5 to 3 ps and the counters under 1 ps. The jitter
estimate does not count this source yet. The output stage is now DC-coupled, and the spread at the lock
point is 4.8, 6.9 and 3.8 ps at tt, ss_hot and ff_cold (divider bench by hand, extracted prescaler; divider
design failures, section "Output stage remembered the modulus history"). Status: open, until the divider
bench holds it to at most 4 ps at every corner.

Gain flatness at ss_cold
------------------------

kvco_spread_pct is 11.0% at ss_cold against 10%. In the lock band (band 6) the gain between 0.175 V
points stays within 80.4 to 88.3 MHz/V from 0.5 to 1.725 V, then reaches 96.0 MHz/V between 1.725 and
1.9 V. The gain at the lock point (1.45 V) is 87.3 MHz/V. The other three crossings give 3.5 to 9.5%.
Status: open (``crossing_ss_cold_vco``).

Jitter estimate at the passive crossings
----------------------------------------

The model bench gave rj_ps 1.71 ps at ss_bcs and 1.69 ps at ff_wcs against 1.5 ps, with the VCO term at
1.30 and 1.26 ps. With the estimate's sources corrected and the divider's delay by modulus history added
to the MASH twin's phase, the runs at 82dd1f8 give 2.42 ps at ss_bcs (MASH 2.18, VCO 1.01 ps) and 1.68
ps at ff_wcs (MASH 1.23, VCO 1.09 ps). This is the open jitter row of the CI corners, seen again at the
crossings. With the prescaler's output stage DC-coupled and the ladder mirror's gate filtered, the same
runs at c5e4c46 give 1.32 ps at ss_bcs (MASH 1.05 with the divider's delay spreading 6.28 ps, VCO 0.73 ps)
and 1.29 ps at ff_wcs (MASH 0.98, VCO 0.77 ps), and the phase margin at ff_wcs is 55.14 degrees. Status:
met for the jitter row of 1.5 ps and the phase margin; the stretch row of 1.2 ps stays open with the CI
corners (``jitter_stretch_corners``).
