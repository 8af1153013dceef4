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
started before 240 ns were then treated as start-up and not judged.

That start-up cost more than half of each run (53,000 of about 108,000 steps
at 4.5 ps). The bench now powers the divider up in a run of its own, at 200 ps
steps with the prescaler clock held still, and starts the clocked run from
its node voltages. The operating point that ngspice solves under those
voltages also settles the HBTs' thermal nodes, which are left free.

Divide-by-2 stalls at balance after start-up
--------------------------------------------

At 3.84 GHz and tt, and at ss_hot with the bias block, pout stopped for 44 to
60 ns after start-up while Q4 sat at zero differential. The divide-by-2 is a
loop of two identical latches driven by a balanced clock, so in a run without
noise its balanced state is exactly preserved until rounding breaks it. The
first fix made the load on qb of its master latch 6% longer.

That put an offset into the product to cure a property of the simulator, so
the loads are equal again and the bench breaks the balance instead. Its
power-up run puts one 50 uA, 60 ps current pulse across each latch of the
divide-by-2 (q4 and tm) once the tails are up.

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

Modulus gate starved
--------------------

The gate that forms M = Q4.mc steered its 0.4 mA tail with a thick-oxide NMOS
pair (5 um by 0.45 um) whose gates sat at the 1.14 to 1.26 V logic levels of mc.
It could not carry the tail. A DC run of the gate alone with 20 uA into ib gave
96, 151 and 207 mV of swing on M at ss_hot, tt and ff_cold, against the
latches' 300 mV, with the tail's drain at 50 to 141 mV. This was the likely
cause of the mismatch misses below.

mc now steers an HBT pair under the Q4 pair, stacked like the gated latches.
A thick-oxide pair with its own 0.2 mA tail turns mc and its complement into a
300 mV pair of levels below vdd33 (it only has to switch, and 20 um devices
keep its tail out of triode at 1.14 V), and two followers bring those levels
one VBE down. mb carries an idle HBT collector like m. The same DC run of the
gate alone now gives 304, 322 and 282 mV on M at tt, ss_hot and ff_cold.

The converter and its followers lengthen the mc path. The margin from mc at the
gating pair (now the followers' outputs crossing) to Q4 rising fell from 500 to
375 ps at tt and from 330 to 135 ps at ss_hot, and it is 75 ps at ss with
-40 C and low supplies. It is still positive everywhere, and the prescaler
divides right up to about one input cycle past it.

Divider bench drove harder than the tank
----------------------------------------

The bench drove the prescaler with 0.3 V peak a side, more than the tank gives
at its smallest (0.249 V at band 0 and vtune 1.9 V, tt, with the Q = 11 coil).
The bench now starts with a short run of the oscillator at band 0 and vtune
1.9 V with a Q = 10 coil, loaded by its output buffer and the prescaler, and
drives the divider with the swing and level it measures there. That swing is
much smaller at ss_hot than at tt: 212 mV a side at tt, 161 mV at ss_hot and
261 mV at ff_cold in the divider bench's runs on the schematic, and the divider
counted every period right on each.

Prescaler asymmetries
---------------------

Apart from the divide-by-2 load above, q4 carried the output MIM and the
self-biased inverter while q4b carried nothing. q4b now carries a copy of that
first stage. The cascode under the hold pair of the gated latches had its base
half a swing below the level of the y inputs, so holdlow sat about 0.28 V away
from sample at ss_hot. The base now comes from a follower off vdd33 at the y
followers' current, which puts it at the high level of y.

Oscillator operating point with the new prescaler
-------------------------------------------------

With the new prescaler on the tank, the operating point of the oscillator
deck failed ("timestep too small" in the isolation diode of the varactor well)
or passed depending only on the order of the subcircuits in the netlist. The
bench's oscillator run now gives the prescaler a supply of its own that ramps
up over the first nanosecond, so the operating point is that of the
oscillator without it.

Prescaler bias settles slowly
-----------------------------

A 300 ns power-up was not enough. ib_pre still moved 39 mV in its last 50 ns at
tt, because after the bias block is up (about 150 ns) its 20 uA charges all the
prescaler's mirror gates with a time constant of about 60 ns. A 500 ns run
served at the three corners, but at ss with -40 C and low supplies the bias
block comes up only at about 275 ns and ib_pre still moved 12 mV in the last
50 ns. The power-up run now lasts 650 ns, just inside the sequencer's 667 ns
bias wait.

Counters run wild in the power-up run
-------------------------------------

In mismatch sample 3 at tt the power-up run stopped with "timestep too small"
at 495 ns, in a latch of the divide-by-2, after 12,477 steps where the other
samples took about 3,000. With the clock held, Q4 stands still, so the
AC-coupled output stage settles at its own threshold and pout sits near
mid-rail. That half opens every TSPC stage of the counters, and in this sample
pout wandered around mid-rail and clocked them at random. The power-up run now
puts 5 uA into the output stage's input, which holds pout low (the loop bench
leaves the counters out of its power-up run for the same reason). The same
sample's power-up then took 2,570 steps and 12 CPU seconds.

