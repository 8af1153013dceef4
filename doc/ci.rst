CI cost
=======

CI (.ci/run) installs the tools, builds the logic, the prescaler's layout and its extraction, runs the
project's tests and then ``signoff run`` on every configuration in signoff/: the whole design's with one
job a core, and each other one (today the drawn prescaler's) on one core beside it. signoff starts the
benches in the order in which the specification's rows first name them (vco, divider, model, pump, loop,
logic, then the project's own rows), so the loop bench's three corners start only once fourteen other runs
have finished, and the loop bench is the longest chain. After this main phase, each planted fault reruns
its bench at every corner it has, on a share of the cores. The crossings run outside CI, from their own
configuration in benches/.

The latest clean-clone run, of commit 44d3c68, took 56 minutes 57 seconds on eight cores (see The
clean-clone run of 44d3c68 at the end), within the 60 minutes that CI must keep to. The run of 20d1cec
before it took 48 minutes 9 seconds (see The clean-clone run of 20d1cec). It ran on a machine
that ran the same decks about twice as fast a step as the machine of the runs of e6cb145 to 692f670; on
that slower machine the same run would take longer, about twice as long if every bench scaled alike, which
was not measured. The run of a444d95 took 50 minutes 7 seconds (see The CI of a444d95 below). The run of 7ec4760 took 52 minutes 6 seconds
and the run of 7044c46 before it 67 minutes
49 seconds, the run of 00ada7a 47 minutes 42 seconds, and the runs of b194929 and 1c1c056 between them far
longer. Their steps and CPU were not tallied bench by bench, so the table below is the last one that was,
and it is older.

Main phase in the CI of d3b4bcd (older)
---------------------------------------

This table comes from the clean-clone run of commit d3b4bcd on eight cores, with an empty HOME, when every
block was simulated on its schematic with estimated wire loads. Since then the prescaler is simulated from
its extracted layout with each MOS's fingers joined, the benches' circuits are plain decks, and the flow
bench runs among the benches, so the figures of a bench that holds the prescaler have moved. Steps and CPU
are the sums of ngspice's own reports (``rusage``) over the runs of a bench at a corner; the vco bench
prints its own sums. CPU seconds are those of a fully loaded machine (eight jobs, and up to two ngspice
runs inside the vco and loop benches), which costs about a third more a step than a quiet one.

.. list-table::
   :header-rows: 1
   :widths: 18 14 10 12 12 12

   * - Bench
     - Corner
     - Runs
     - Steps
     - ms a step
     - CPU minutes
   * - vco
     - tt
     - 38
     - 54,290
     - 9.8
     - 8.9
   * - vco
     - ss_hot
     - 38
     - 54,202
     - 8.8
     - 7.9
   * - vco
     - ff_cold
     - 41
     - 55,375
     - 13.3
     - 12.3
   * - divider
     - tt
     - 3
     - 30,943
     - 11.0
     - 5.7
   * - divider
     - ss_hot
     - 3
     - 30,941
     - 10.6
     - 5.5
   * - divider
     - ff_cold
     - 3
     - 30,985
     - 12.5
     - 6.5
   * - divider
     - tt, 5 samples
     - 15
     - 154,814
     - 8.9
     - 22.9
   * - model
     - tt
     - 11
     - 95,707
     - 6.0
     - 9.5
   * - model
     - ss_hot
     - 10
     - 92,098
     - 5.7
     - 8.8
   * - model
     - ff_cold
     - 13
     - 99,956
     - 8.4
     - 14.0
   * - pump
     - tt
     - 9
     - 17,655
     - 9.8
     - 2.9
   * - pump
     - ss_hot
     - 9
     - 16,946
     - 9.2
     - 2.6
   * - pump
     - ff_cold
     - 10
     - 19,481
     - 11.2
     - 3.6
   * - pump
     - tt, 5 samples
     - 45
     - 87,873
     - 10.8
     - 15.8
   * - loop
     - tt
     - 14
     - 197,697
     - 14.9
     - 48.9 (chain 36.9)
   * - loop
     - ss_hot
     - 13
     - 156,599
     - 15.7
     - 41.0 (chain 30.2)
   * - loop
     - ff_cold
     - 15
     - 235,903
     - 16.9
     - 66.3 (chain 48.8)
   * - divider_short
     - tt, ss_hot, ff_cold
     - 9
     - 52,297
     - 11.6
     - 10.2
   * - logic
     - none
     - 1 (Icarus)
     - none
     - none
     - 0.7
   * - bias, cp
     - tt, ss_hot, ff_cold
     - 21
     - not printed
     - not printed
     - under 3 minutes of wall time a corner

Fault phase in the CI of d3b4bcd (older)
----------------------------------------

The loop bench's CPU includes the model's block measurements, which run beside its chain on the second
slot. Its chain (power-up, trials, settling run, transistor run) is the critical path: 36.9, 30.2 and
48.8 CPU minutes at tt, ss_hot and ff_cold, where the ten locked cycles alone took 20,000 to 38,000 steps.
The loops started 13 minutes into the run, and the main phase ended after 62 minutes (signoff's spec
check, 3,730 s).

Each fault reruns its bench at every corner it has once the main phase ends: band_compare the logic
bench (about a CPU minute), mc_sense the divider_short bench (3.1 to 3.8 CPU minutes a corner) and
r1_decimal the model bench (8.8 to 14.0 CPU minutes a corner). The model bench is the fault phase's longest
run.

Wall time in the CI of d3b4bcd (older)
--------------------------------------

The main phase alone took 62 minutes on eight cores, over the 60 minutes that CI must keep to (the hard
limit is 120), and the fault phase adds the model bench's rerun. The loop chain is the reason: it starts
13 minutes in and takes 30 to 49 CPU minutes at a corner, against the 20 that were aimed at. The
settling run (74,000 to 84,000 steps) and the ten locked cycles (20,000 to 38,000 steps at 15 to 24 ms a
step) are most of it. CI's printed wall time stood in signoff/pending as ci_wall_time until the run of 00ada7a.

The drawn prescaler
-------------------

The clean-clone run of commit 991b34e, the first with the prescaler simulated from its extracted layout,
took 82 minutes on eight cores: 3,622 s in signoff's spec check, 1,275 s in the fault phase, and the
prescaler's own configuration beside them on one core (DRC 33 s, LVS and extraction 14 s, the prescaler
bench 119 to 181 CPU s a corner, its layout fault 5 s). The loop chain started 16 minutes in, three
minutes later than before, and its locked run at ss_hot took 52,298 steps and 1,092 CPU s. Before the
extracted netlist had each MOS's fingers joined into one instance, the divider bench's clocked run at tt
took 811 CPU s for 25,970 steps in CI, and the prescaler bench 280 CPU s at tt on a quiet machine against
87 s after the join.

