PFD, charge pump and loop filter: design failures
==================================================

Inverting delay stage held the PFD in reset
-------------------------------------------

The first RC delay stage had three inversions, so the reset line sat high
with both flip-flops idle and UP and DN never rose. The stage now has a
driver and a squaring inverter only, and it is non-inverting.

Reset pulse twice the allowed width
-----------------------------------

With minimum-size gates and a rppd and MIM delay in the reset path, the
locked DN pulse was 390 to 470 ps at tt. The fan-out on the reset line and
on q was the larger part of it. The clock, reset and output gates were
resized, and the delay was cut down to a small RC.

Reset loop oscillated once the delay was short
----------------------------------------------

Without the RC the reset pulse was about 70 ps, shorter than the time the
master latch needs to clear through its feedback NOR and pass gate. The
flip-flop set again as soon as the clear ended, and UP and DN rang at
about 8 GHz for the rest of the cycle. The master's inverter became a
NAND with the inverted clear, so the slave input goes high two gates after
the clear starts, and the RC keeps the clear long enough in every corner.

Reset delay moved too much over the corners
-------------------------------------------

Gate delays change by a factor of two between ss_hot and ff_cold, while the
reset window (150 to 250 ps) allows 1.67. A rppd and MIM RC moves by 1.5.
The RC now uses rhigh, whose negative temperature coefficient offsets the
corner of its sheet resistance, into a thin-oxide MOS gate capacitor. The
locked DN pulse is then 202 ps at tt, 237 ps at ss_hot and 167 ps at
ff_cold (schematic, PFD alone with 10 fF loads).

Late flag set within the dither at ff_cold
------------------------------------------

With the reference delayed through rppd and MIM (20 um, 10 um square),
late rose at ff_cold for an UP pulse 0.3 ns longer than the locked one. The
delayed reference came too early there, because the RC is at its
fastest. The resistor was lengthened to 23 um. That run started from the
power-up state, which held DN high for the first cycles at ff_cold, so the
0.3 ns case at ff_cold was run again from a settled start in the pump bench
(see the late flag note below).

PFD crossed zero at the bottom of the spread
--------------------------------------------

With the bleed at 8% of Icp, the first pump bench runs at tt balanced at an
UP lead of about 250 ps at the PFD outputs, because the pump's own widening
of UP supplies the rest of the bleed charge. At N = 25.472 the modulator
moves the divider edge by up to 260 ps either way, so the smallest lead
came out near -10 ps and the PFD crossed zero. The bleed and the dummy feed
were raised to 12% of Icp (six units of the DN mirror's diode instead of
four). The locked lead is now 539 ps at tt and the smallest lead over the
pattern 277 ps (pump bench, schematic).

Late flag inside the locked range at ff_cold
--------------------------------------------

With the 12% bleed, the largest locked lead at ff_cold was 831 ps and late
rose at a lead of 855 ps, only 24 ps above it (pump bench, reference delay
rppd 23 um). ff_cold has both the largest locked lead and the fastest
delay. The resistor was lengthened to 30 um. Late now rises at 1006 ps of lead at ff_cold, 1145 ps at tt and
1273 ps at ss_hot, which is still below the lead of an UP pulse 1 ns longer
than the locked one (1489 ps at ss_hot).

Late missed a DN pulse 1 ns longer than the locked one
------------------------------------------------------

The delayed DN is sampled at the reference edge, which reaches its
flip-flop about 0.3 ns before UP rises. With the DN delay at rppd 10 um
into an 8 um MIM, late rose only once DN led by about 1.1 ns at tt (PFD
alone), so the pump bench's case of DN leading by 1 ns missed. The stage
was cut to rppd 2 um into a 4 um MIM. Late now rises for DN leading by
443 ps at tt, 742 ps at ss_hot and 437 ps at ff_cold. A locked cycle never
has DN leading, so the short delay costs no margin in lock.

Charge slope near lock against the DC current
---------------------------------------------