Second period miscounted at the cold crossing
---------------------------------------------

At ss with -40 C and low supplies, the period from the second divider edge
of the clocked run counted 23 where 24 was commanded, and the 15 after it
counted right. The first prescaler cycles after the clock starts came out 7.7,
7.9 and 8.0 input cycles long while the self-bias of the AC-coupled output
stage settled (its time constant is about 4 ns), so pout and div moved by a
fraction of an input cycle from period to period. Letting that stage start from
its own threshold in the clocked run did not remove it. The bench now treats
the first two periods as start-up and judges from the third divider edge on.

Mismatch samples at 4.4 GHz
---------------------------

In the divide_mismatch run at tt with the first prescaler, mismatch sample 1
miscounted 13 of 41 periods and sample 4 one, and samples 3 and 5 stopped with
"timestep too small" in the prescaler's reference follower and the bias block.
With the modulus gate rebuilt, the loads balanced and the drive taken from the
tank, every one of the five samples counted all 17 periods right (divider
bench at tt on the schematic, with the bench as it now stands), with tank
swings of 206 to 219 mV a side, the mc margin between 373 and 379 ps and the
gate swing 105 to 109% of the latch swing.

A mismatch sample one period short
----------------------------------

With the extracted prescaler, the third mismatch sample at ss_hot
(`signoff sim` of the divider bench) gave its first judged divider edge at
18.8 ns against 13.3 ns in the nominal run, so only 15 of the 16 periods fit
in the clocked run, although every one counted right. The run stopped at
16 + 2.2 of the longest periods. It now lasts one longest period more
(6 ns, about 1,300 steps).

Div edge moves with the modulus history
---------------------------------------

The div edge does not come a fixed time after the input edge that the divider
counts. Its delay moves with the moduli of the last two periods, by 34 ps peak
to peak at the lock point at tt. The divider bench measures it in its nominal
run at 4.4 GHz and in a second clocked run at the lock point (3.84 GHz, the
band and vtune that its own short tank runs find at the corner). Each div edge
is taken against the edge of an ideal divider that counts the same input
cycles, and the delays are averaged by history: the s of the period that the
edge ends and the s of the period before it. The counters load s at the div
edge that starts a period, so a period's s is the one sampled at its first
edge. In the tt run at 4.4 GHz below, the delays grouped by the s of the
period that ends at the edge scatter by 1.5 ps rms, and grouped by the s
loaded at the edge by 11.3 ps. A plain 4-bit LFSR never reaches its all-zero
state, so its s sequence never holds s = 0 twice in a row and the history
(0, 0) would be missing. The decks' LFSR lets that state in after 0001, so any
16 periods hold all 16 histories. Mismatch samples leave the lock-point run
out.

``signoff sim signoff/gerspan.toml divider`` at tt and at ss_hot gave these
delays at the lock point, in ps from the mean of the 16 histories, with the
prescaler extracted and every other block on its schematic. The ff_cold column
comes from the same bench run by hand with signoff's netlist and a header of the
same form for ff_cold, nominal run only:

==========  ==  ======  =======  =======
Previous s  s   tt      ss_hot   ff_cold
==========  ==  ======  =======  =======
0           0    +12.3    +14.8     +8.2
0           1    +10.0    +12.3     +7.5
0           2     +1.5     +1.7     +2.2
0           3    -19.4    -24.0    -15.2
1           0    +11.1    +13.2     +7.4
1           1     +8.6    +11.2     +6.1
1           2     -0.7     -0.8     +0.6
1           3    -21.7    -27.1    -16.8
2           0    +12.8    +15.7     +8.8
2           1     +9.6    +12.7     +7.0
2           2     +1.7     +1.7     +2.7
2           3    -18.2    -22.3    -14.3
3           0     +8.9    +11.3     +6.2
3           1     +5.9     +7.6     +4.8
3           2     -1.0     -1.6     +1.0
3           3    -21.3    -26.5    -16.2
==========  ==  ======  =======  =======