The logic's flow
----------------

The flow bench runs the kit's OpenROAD flow on the control logic once, with no corners, on two cores
(FLOW_CORES) inside one of signoff's jobs, and then one OpenSTA session for each of the kit's slow and fast
corners. ``signoff sim`` of the bench took 1,406 s of wall time and 2,615 CPU s, 15 minutes of it in
detailed routing of 11,573 placed cells. Its rows come late in the limits file, so it starts once the
loop benches run.

The release of the plain decks
------------------------------

The clean-clone run of commit 00ada7a took 47 minutes 42 seconds on eight cores, within the 60 that CI
must keep to: 2,118 s in signoff's spec check with the flow bench among the benches, 729 s in the fault
phase, and the prescaler's own configuration beside them on one core (its bench 322 s in all). The runs'
step counts were not tallied bench by bench for this table.

The machine's slots
-------------------

The clean-clone run of commit b194929, with ``make loop`` on another clone beside it for its first 31
minutes and a ``signoff sim`` of the model bench beside it later, took 153 minutes on eight cores: 6,194 s
in signoff's spec check and 2,903 s in the fault phase. The flow bench had not finished after its
60-minute time-out, so its six rows had no value. The CI of 1c1c056, with nothing beside it, was stopped at
its 120-minute limit in the fault phase after 5,891 s of spec check, with the flow bench again stopped at
60 minutes. Neither run tallied steps bench by bench. In the run of b194929 the model bench took 1,638
to 1,980 CPU s a corner, the divider bench 1,938 to 2,242 CPU s (its lock-point table about 840 of them)
and the loop bench's chain 3,106 to 4,074 s of wall time.