The loop's gain is the pump's charge slope near lock: the slope of a cycle's net charge against the phase
error, read by the model bench's PFD run (deck model_pfd, out forced at the lock vtune) over the locked
offset plus and minus 0.2 ns. Earlier model bench runs gave 217 uA against 256 uA of DC UP current at tt
(0.85) and 285 against 231 uA at ss_hot (1.23), and at ss_hot the slope moved from 255 to 285 uA between
the schematic and the extracted prescaler, although only the lock vtune, and with it out, had changed
(Gerspan architecture, Revision after the drawn prescaler and the flow).

We ran model_pfd by hand at code 6 on the schematic, with out at 1.29 V at tt and 1.47 V at ss_hot, the
locked range centred on 0.55 ns and the pump's inner nodes saved. Two of the three parts of the ratio came
from the run and one from the pump.

The operating point starts the dummy branch about 1.2 V below out, because UP sits high in it and the
buffer cannot source the DN current that the dummy then carries. The buffer brings the dummy back in
about 15 cycles (at tt 1.18 V at the first cycle, 60 mV at the eleventh, 4 mV at the twentieth), while the
run had two settling cycles before its locked range. Each volt of that difference moved about 25 fC a
cycle onto out through the UP steering node, so the two cycles of one error differed by up to 10 fC. The
run now settles for 16 cycles at the range's centre, and the two cycles then agree within 0.2 fC.

The deck's largest step of 100 ps moved the pump's switching with the time step sequence. The UP switch's
gate turned on 11 ps later at some phase errors than at others, in steps, though nothing in the circuit
differs before the divider edge, and the PFD's reset pulse read 214 to 222 ps at tt instead of 201 ps
(262 ps at ss_hot instead of 243 ps). The deck now takes a largest step of 20 ps (max_step). With the
longer settling the bench's PFD run then takes about 300 CPU s.

What remains is the UP level shifter at ss_hot. In the runs at a 10 ps step, the charge of a cycle follows
the UP switch's gate width times the DC current within 1% at both corners, and the gate turns on a fixed
delay after UP rises (169 ps at tt, 242 ps at ss_hot). Its turn-off delay after UP falls is fixed too at tt
(428 to 431 ps for UP pulses of 540 ps and more), but at ss_hot the latch's slow side (shift_b) rises 517 ps
after up_on, against 337 ps at tt, so the latch is still regenerating when an UP pulse of the locked width,
about 750 ps, ends. The turn-off delay then grows with the pulse (505, 601, 630, 639, 642 and 644 ps for UP
pulses of 473 to 973 ps), and the gate width grows 11% faster than UP over the locked range. The switches'
charge injection is a fixed charge a pulse and does not enter the slope. Nor does out: at ss_hot the DC
current is 230.6 uA from 0.63 to 1.77 V, and the slope at a 20 ps step is 255.1 uA with out at 1.29 V
against 253.4 uA at 1.47 V. The old run's cycles lay up to 9 fC (ss_hot) and 12 fC (tt) off a line through
them, so the move from 255 to 285 uA between two runs at ss_hot lies within its own scatter.

.. list-table:: Charge slope over the locked offset plus and minus 0.2 ns, code 6, schematic (uA)
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
   * - DC UP current at the lock vtune (model_pump by hand)
     - 255.9
     - 230.6
   * - Two settling cycles, 100 ps step (the old plan)
     - 243.5
     - 278.4
   * - 16 settling cycles, 100 ps step
     - 233.4
     - 260.9
   * - 16 settling cycles, 20 ps step (tt at 25 ps)
     - 255.5
     - 253.4
   * - 16 settling cycles, 10 ps step
     - 256.8
     - 253.4

The model bench on the mended run gives these figures from the model's linear loop, with the prescaler
extracted and every other block on its schematic. tt and ss_hot come from ``signoff sim
signoff/gerspan.toml model`` on commit 0307255, and the two passive crossings from ``signoff sim
signoff/crossings.toml model`` on commit 7841b43, which changed no measurement.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slope, DC current (uA)
     - Ratio
     - Bandwidth from the slope, from DC (MHz)
     - Phase margin from the slope, from DC (deg)
   * - tt
     - 255.3, 255.9
     - 0.998
     - 1.826, 1.830
     - 60.2, 60.2
   * - ss_hot
     - 254.0, 230.6
     - 1.102
     - 1.957, 1.797
     - 56.4, 58.1
   * - ss_bcs
     - 288.2, 287.7
     - 1.002
     - 1.666, 1.662
     - 63.8, 63.8
   * - ff_wcs
     - 230.9, 230.7
     - 1.001
     - 1.885, 1.883
     - 57.1, 57.1

