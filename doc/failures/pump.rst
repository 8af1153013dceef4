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
0.3 ns case at ff_cold is still to be run again from a settled start.
