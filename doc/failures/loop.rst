Closed loop
===========

No operating point with the divider attached
--------------------------------------------

The first loop decks stopped in the operating point with "timestep too small" once the
prescaler and the counters were in. The prescaler's output stage is a self-biased inverter,
so at DC pout sits at mid-rail and every TSPC stage of the counters is half on. Newton
found no solution, with or without nodesets on the latches and the counter states. We now
start the loop once without its counters (mc held low, nodesets on the prescaler latches),
run it for 24 ns and keep its node voltages with ngspice's wrnodev. Every later run starts
from that snapshot as .ic lines. With pout clamped at a rail the counters have a clean
operating point.

A start-up from a supply ramp was tried first. It worked, but the bias and the oscillator
tail need about 300 ns to settle after the ramp, which cost 25 minutes of CPU a corner,
and a 10 ps step during that ramp lost convergence in the prescaler's gating pair.

An .ic across the coil
----------------------

Putting the tank nodes into the snapshot made the operating point unsolvable, because the
coil is a short at DC and the two clamps fight through it. The tank is left out of the
snapshot and restarts from a 60 ps current kick in each run.

CPU time of the all-transistor loop
-----------------------------------

With every block on transistors a time step costs 21 to 33 ms (2.4 to 3.7 Newton
iterations, with 11 us for each PSP transistor, 9 us for each HBT and 3 us for each rppd
resistor per iteration). A 3 us run at 5 ps steps is 600,000 steps, about 5.5 hours at
one corner from the transistor run's own rate. That is far beyond the 30-minute line of the specification, so the loop
bench uses the specification's two-run form at every corner: the settling run with the
transistor PFD, pump, filter and bias around an oscillator and divider fitted at the
corner, and ten reference cycles on transistors alone from the preset at the settled
phase.

d_cosim makes the operating point slow
--------------------------------------

Any XSPICE instance made the operating point of the loop deck take about 13,000 Newton
iterations against 2,000 without it (about 12 s). The transient itself costs the same.
We accept it, since it is paid once for each run.

Kit-device nodes in the snapshot
--------------------------------

The first whole run of the loop bench stopped at 0.45 ns of its first band trial with
"timestep too small" in an HBT of the bias block. wrnodev also writes the nodes inside kit
devices (the HBT's thermal and substrate nodes, the rppd's thermal node and the MIM's series
node), and clamping those at the snapshot left the devices' own states inconsistent. The
snapshot now keeps only the nets of our own subcircuits.