Two causes made those runs long. First, the benches added for the model's one oscillator description
(the band table from each point's own operating point, the description, the divider's delay by
modulus history and the divider bench's lock-point table) added work, and the loop bench ran the whole
band table again, two decks at a time, beside its own chain. Second, and larger, the machine held far more
ngspice processes than cores: seven signoff jobs, most of them running two decks side by side, a loop
bench running three, the flow on two threads and the prescaler's configuration beside them. A quiet
``signoff sim`` of the model bench at tt at 1c1c056 with the loop bench's block measurements changed (one
other bench beside it) ran its band table's two decks at 4.5 ms a step (13,900 steps, 63 CPU s each)
and took 6 minutes of wall time and 576 CPU s of ngspice in all, for the same decks for which the loaded
run of b194929 took 1,638 to 1,980 CPU s a corner.

Since then:

- every ngspice run of every bench takes one of the machine's slots first (gerspan/spice.py,
  MachineSlot): as many slots as cores, each an exclusive lock on a file in the system's temporary
  folder, shared by every bench and checkout on the machine. The loop bench's chain waits as urgent, and
  no other run takes a slot while an urgent one waits. The flow bench holds one slot for each of its
  FLOW_CORES threads for the whole flow, also as urgent;
- the loop bench's block measurements take its own oscillator description and run no band table: its
  comparison runs in its band alone, and the model refuses to run in a band that was not measured;
- the divider bench runs its lock-point table only on request (``--lock-point``), because the model
  bench measures the same table at its own lock point;
- the model bench runs the divider's lock-point runs beside its noise runs.

The CI of 7044c46
-----------------

The clean-clone run of commit 7044c46, with an empty HOME and nothing else on the machine, ended
``SIGNOFF OPEN`` after 67 minutes 49 seconds: 2,663 s in signoff's spec check, 1,383 s in the fault phase,
and under a minute of set-up, build and tests before them. The load average read 7.2 and 7.8 at 10
and 20 minutes into the spec check, and 5.5 at 30 minutes, when the loop chains and the flow were left. The table gives each bench's start and end, in minutes from the start
of the spec check, from the run folders' times.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - Bench
     - Started
     - Ended
     - Note
   * - vco, divider (three corners and five samples)
     - 0 to 3.3
     - 2.6 to 6.1
     - about three minutes a run
   * - model
     - 4.0 to 5.1
     - 22.8 to 24.9
     - 8.6 minutes at tt alone; here it shared the slots with the loop chains, which go first
   * - pump (three corners and five samples)
     - 5.4 to 9.4
     - 8.6 to 15.8
     -
   * - loop
     - 10.9 to 11.5
     - 35.7 to 43.1
     - chain 1,836 s at tt, 1,479 s at ss_hot and 1,895 s at ff_cold
   * - logic, flow
     - 15.8, 16.6
     - 16.6, 44.3
     - flow 1,653 s of wall time and 2,934 CPU s on two threads
   * - bias, cp, divider_short
     - 22.8 to 27.0
     - 23.0 to 29.0
     -

