Jitter estimate
===============

Failures met while building the noise runs behind the jitter estimate (model/noise.py and
gerspan/noise_measure.py).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The impulse sensitivity from one kicked run changed by a factor of two and even its shape when the fit
       was given a polynomial of degree 2, 3 or 5 for the amplitude's settling
     - The period was still moving 20 cycles after the start pulse (260.336 ps at cycle 10, 260.356 ps at
       cycle 20 at tt), and the kicks were placed in phase order, so the drift followed the phase and the fit
       could not tell them apart
     - Two runs with kicks of opposite sign share every time step up to the first kick, and half the
       difference of their crossing times is the kicks' effect alone. The kicks step through the cycle with a
       stride of 7, so neighbouring phases lie far apart in time
   * - The first noise analysis at a held point of the cycle stopped with "Too many iterations without
       convergence", though an ``op`` of the same deck converged
     - The input source had no AC value, and with the tank held apart by sources the solver found no operating
       point from its usual start
     - The input source carries ``ac 1``. With ``itl1=2000`` ngspice then went on to source stepping and
       converged at tt
   * - At ss_hot one held point of 16 still failed, with the bias core's nodes at nan
     - Stepping from zero lost the beta-multiplier's started state
     - Every subcircuit node and bias output gets a ``.nodeset`` from the free operating point, which the
       bias-noise deck prints first
   * - The held points then cost 283 CPU seconds at ss_hot, above the whole budget of the noise runs
     - With ``itl1=2000`` Newton spent its 2000 iterations at every point before gmin stepping began
     - ``itl1`` is back at its default. With the nodesets, 12 points took 39 CPU seconds at ss_hot
   * - The two kicked runs disagreed by 1.2 ps a cycle from their first crossing
     - The oscillator's schematic was edited between the two runs, so they did not simulate the same circuit
     - None needed in the estimate: it checks that the runs' crossings stay paired and stops otherwise
   * - ngspice found no ``onoise_spectrum`` after a noise analysis
     - The analysis leaves its integrated plot current, and the spectrum lies in the plot before it
     - Every noise analysis is followed by ``setplot previous`` before the spectrum is written
   * - The MASH spectrum missed the second-order shape by up to 40% at single frequencies, with the spread on
     - The slowly moving fraction leaves tones in the sequence, so the density is not smooth at the Welch
       resolution
     - The test compares band powers over 0.1 to 1, 1 to 10 and 10 to 70 MHz, which agree within 4%
   * - The pushing came out at +16.3 MHz/uA at ss_hot, nine times the tt figure and of the other sign
     - It compared crossings 4 to 11 after the start pulse, while the amplitude was still growing (0.30 V
       in the first cycle, 0.97 V by the tenth, 1.00 V by the twentieth), so the added current changed the
       growth rather than the settled frequency
     - The kicks begin at cycle 24 and the pushing compares crossings 16 to 23, which gives -2.67 MHz/uA at
       ss_hot
   * - The contributions of single devices to the pump's output noise, written with ``wrdata`` and
       ``wr_vecnames``, credited the whole output noise to an inverter of the pulse gating
     - With a summary at every point the noise plot holds thousands of vectors. ``wrdata`` wrote 4503 names
       in its header and 3423 values on the first line, so the names did not line up with their columns
     - The contributions are written with ``write`` to an ASCII raw file, which names each vector by index
   * - The oscillator's term stayed near 1 ps at tt (0.99 ps in the run with rj_ps 1.49), far over its 0.30 ps
       budget, with bias noise on ib_vco moving the frequency through a pushing of about -2.9 MHz/uA
     - Most of the term lies between 0.1 and 3 MHz, where the loop suppresses oscillator noise by 10 dB or
       less above 300 kHz. In 0.3 to 3 MHz about 85% of the oscillator's supply-current noise at tt comes from
       the bias block's own devices (its amplifier's input pair, loads and branch), about 8% from the VCO's
       mirror diode and 5% from the gate resistor, by the device contributions of the bias-noise deck. The
       tail-gate filter's pole is at 2.7 MHz, and moving it below the loop bandwidth slows the start
     - Not fixed. With a 20 kOhm resistor and a 40 by 40 um MIM (pole 1.1 MHz) the model bench run by hand at
       tt gives 0.74 ps for the term and rj_ps 1.25, at a loop bandwidth of 1.85 MHz. The oscillator then
       misses the bias wait (see Oscillator, coil and output buffer), so the filter was put back. The same run
       with the present filter stopped in the bench's own vco deck ("timestep too small" in xvco.xq1 at one
       band point), so it gave no figure. A filter with its corner well below the loop bandwidth must be
       bypassed during the bias wait, which needs a control from the sequencer, or the noise must be cut at the
       bias block's ib_vco output
   * - The oscillator's kicked and pushed runs loaded the tank with the prescaler's input stage alone, and
       ran it faster than its description at the lock point. By hand at tt (band 4, 1.29 V, schematic with
       the prescaler extracted, cycles 16 to 24) the deck with the whole prescaler but no output buffer ran
       at 3.8559 GHz where the vco bench's deck gave 3.8402 GHz
     - The input stage alone leaves out the load that the prescaler's core puts on the followers, and the
       decks had no output buffer, which loads the tank in the vco bench. The whole prescaler cannot stand
       in the held and bias decks, because Newton finds no operating point with it powered
     - The kicked and pushed runs hold the extracted prescaler on its own supply, ramped over 2 ns, at
       divide by 8 into a kit inverter, and the output buffer into 100 fF a side from vdd33a, so the core
       supply's current is still the tail's. With the buffer the same run by hand gave 3.8443 GHz. The held
       and bias decks keep the input stage, since the followers stand between the tank and the core
   * - With the whole prescaler, its output did not move for the first 20 ns of the kicked deck, so most
       kicks would have met a prescaler that did not divide
     - After the supply ramp the input followers' bias charges the coupling capacitors through the
       reference resistors for some 30 ns. In runs by hand of the deck without kicks (schematic with the
       prescaler extracted) the first output edge came at 23.7 ns at ff_cold, 27.1 ns at tt and 31.4 ns at ss_hot,
       and the first period lasted 8.3 to 8.5 tank cycles. The tank's frequency moved by less than 0.05%
       over that time and showed no step when the division began
     - The kicks begin at cycle 136 (35 ns), and the bench fails unless every prescaler period over the
       kicks is 8 tank cycles within 2%. The pushed runs still compare crossings 16 to 23, before the
       prescaler divides, to keep their cost down. The vco bench measures its description 2.5 to 5 ns
       into each run, also before the division begins

