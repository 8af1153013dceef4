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
