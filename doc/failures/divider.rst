Divider design failures
=======================

Closed divider has no operating point
-------------------------------------

With the counters closing the loop from pout back to mc, ngspice found no DC
operating point at ss_hot, and after the output converter changed, at tt as
well (gmin and source stepping both gave up on the cascode bias follower).
The prescaler and the counters each solved alone. The bench now ramps both
supplies from zero over 10 ns, so the run starts from the unpowered state and
the bias block and the latches start up as they do on the chip.

Start-up periods counted wrong
------------------------------

The first runs judged every period from the third divider edge on. With an
ideal bias current, the first periods up to about 100 ns at ss_hot and ff_cold
counted one cycle too many or too few, and the time from pout to the next Q4
edge drifted by about 350 ps over the first 200 ns while the HBTs' self-heating
settled. With the bias block, which starts from zero current in about 170 ns,
the divider counted wrong until about 210 ns at tt and ss_hot. Periods that
start before 240 ns are now start-up and are not judged, and the run is long
enough to judge at least 40 periods after that.

Divide-by-2 stalls at balance after start-up
--------------------------------------------

At 3.84 GHz and tt, and at ss_hot with the bias block, pout stopped for 44 to
60 ns after start-up while Q4 sat at zero differential. The divide-by-2 is a
loop of two identical latches driven by a balanced clock, so in a run without
noise its balanced state is exactly preserved until rounding breaks it. The
load on qb of its master latch is now 6% longer than on q (about 17 mV of
offset against a 300 mV swing), so the balanced state is no longer a fixed
point.

Kit buffer pins in the wrong order
----------------------------------

The first bench wired ``sg13g2_buf_1`` as input first. The kit cell takes the
output first (``X A VDD VSS``), so the power-down buffer drove its own tie-off
source. The instances were corrected.

Modulus path slower than its budget
-----------------------------------

The first cut took 255 to 265 ps at tt and about 390 ps at ss_hot from Q4
falling to pout rising (budget 150 ps), and 370 to 600 ps from pout to mc at
the gating pair. At ss_hot mc arrived after Q4 had opened the modulus gate,
and six periods in the first 100 ns counted wrong. The converter shifted Q4
down through a follower and a bypassed resistor into a thick-oxide pair with
a thin-oxide mirror, and mc passed through four inverters between its
flip-flop and the pair.

Q4 now reaches vdd through a MIM capacitor into a self-biased inverter, which
needs no level shift and takes 150 to 250 ps over the corners. mc drives the
pair straight from its flip-flop, with one inverter for its complement. The
margin from mc at the gating pair to Q4 rising went from 212 ps to 500 ps at
tt and to 330 ps at ss_hot (runs of benches/divider.py on the schematic, with
an ideal 20 uA bias current).

Mismatch samples at 4.4 GHz (open)
----------------------------------

In the divide_mismatch run at tt, mismatch sample 1 miscounts 13 of 41 periods and sample 4
one, and samples 3 and 5 stop with "timestep too small" in the prescaler's reference follower
and the bias block. The cause is not found yet; the row stays in the pending list.