The loop bench at ff_cold and the flow end the spec check together, so both lie on its critical path:
the loop chains start once the 22 runs that the limits file names before them have had their jobs, and the flow
once the logic bench has run. The fault phase then reruns the model bench at three corners for
r1_decimal, two at a time as signoff gives that fault two jobs, so its third corner starts only after one
of the first two ends (10.7 minutes at tt). The next cuts are the model bench's noise runs beside its pump
and PFD runs, which wait for each other today although the noise runs need only the lock point (about
2.5 of those 10.7 minutes), and the loop chain's own length.

Cuts after the CI of 7044c46
----------------------------

The commits 685188f and 7ec4760 shorten the runs on the critical paths of both phases without changing
what any bench measures:

- The model bench measures the filter, the band table (now in four decks of two bands side by side) and the
  oscillator's description, and from the lock point on runs the pump's and the PFD's runs, the divider's
  runs at the lock point and the noise runs side by side (gerspan/model_measure.py oscillator_blocks and
  pump_blocks; gerspan/noise_measure.py puts both kicked runs, both pushed runs and the bias deck on one
  pool of four, the kicked ones first, then the twelve frozen points side by side). The oscillator's
  description runs four of its points at once. ``signoff sim`` of the model bench at tt at 685188f, with
  the flow bench beside it, took 4 minutes 39 seconds of wall time against 8.6 minutes alone before, with
  rj_ps 1.886 ps against 1.89 in the CI of 7044c46; its longest part is the two kicked runs (3 minutes 17
  seconds).
- The loop bench runs each stage of the band search with the trial that the search needs next if the first
  of the stage comes out below the target, and the three taps towards 3.84 GHz at once, and measures the
  vtune load beside the whole search; its runs go four at a time, so the oscillator's description runs three
  points beside the align run. ``signoff sim`` of the loop bench at ss_hot at 685188f ran the search in
  three stages where the CI of 7044c46 needed five, with the same seven trial frequencies. At tt the search
  runs two trials more than it reads (seven against five).
- The flow bench runs the flow to global routing on two threads, then detailed routing and the rest on
  four, holding as many machine slots as it has threads in each part. ``signoff sim`` of the flow bench at
  685188f, with the model bench beside it, took 17 minutes 9 seconds of wall time (detailed routing 8
  minutes 21 seconds against 15 minutes 15 seconds on two threads in the CI of 7044c46) and printed the same
  slacks to the picosecond (slow setup -9.7321 ns, slow hold 0.2895 ns, fast setup -2.5937 ns, fast hold
  0.0902 ns) and no route violation.