The same runs gave these spreads (peak to peak over the 16 histories):

=======  ===============  ==================  ===================  =====================
Corner   Lock point       At the lock point   At 4.4 GHz           At 4.4 GHz, 5 samples
=======  ===============  ==================  ===================  =====================
tt       band 4, 1.310 V  34.5 ps             33.2 ps              32.4 to 33.3 ps
ss_hot   band 6, 1.498 V  42.8 ps             41.1 ps              39.9 to 41.4 ps
ff_cold  band 1, 1.485 V  25.6 ps             24.7 ps              not run
=======  ===============  ==================  ===================  =====================

Every edge lies within 0.1 to 0.6 ps rms of its history's mean. A fit of the
same waveforms (the tt runs repeated by hand, with the same figures) to the
prescaler cycles that divided by 9 gives -18.7 ps for a divide-by-9 in the
last prescaler cycle before the edge and -8.2 ps one cycle back at 4.4 GHz
(-20.5 and -7.9 ps at the lock point), with 0.6 ps rms left.

The count is not disturbed. A period counts wrong only when its length lies
more than 0.35 input cycles from the commanded modulus (Crossings: design
failures, section "Divider periods counted wrong at ss_cold and ss_bcs"), and
34 ps is 0.13 of a cycle at 3.84 GHz. In the loop, however, this delay is a
noise source. The PFD compares the div edge with the reference, so each
period's delay adds to the phase error. s follows the MASH 1-1, whose noise
lies at high frequencies, and a delay that follows s linearly would stay
there. The table is far from linear in s (steps of about 3, 8 and 20 ps from
one s to the next), so the delay holds terms that the modulator does not
shape, and they fold the MASH noise into the loop band. The review of the
drawn prescaler (Design review of the plan, section "Review of the drawn
prescaler and the flow", finding D23) traced most of it to the AC-coupled
output stage of the prescaler and estimated 1.1 ps at tt and 1.4 ps at ss_hot
of added jitter (estimate, model). The plan (Gerspan architecture, section
"Revision after the drawn prescaler and the flow") makes that stage DC-coupled
and differential, and holds the spread at the lock point to at most 4 ps at
every corner. gerspan/divider_history.py makes the same lock-point run for the
model bench, whose jitter estimate is to add each period's delay to the MASH
twin's phase.

The lock-point run (tank, power-up and clocked runs) takes 30,965 steps at tt,
30,953 at ss_hot and 30,984 at ff_cold. In the signoff runs it took 1,165 and
879 CPU s (37.6 and 28.4 ms a step, with about twice as many jobs as cores on
the machine), and 653 CPU s at ff_cold by hand (21.1 ms a step). A run by hand
at tt one period longer took 505 CPU s (15.6 ms a step). The band search
before it took three short tank runs of about 1,400 steps each at tt, six at
ss_hot and five at ff_cold. The output stage has since been DC-coupled (next
section).

Output stage remembered the modulus history
-------------------------------------------

The AC-coupled output stage set its own threshold through its feedback
resistor, so its operating point was the mean of Q4 over the last few
nanoseconds (about 100 fF into 40 kOhm). A divide-by-9 cycle holds Q4 high one
input cycle longer, which moved that threshold, and with it the time at which
pout rose. The divider bench in the CI of 7ec4760 (extracted prescaler) gave
these delays at 4.4 GHz and tt, in ps from the mean of the 16 histories:

==========  =======  =======  =======  =======
Previous s  s = 0    s = 1    s = 2    s = 3
==========  =======  =======  =======  =======
0            +12.42    +9.78    +0.96   -18.07
1            +11.11    +8.45    -1.16   -20.43
2            +12.75    +8.67    +0.91   -17.01
3             +8.71    +5.30    -1.94   -20.44
==========  =======  =======  =======  =======

Its spreads at 4.4 GHz were 33.19, 41.14 and 24.66 ps at tt, ss_hot and
ff_cold, and the model bench's lock-point run in the same CI gave 34.47, 42.79
and 25.64 ps.

Q4 and Q4b now reach pout DC-coupled. Each drives an npn13G2 follower into an
rppd divider to vss (11.6 and 7.3 kOhm, 0.13 mA) with a 27 fF MIM across its
upper leg, and the two taps, near 0.9 V, drive a thin-oxide pair on a 0.2 mA
tail from ib with a pMOS mirror on vdd. Two inverters (4/2 um and 12/6 um)
follow. The divider needs no bias current, so the thin gates stay at 0.39 of
vdd33 less a VBE when ib is off or vdd33 ramps: at most 1.03 V in runs of the
stage alone at the three corners, with vdd33 ramped over 10 ns, 100 ns and
1 us, vdd on or off and ib on or off. In the same runs with the tail off, the
mirror's nodes floated up to 1.38 V at ff_cold, so each now has a 28 kOhm
rhigh to vss, which holds them under 0.76 V. Each divider tap settles with a
time constant of about 0.15 ns (4.5 kOhm against 35 fF), and the stage alone, driven by ideal Q4 edges,
moves by 0.4 ps at most between high phases of 4 and 5 input cycles. Q4
falling to pout rising takes 233 ps at tt, 318 ps at ss_hot and 180 ps at
ff_cold with the stage extracted. The stage draws 0.26 mA from vdd33 whether
or not ib is on, and 0.24 mA from vdd.

With the stage extracted, the divider bench (`signoff sim`, nominal run at
4.4 GHz) and its lock-point run by hand (the bench's band search and
gerspan/divider_history.py, with the header and netlist of that signoff run)
give these spreads:

=======  ===============  ==================  ==========
Corner   Lock point       At the lock point   At 4.4 GHz
=======  ===============  ==================  ==========
tt       band 4, 1.310 V  4.83 ps             4.69 ps
ss_hot   band 6, 1.498 V  6.86 ps             6.79 ps
ff_cold  band 1, 1.486 V  3.78 ps             3.75 ps
=======  ===============  ==================  ==========

The CI of a444d95 printed the same spreads, 4.83, 6.86 and 3.78 ps at the lock point (model bench, row
divider_delay_spread) and 4.69, 6.79 and 3.75 ps at 4.4 GHz (divider bench), all on the extracted prescaler.

The lock-point delays at ss_hot, in ps from the mean of the histories:

==========  =======  =======  =======  =======
Previous s  s = 0    s = 1    s = 2    s = 3
==========  =======  =======  =======  =======
0             -1.44    -0.68    +1.83    +2.83
1             -2.49    +0.03    -1.19    +0.68
2             -0.47    +1.32    -0.29    +4.37
3             -1.82    -2.25    -1.85    +1.42
==========  =======  =======  =======  =======

What is left was split by timing Q4, pout and div in the same runs. At ss_hot
the CML core moves Q4 by 2.0 ps, most of it (+1.2 ps) when the last prescaler
cycle divided by 9, and the counters move div against pout by 1.8 ps. Their
load on pout follows the s they are loading, which moved pout by 0.9 ps for
each step of s at ss_hot with the first 6/3 um driver on the schematic, and
doubling the driver halved that. The stage moves by 3.7 ps, mostly later when
the last one or two prescaler cycles divided by 9. It is not the bias line:
with the comparator's tail on a bias of its own instead of ib, a schematic run
at ss_hot gave the same stage part (3.3 against 3.5 ps, spread 5.6 against
5.8 ps). The stage alone, driven by ideal Q4 edges, moves only 0.4 ps, so the
stage turns some difference in the latch's Q4 waveform other than its crossing
into delay. Q4 comes out of a divide-by-9 cycle with a different edge: in the
same ss_hot run on the schematic, its common mode at the falling crossing is
15 mV lower and its difference 150 ps before the crossing 12 mV smaller when
the last prescaler cycle divided by 9, and exactly those edges take the stage
1.5 to 2.5 ps longer. A faster comparator with better common-mode rejection
would take less from that.
A schematic run with a quarter of the time step gave the same spread within
0.1 ps, so none of this is the solver's. Without the stage's part the table
would span 2.0, 3.4 and 1.4 ps at tt, ss_hot and ff_cold. A 0.4 mA tail, tried
on the schematic, stopped the power-up run at ss_hot twice with "timestep too
small" and was not kept. Status: open at tt and ss_hot. If a better
comparator and the counters' load still leave more than 4 ps, div is retimed by
a CML flip-flop at the oscillator's rate, which the plan holds in reserve for
this.
