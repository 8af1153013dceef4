Closed loop
===========

No operating point with the divider attached
--------------------------------------------

The first loop decks stopped in the operating point with "timestep too small" once the
prescaler and the counters were in. The prescaler's output stage is a self-biased inverter,
so at DC pout sits at mid-rail and every TSPC stage of the counters is half on. Newton
found no solution, with or without nodesets on the latches and the counter states. The
loop was then started once without its counters (mc held low, nodesets on the prescaler
latches) from an operating point, run for 24 ns, and its node voltages kept with ngspice's
wrnodev. Every later run starts from that snapshot as .ic lines. With pout clamped at a
rail the counters have a clean operating point.

A start-up from a supply ramp had been tried before that. It worked, but the bias and the
oscillator tail needed about 300 ns to settle after the ramp, which cost 25 minutes of CPU
a corner at a 10 ps step, and one such run lost convergence in the prescaler's gating pair.

No operating point at ss_hot and ff_cold
----------------------------------------

That start-up worked at tt only. At ss_hot and ff_cold the operating point of the loop
without counters failed after gmin and source stepping ("The temperature limiting function
received NaN" from an HBT's self-heating node, then "timestep too small"). The start-up is
now a power-up: both supplies ramp from zero in 10 ns, the bias block starts as it does on
the chip, and the run goes on at 50 ps steps until the bias outputs have stopped moving.

That power-up failed in its turn at every corner with "timestep too small" at 170 to
350 ns, in an HBT of the bias, the oscillator or the prescaler. Twenty runs of the deck at
tt, ss_hot and ff_cold with gear, a 20 ps step, tighter or looser tolerances, more Newton
iterations, a larger gmin, a slower ramp and self-heating off all stopped at the same
moment. Saving every node showed the cause: as the tail currents came up, the prescaler's
CML ring began to self-oscillate on its balanced clock, a few GHz sampled at 50 ps. A 30 uA
offset into the prescaler's two input followers holds its clock still, and with that the
runs passed the bias start and then stopped again at ff_cold at 345 ns, once the balanced
tank began to oscillate. A 20 ohm resistor across the tank holds the oscillator off. Both
are parts of the power-up run alone: the follower bases and the tank are outside the
snapshot, and no later run has them.

The bias outputs into the oscillator's and the prescaler's mirrors settle slowly: at tt,
ib_vco was 13 mV short of its final value at 400 ns and 0.7 mV short at 700 ns. The
power-up therefore runs to 700 ns and stops the bench if any bias output moved more than
3 mV in its last 100 ns.

An .ic across the coil
----------------------

Putting the tank nodes into the snapshot made the operating point unsolvable, because the
coil is a short at DC and the two clamps fight through it. The tank is left out of the
snapshot and restarts from a 60 ps current kick in each run.

CPU time of the all-transistor loop
-----------------------------------

With every block on transistors a time step first cost 37 to 40 ms, measured while CI ran
twenty ngspice jobs on eight cores. At one job a core the same transistor runs cost 16 to
19 ms a step, and a 66-cycle trial of make loop-full took 285 steps a nanosecond (the
d_cosim instance adds rejected steps to the 200 of the 5 ps step), so a 3 us run is about
867,000 steps and four CPU hours at one corner. That is far beyond the 30-minute line of
the specification, so the loop bench uses the specification's two-run form at every corner: the settling run with the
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

A wrong-sign cycle at ss_hot
----------------------------

The first loop runs at ss_hot and ff_cold met lock_error, count_errors and power, and at
ss_hot the ten transistor cycles showed one wrong-sign cycle of eleven: 25.8 ps below the
settled value, with +1.4 fC into the filter. Those cycles start from the preset tap,
which at ss_hot leaves the oscillator 6.2 MHz below 3.84 GHz, and not from the settling
run's final filter state, so the pump is still pulling the frequency up and a cycle a
little below the settled phase still gets net UP charge. At tt the same start is 7.1 MHz
off and the 11 cycles happened to stay clear of the band. The fix is to start the ten
cycles in lock, as the specification asks: the filter at the settling run's final
voltages, the pump free from the first edge, and the divider's phase found at that state.
The row stays open until that run is made.

The settling run's own charge count (settling_wrong_sign, which holds no row) is 19 at tt,
35 at ss_hot and 0 at ff_cold. Every counted cycle is the low cycle of the modulator's
five-cycle pattern between 1.3 and 2.4 us, 20 to 47 ps below the final settled value, with
a small positive charge that falls steadily: the R1 C1 tail is still moving the settled
phase (26 ps a microsecond at ss_hot), so the value taken over the last 64 cycles is not
yet the phase those cycles are pulled to.