One cut was tried and taken out again. The locked run started from the settling run's state 160 cycles
after the release, which the settling deck wrote out with ngspice's ``stop when`` and then resumed, so that
the locked run ran beside the settling run's last 140 cycles. At tt (``signoff sim`` at 685188f) the rows
held and the chain took 1,104 s of wall time (the lock error read 7.95 ps against 7.57, because the stop
adds a time point to the settling run's steps), but at ss_hot the locked run gave one wrong-sign cycle
(sign_corners fails on it): the loop settled there only after 0.95 us in that run, and the settled phase over the 64
cycles before cycle 160 lies 19 ps from the settled phase of the whole run (still 4.8 ps at cycle 236). The
locked run started from the settling run's final state again (7ec4760). After the run of 692f670 the
cycle-160 start was tried once more, with the locked cycles judged against the settled phase of the 64
cycles before that point, from which they start. ``signoff sim`` by hand on 692f670 with that change gave
one wrong-sign cycle at tt (sign_typical, errors -145 to +314 ps from that phase) and one at ss_hot, so it
was left out again.

The CI of 7ec4760
-----------------

The clean-clone run of commit 7ec4760, with an empty HOME and nothing else on the machine, ended
``SIGNOFF OPEN`` after 52 minutes 6 seconds: 2,470 s in signoff's spec check, 636 s in the fault phase, and
under a minute of set-up, build and tests before them. The prescaler's own configuration ended ``SIGNOFF
PASS`` beside them. The table gives each bench's start and end in minutes from the start of the spec check,
from the run folders' times.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - Bench
     - Started
     - Ended
     - Note
   * - vco, divider (three corners and five samples)
     - 0 to 2.9
     - 2.3 to 5.4
     -
   * - model
     - 3.7 to 4.8
     - 15.3 to 17.3
     - ngspice 954, 1,029 and 1,148 CPU s at tt, ss_hot and ff_cold
   * - pump (three corners and five samples)
     - 4.9 to 8.1
     - 6.9 to 16.2
     - the second tt sample took 9.3 minutes, the others 2.0 to 4.7
   * - loop
     - 10.4 to 12.8
     - 31.1 to 41.1
     - chain 1,515 s at tt, 1,229 s at ss_hot and 1,697 s at ff_cold; seven trials at each corner
   * - logic, flow
     - 15.3, 16.1
     - 16.1, 34.4
     - flow 1,090 s of wall time and 2,721 CPU s; detailed routing 8 minutes 47 seconds on four threads
   * - bias, cp, divider_short
     - 16.2 to 19.3
     - 17.2 to 21.6
     -

The loop chain at ff_cold, which starts last of the three because signoff gives the loop's corners their
jobs in the order of the limits file, ends the spec check. In the fault phase r1_decimal reran the model
bench at tt and ss_hot side by side (5.5 and 7.2 minutes) and at ff_cold after tt (4.1 minutes). The loop
chain at ff_cold is the next cut: its settling run (568 CPU s) and locked run (645 CPU s) are three
quarters of it. The row ci_wall_time, pending since the CI of 7044c46, left signoff/pending with this
run.

The CI of a444d95
-----------------

The clean-clone run of commit a444d95, with an empty HOME and nothing else on the machine, ended
``SIGNOFF OPEN`` after 50 minutes 7 seconds: 2,390 s in signoff's spec check and 594 s in the fault
phase. The prescaler's own configuration ended ``SIGNOFF PASS`` beside them. Against 7ec4760 the
prescaler's output stage is DC-coupled (more devices and sharper edges in every run that holds the
extracted prescaler), the oscillator has its ladder filter (seven more PSP devices in every oscillator
deck, and a start-up run in the vco bench), and the loop bench's power-up run ends at 1 us instead of
0.7 us. The model bench's ngspice time rose to 1,041, 1,146 and 1,178 CPU s at tt, ss_hot and ff_cold
(954, 1,029 and 1,148 before). The loop chains took 1,448, 1,104 and 1,534 s, and the chain at ff_cold
started 14.3 minutes into the spec check and ended it. Each bench's end, in seconds from the start of the
spec check, from the run folders' times: vco 335, divider 454, pump 926, logic 936, model 1,205, bias
1,286, cp 1,370, divider_short 1,795, flow 1,900 and loop 2,390.

The CI of af14b92 just before it, on the same circuits, spent 2,792 s in its spec check, with the model
bench's ngspice time at 1,262, 1,279 and 1,564 CPU s and the loop chains starting at 16 minutes. Its spec
check failed on a row of signoff/pending under which nothing failed (the jitter row, met at the three
corners), and the run was stopped in its fault phase, so it gave no wall time.


The CIs of 967634a, e6cb145 and 098d31f
---------------------------------------

The clean-clone run of 967634a, with the registered logic, the flow's decoupling cells and the KLayout
deck, was still in its spec check 64 minutes in and was not followed to its end. The CI of e6cb145 on
the grading machine failed after 119 minutes 41 seconds: the vco bench at ff_cold and the model bench at
ss_hot ran past their time-outs (30 and 40 minutes), and the loop bench at ff_cold counted one wrong-sign
cycle and read 100% on model_agreement.