The pump is left as it is here, and its slope at ss_hot stays 10% above its DC current, against the 5%
that Gerspan architecture asks of every corner and crossing. ff_cold and the two crossings at -40 C and
125 C were not run. To track its DC current, the UP shifter's latch must
finish well inside the locked UP pulse, which at ss_hot is about 750 ps.

Charge curve bent at short UP pulses at ss_hot
----------------------------------------------

In lock the PFD sees the locked offset plus the modulator's dither and the offset with which the loop
follows the spread, so the pump's charge must be straight over the locked offset plus and minus about
400 ps, not only near lock. The model bench's PFD run was widened to that range in 50 ps steps, and the
jitter estimate's MASH term now runs the loop cycle by cycle on the measured curve. On the cross-coupled
UP shifter the model bench at ss_hot (signoff sim at 5ce8a03, schematic with the prescaler extracted)
read a curve 32.3 fC off a line over 139 to 939 ps, with a local slope of 389 to 604 uA below 300 ps of
lead against 226 uA above 700 ps. That made the MASH term 3.58 ps against 1.04 ps for a straight pump,
and the jitter estimate 3.70 ps against the 1.5 ps row. tt and ff_cold read 14.3 and 4.5 fC and moved
the term by under 0.04 ps.

The cause was the latch. At ss_hot shift_a fell 170 ps after up_on, but shift_b rose to half the
supply only 515 ps after it, because the 2 um pull-up had to charge the 6 um switch gate and the
cascode's drain. An UP pulse shorter than about 600 ps ended while shift_b was still rising, the
pull-down then brought it down sooner, shift_a rose sooner, and the pulse lost charge. Widening the
pull-ups and pull-downs together did not help enough: with 8 um pull-ups shift_b still took 370 ps,
and the bend moved to the shortest leads (1525 uA in the first 50 ps of the range).

.. list-table:: UP shifter variants at ss_hot, code 6, PFD run by hand over 100 to 900 ps (schematic)
   :header-rows: 1

   * - Shifter
     - Slope near lock (uA)
     - Off a line over the range (fC)
   * - Cross-coupled, 2 um pull-ups (as it was)
     - 268
     - 27.8
   * - Cross-coupled, 8 um pull-ups, 16 um thin pull-downs, 4 um switches
     - 227
     - 69.7
   * - rppd loads of 3.9 kOhm, 8 um cascodes
     - none: the switch gate stopped at 1.2 V and the UP current fell
     -
   * - rppd loads of 3.4 kOhm, 16 um cascodes, 6 um thin pull-downs, 10% bleed (as built)
     - 239
     - 2.3, of which most lies below 160 ps of lead

The shifter is now a current-mode stage with rppd loads and no latch, its pull-downs widened so that
the switch gate reaches about 0.5 V, and the gates that drive them widened for the larger inputs. It
draws about 1 mA from vdd33. Each edge settles within about 0.3 ns at ss_hot whatever came before.
Because UP now stops sooner after its input, the UP widening fell from 242 to 135 ps at tt, and with
the 12% bleed the locked offset would have risen to about 700 ps, which left the late flag inside the
locked range at ff_cold. The bleed, its switches and the dummy feed went to 10% of Icp, which puts the
locked offset back at 534, 569 and 546 ps at tt, ss_hot and ff_cold.

On the tree of 6c4cd6b the model bench (signoff sim, schematic with the prescaler extracted) read the
curve within 0.98, 0.73 and 0.85 fC of a line at tt, ss_hot and ff_cold, the slope near lock 1.017,
1.045 and 1.008 times the DC UP current, and the MASH term through the curve 1.05, 1.00 and 1.10 ps
against 1.03, 1.00 and 1.09 ps for a straight pump. The phase margin at ss_hot rose from 54.29 to 54.98
degrees with the smaller slope, still under 55. The crossings' thin-oxide peak on the shifter's
pull-down drains moved from 1.383 to 1.365 V at ss_cold and from 1.379 to 1.358 V at ss_bcs, still
over 1.32 V.