The tank's load
---------------

The kicked and pushed runs now see the same load as the oscillator's description in the vco bench: the
extracted prescaler and the output buffer. The counters are left out. They hang on pout, behind the
prescaler's output stage and its followers, so they cannot reach the tank, and their 99 PSP
devices would cost more than the rest of the deck at 200 steps a cycle. The kit inverter on pout stands
for their input.

The model bench prints the noise decks' frequency over the last 8 cycles before the first kick
(noise_oscillator_ghz) beside the description's at the lock point (description_lock_ghz), and fails if
they differ by more than 1%. Both runs below are signoff sim of the model bench at 536d6a2, schematic with
the prescaler extracted, and every rj figure is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Lock point
     - band 4, 1.28688 V
     - band 6, 1.46854 V
   * - Noise decks' oscillator, description (GHz)
     - 3.84208, 3.84000 (+0.054%)
     - 3.84194, 3.84000 (+0.050%)
   * - Prescaler periods over the kicks (tank cycles)
     - 8.00 to 8.01
     - 8.00 to 8.05
   * - rj_ps
     - 1.886
     - 2.240
   * - VCO, MASH with the divider's delay, pump, divider and PFD, filter (ps)
     - 1.010, 1.562, 0.288, 0.113, 0.051
     - 1.186, 1.867, 0.288, 0.197, 0.059
   * - VCO term by path: ladder, tail, tank (ps)
     - 0.983, 0.256, 0.105
     - 1.131, 0.384, 0.135
   * - Pushing of the ladder and the tail (MHz/uA)
     - -2.156, 0.004045
     - -2.622, 0.006502
   * - Kicked runs, pushed runs (CPU s each)
     - 192.0 and 203.5, 21.6 and 21.4
     - 202.0 and 193.3, 20.0 and 20.6
   * - noise_cpu_s
     - 603.8
     - 609.2

Against the CI of b194929, where the tank carried the input stage alone, rj_ps fell from 1.92 to 1.89 ps at
tt and from 2.26 to 2.24 ps at ss_hot, and the VCO term from 1.07 to 1.01 ps and from 1.23 to 1.19 ps. The
ladder path carries the change (1.04 to 0.98 ps at tt). Each kicked run is now 242 cycles long rather
than 130 and every step carries the prescaler, which makes it about 200 CPU s at tt and ss_hot.
The model bench at tt took 14 minutes of wall time in the run above. The two kicked runs and the two pushed runs now run side
by side, and the same signoff sim at tt then took 8.6 minutes of wall time for the same rj_ps of 1.886 ps
(kicked runs 221 CPU s each).