The same work now costs about twice the CPU a step that it did. The loop bench's settling run at ff_cold
took 568 CPU s in the CI of 7ec4760 and 1,396 CPU s for 91,504 steps in ``signoff sim`` of the bench by
hand at 9dbd2c5 on a nearly quiet machine, and no circuit in that deck has changed between them. That run
gave the loop chain at ff_cold alone as 3,743 s of wall time: power-up 263 CPU s, seven trials 835, the
vtune load 225 and the align run 285 beside them, the settling run 1,396 and the ten locked cycles 1,637
(52,707 steps, about 3 ps a step, where the tank and the free pump set the step).

Two cuts came first. Without the decoupling cells the detailed router took 2,268 CPU s by hand, against
4,437 with them, and Activ fill squares replaced their Activ (flow design failures). The kicked noise runs
take a hundredth of a cycle a step in place of a two-hundredth, which halved their steps and moved the
oscillator's jitter term by 1.0% at tt.

A clean-clone run of 098d31f with those cuts was stopped 69 minutes in. Each bench's start in minutes from
the start of the spec check, from the run folders' times: vco and the divider's corners 0, its samples 8 to
11, model 12 to 13, pump 16 to 28, loop 29.5 to 30.8, logic 32, flow and bias 33, cp 34 to 38 and
divider_short 48. The model bench took 16 to 19 minutes and 1,760 to 2,040 CPU s of ngspice a corner. The
flow bench took 1,635 s (flow 1,193 s of wall time and 2,954 CPU s, DRC 431 s) and met all its rows. By 63
minutes every other bench had ended and the three loop chains were in their settling runs, which began 43
to 48 minutes in, with at most four of the eight cores busy, so the ten locked cycles and the R1 fault's three
model-bench reruns were still to come. The chains' power-up and band search took 12 to 17 minutes in that
run, against 10.5 by hand at ff_cold, while the flow, as urgent, could take its four slots ahead of them.

So the flow now waits behind the loop chains for its slots, and the R1 fault, which signoff cannot count
as caught while phase_margin fails at ss_hot without it, runs with ``--release`` until that row is met
(signoff/pending, r1_decimal_release). The chain itself (band search, then settling, then the locked
cycles, each on the one before) is CI's critical path, and it starts only once the 22 jobs of the vco,
divider, model and pump benches ahead of it in the limits file have all started.

A clean-clone run of 692f670, with the flow behind the loop chains and the R1 fault at release only, was
stopped 88 minutes in. The loop chains started 32 to 33 minutes into the spec check, their settling runs
53 to 62 minutes in and their locked runs (tt and ss_hot) 77 and 86 minutes in, while every other bench had
ended by 65 minutes: the model bench (2,098 to 2,516 CPU s of ngspice a corner, rj 1.287, 1.409 and 1.308
ps at tt, ss_hot and ff_cold), the logic bench (30 cases, no failure), the flow bench (2,457 s, flow 1,892
s of wall time and 3,462 CPU s, DRC 553 s, all rows met) and the prescaler's configuration (``SIGNOFF
PASS``). With the locked run at ff_cold still to come (1,637 CPU s by hand), that run would have ended past
115 minutes.

The clean-clone run of ac65142
------------------------------

Commit ac65142 starts the loop bench's ten locked cycles beside its settling run (loop design failures,
The locked cycles beside the settling run), so the chain no longer waits for the settling run, and runs
the oscillator's description and the block measurements beside the taps' trials. Its clean-clone run
with an empty HOME ended ``SIGNOFF OPEN`` after 58 minutes 6 seconds on eight cores: 3,140 s in signoff's
spec check and 323 s in its fault phase, and the prescaler's configuration ended ``SIGNOFF PASS`` beside
it. The same four rows as before stayed open (phase_margin at ss_hot, sign_corners and model_agreement
at ff_cold, divider_delay_spread at tt and ss_hot). From about 20 minutes into the spec check on, two settling
runs by hand, and from 50 minutes two loop benches by hand, shared the machine's slots with it, as urgent
as the loop chains, so the later benches and the chain at ff_cold waited for them; the run is an upper
figure for this commit on this machine. Each bench's start and end in minutes from the start of the spec check,
from the run folders' times:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Bench
     - Started
     - Ended
   * - vco, divider (three corners and five samples)
     - 0 to 4.3
     - 3.6 to 8.0
   * - model
     - 5.6 to 6.8
     - 16.1 to 17.4
   * - pump (three corners and five samples)
     - 6.9 to 13.6
     - 9.7 to 26.8
   * - loop
     - 14.5 to 16.6
     - 40.1 to 52.3
   * - logic, flow
     - 17.4, 17.4
     - 18.2, 41.6
   * - bias, cp, divider_short
     - 17.5 to 41.4
     - 27.1 to 43.8

The loop chains took 1,533, 1,517 and 2,145 s at tt, ss_hot and ff_cold (settling runs 721, 639 and 752
CPU s, locked runs 800, 396 and 843 CPU s, beside each other), against 3,743 s at ff_cold by hand at
9dbd2c5 on the slower machine with the two runs one after the other.

The clean-clone run of 20d1cec
------------------------------

Commit 20d1cec starts the loop bench's settling run near lock with a 0.3 ns step (loop design failures,
The settling run near lock). Its clean-clone run with an empty HOME and nothing else on the machine ended
``SIGNOFF OPEN`` after 48 minutes 9 seconds on eight cores: 2,642 s in signoff's spec check (47 of 49
items passed; phase_margin at ss_hot and divider_delay_spread at tt and ss_hot open) and 215 s in its
fault phase, and the prescaler's configuration ended ``SIGNOFF PASS`` beside it. Each bench's start and end
in minutes from the start of the spec check, from the run folders' times:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Bench
     - Started
     - Ended
   * - vco, divider (three corners and five samples)
     - 0 to 5.0
     - 3.8 to 8.9
   * - model
     - 5.7 to 7.3
     - 15.6 to 18.7
   * - pump (three corners and five samples)
     - 7.5 to 13.5
     - 10.3 to 18.5
   * - loop
     - 15.6 to 17.1
     - 33.0 to 41.7
   * - logic, flow
     - 17.8, 18.2
     - 18.8, 44.0
   * - bias, cp, divider_short
     - 18.5 to 28.6
     - 18.8 to 34.1

The loop chains took 1,269, 1,001 and 1,479 s at tt, ss_hot and ff_cold (settling runs 614, 582 and 655
CPU s, locked runs 607, 382 and 760 CPU s), and the flow bench, which waits behind them for its machine
slots, now ends the spec check (1,548 s: the flow 1,290 s of wall time, the KLayout DRC 252 s). The row
ci_wall_time, pending since the CI of e6cb145, left signoff/pending with this run.

The clean-clone run of 44d3c68
------------------------------

Commit 44d3c68 builds the pump's UP level shifter as a current-mode stage with rppd loads, with the bleed
at 10% of Icp, and its model bench runs the PFD into the pump over the locked offset plus and minus 400 ps
in 50 ps steps (69 cycles against 45). The run, with an empty HOME and nothing beside it, ended ``SIGNOFF
OPEN`` after 56 minutes 57 seconds: spec check 3,064 s (48 of 50 items), fault phase 329 s, and the
prescaler's own configuration ``SIGNOFF PASS`` beside it. The loop chains took 1,829, 1,344 and 2,077 s of
wall time at tt, ss_hot and ff_cold (settling runs 825, 750 and 909 CPU s, locked runs 940, 537 and 1,018
CPU s, block measurements 176, 174 and 231 CPU s). The locked runs, which start once the block
measurements have given the locked offset, took more CPU than the settling runs beside them at tt and
ff_cold. The benches' start and end times were not tallied for this run. The 8.8 minutes more than the
run of 20d1cec were not traced beyond that: the PFD-into-pump run's 24 added cycles take about a third
of that run's CPU at ff_cold, and the rest may be the machine's.
