Oscillator, coil and output buffer
==================================

Failures met while designing the VCO, its coil model and the output buffer, and while building the vco bench.
Every figure is from the schematic. It comes from the vco bench, or from the bench's own decks run by hand for
single points (the comparisons of ramps, options and prescaler versions), or, where a row says so, from scratch
decks. Those held the oscillator and its buffer alone, with ideal 20 uA bias currents and the prescaler's
input as 20 fF a side.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first varactor, an NMOS with gate on the tank and source and drain on vtune, put 1.9 V across drain and
       bulk at the top of the tuning range
     - The bulk of a plain NMOS is the substrate at vss, and vtune goes to 1.9 V, beyond the 1.32 V allowed on a
       thin-oxide device
     - The varactors sit in an isolated p-well (the PDK's isolbox) tied to vtune with source and drain, and the
       gates are AC-coupled from the tank and biased from a ladder. Only gate to channel sees a voltage
   * - Kvco falls from about 94 MHz/V to 51 and then 16 MHz/V above 1.55 V of vtune (tt)
     - The C-V step of the lv NMOS lies near 0.45 V of gate to channel. To reach it at vtune = 1.9 V, a slice's gate
       would need about 2.3 V, which puts 1.8 V across the oxide at vtune = 0.5 V. The highest tap is held at
       1.79 V, so the top slice flattens out by 1.7 V
     - Fixed by the thick-oxide varactors below, whose taps may go up to 2.9 V

   * - A ladder from vdd33 would move the taps by 5% with the supply, and the top tap would then reach 1.41 V
       above vtune = 0.5 V at 3.465 V
     - The taps were a plain resistive divider of the supply
     - The ladder carries a mirrored copy of the bandgap V/R current, so the taps depend on a resistor ratio and
       the bandgap voltage only
   * - The band steps across the 2x and 4x bits were 2.06 and 4.17 times the LSB step, so the overlap fell to
       29% of a step between bands 3 and 4
     - The off-state capacitance of an open switch does not scale with its MIM, and the larger switches add
       more drain capacitance
     - The 2x and 4x MIM capacitors were trimmed to 14.5 and 20.3 um a side, and the LSB to 10.4 um
   * - The transient operating point failed ("timestep too small" in the isolation diode) once the real
       prescaler loaded the tank and outp and outn were set with .ic
     - With the tank held apart by the initial condition, the prescaler's latches have no consistent operating
       point for the solver, and gmin and source stepping both fail
     - The bench solves the normal symmetric operating point and starts the tank with one 60 ps, 4 mA current
       pulse between outp and outn, which is zero for the rest of the run
   * - With band code 1 the operating point failed at every vtune, first naming the isolation diode and, with
       that diode removed, an HBT of the bias block
     - Gmin and source stepping both fail on this large circuit for some band codes, although no node floats
     - The bench adds ``rshunt=1e12``, a 1 Tohm path to ground at every node, which carries under 4 pA
   * - With the prescaler and bias block as transistors, one bench point took about 70 s and the bench about
       25 minutes a corner
     - The prescaler and bias block cost about 7 and 3 ms a time step, against 2 ms for the oscillator and buffer
     - The windows were shortened to 8 cycles of settling and 12 of measurement, which the frequency allows
       because it holds within 0.01% from the sixth cycle after the start pulse
   * - The DC collector-emitter voltage of the core pair was 1.43 V at 27 C and would have reached about 1.57 V
       at -40 C
     - The base bias sat 1.03 V below vdd33 and the emitter follows the base down by a VBE, which grows as the
       temperature falls
     - The base bias resistor was cut to 7.5 kOhm, which gives 1.28 V at 27 C with the bias block's current,
       and the base-collector junction peaks at 0.19 V forward
   * - At ss_hot adjacent bands overlap by only 25 to 32% of a step (15.7 MHz at least), against 44 to 51% at tt
     - The varactor's C-V step moves with temperature and process, so the top of each band's reach flattens
       earlier, while the MIM steps grow by 10%
     - Superseded by the thick-oxide design, see the overlap row below
   * - The varactor gates of the thin-oxide design reached 1.53 V above vtune in the top slice (band 7, vtune 0.5 V,
       tt) and 1.22 V below it in the bottom slice at vtune 1.9 V, against 1.32 V for thin oxide
     - The coupling MIM is four times the varactor, so about 80% of the tank swing rides on the tap bias
     - The slices are sg13_hv_nmos (thick oxide, 3.63 V) in inversion, with source and drain on vtune and the body
       on the substrate, so the isolated well is gone. The bench prints the peak of every slice against vtune and
       of every gate against the body, and the varactor_stress row holds the largest
   * - In a first thick-oxide scratch deck that kept the isolated well, vtune sat at -4.7 V in the operating point.
       The kit's isolbox alone, behind 1 kOhm from 1.2 V, settles at -4.2 V (30 um a side) to -5.0 V (50 um)
     - Not isolated. The diode models inside the isolbox subcircuit admit a second DC solution, which Newton
       finds from its default start
     - Avoided, since the thick-oxide varactors need no isolated well
   * - The thick-oxide C-V step is as sharp as the thin one (about 0.25 V wide) and lies at 0.75 to 0.95 V of gate
       to channel, higher with vtune because of the body effect. Four slices 0.45 V apart gave a Kvco ripple of
       ±11% (scratch decks, tt)
     - The slices' steps, smoothed only by the gate swing, were too far apart
     - Seven slices with taps 0.317 V apart, from 1.0 to 2.9 V at 27 C. The two end slices are larger because
       each has a neighbour on one side only
   * - At ss_hot Kvco fell by about a quarter in the last segment below 1.9 V, while ff_cold kept its gain to
       2.1 V (scratch decks)
     - Between ss_hot and ff_cold the tuning window moves by about 0.3 V of vtune (threshold, the taps' temperature
       coefficient and the smaller swing at ss_hot)
     - The taps were raised by 0.07 V, which the ff_cold window allows at 0.5 V. The top tap then sits within
       0.14 V of vdd33 at ss and -40 C (scratch decks), so the ladder's PMOS is 60 um wide
   * - The band at 1.2 V moved 16.3 MHz from -40 to 125 C (band 4, tt, thin-oxide design), more than the reach
       allows beside half a band step and half the spread
     - With fixed taps the frequency falls as the varactor threshold falls and the HBT and MIM capacitances grow,
       about 11.5 MHz over the range with thick oxide (scratch decks, tt)
     - The ladder stands on one npn VBE, so every tap falls by about 1 mV/K. With the band chosen at one end of
       the range held at the other, 3.8208 to 3.84 GHz now needs vtune 0.86 to 1.12 V at tt, 1.05 to 1.28 V at
       ss_hot and 1.00 to 1.27 V at ff_cold. The vco_drift row holds the distance to 0.5 and 1.9 V
   * - With varactors sized for about 80 MHz/V, adjacent bands overlapped by 43% of a step at tt but 29% at ss_hot
     - The bank's MIM steps grow by about 10% at the wcs corner and the varactor's reach does not, so the share
       falls by about a tenth from tt to ss_hot
     - The varactors were made 8% wider and the bank MIMs 5% smaller in area. The smallest overlap is now 63%
       of a step at tt, 47% at ss_hot and 79% at ff_cold, held by the band_overlap_share row. Kvco at lock rose
       to 84, 85 and 76 MHz/V at those corners
   * - The output buffer's base-collector junction was forward by 0.415 V at tt and 0.456 V at ff_cold, against
       0.4 V
     - The bases sat on the tank, about 0.4 V below vdd33, while the collectors swing down by 0.3 V and more
     - The bases are AC-coupled through 17 um MIMs and biased about 0.6 V below vdd33 through 1 kOhm, the base
       drive the VCE rating assumes. The buffer's peak is now 0.15 V at tt, 0.07 V at ss_hot and 0.24 V at
       ff_cold. A lower bias would cut it further but bring VCE near 1.5 V at -40 C. The hbt_forward row holds
       the larger of the buffer's and the core pair's peak
   * - With the prescaler's symmetric divide-by-2 and HBT modulus gate in the deck, the operating point failed
       (gmin and source stepping, then transient op, "trouble with xbias.xq1"), with or without a nodeset on the
       bias block. The prescaler on DC inputs alone fails the same way
     - Not isolated inside the prescaler
     - The prescaler gets its own supply, off in the operating point and ramped up over the first 2 ns of each
       transient, and the frequency is measured from 2.5 ns. Against the committed prescaler powered from the
       start, the frequency moved by 0.9 MHz (ff_cold, band 0, 1.2 V). The vtune capacitance is measured with
       the prescaler off, which its AC-coupled input allows
   * - At ff_cold, transients stopped with "timestep too small" near 5 ns in the bias, core and prescaler HBTs.
       Of the 24 band points, 8 stopped with a 0.5 ns ramp and xmu 0.49, and 5 with a 2 ns ramp and plain
       trapezoidal steps
     - Not isolated. The committed prescaler ran the two points tried cleanly
     - The 2 ns ramp with xmu 0.49 (which moved a frequency by 0.08 MHz) leaves 1 to 3 stops in the 38 points
       of a run. A point that still stops is run again alone with the prescaler ramped over 1.5 or 1 ns, then
       with a 3.8 mA start pulse. Two start pulses alone did not help, because the stop came at the same time
       (5.112 ns) in both. The ramps move a frequency by up to 0.7 MHz, and the bench prints how many points it
       ran again (3 at ff_cold, none at tt and ss_hot)
   * - The vtune capacitance reaches 1.51 pF at tt and 1.58 pF at ff_cold (vtune 0.5 V), above the 0.5 to 1.5 pF
       that the loop filter is designed for. At the lock point it is 1.13, 0.95 and 1.14 pF (tt, ss_hot, ff_cold)
     - Fourteen thick-oxide varactors, each with its source and drain junctions on vtune, against six thin ones
     - Not fixed. The vco bench prints cin_min_pf, cin_max_pf and cin_lock_pf at every corner
   * - A larger tail-gate filter against bias noise (20 kOhm and a 40 by 40 um MIM, gate pole 1.1 MHz, tau
       140 ns) left the oscillator's supply current at 82% of its final value 667 ns after the bias block's pd
       fell, the end of the sequencer's bias wait. With the present 10 kOhm and 25 by 25 um MIM (pole 2.7 MHz,
       tau 60 ns) it is at 98.3% by then
     - The bias block brings up ib only about 200 ns after pd falls, so the gate filter has about 450 ns left,
       and the tail current follows the last tens of millivolts on the gate
     - The filter stays at 10 kOhm and 25 by 25 um. Both figures come from a cold-start transient at tt run by
       hand (bias block, VCO and prescaler input stage, tank held still by 1 Ohm across it), and the poles from
       an AC run of the gate against ib
   * - The varactor-bias ladder turned the bias block's noise into frequency at about -4.6 MHz/uA of ib_vco.
       It was 0.98 ps of the jitter estimate at tt (CI of 7ec4760, model bench, model), against 0.55 ps for
       the whole VCO term
     - The ladder mirror took its gate from the tail mirror's node, whose filter has its pole at 2.7 MHz,
       above the loop bandwidth, so the bias noise from 0.1 to 3 MHz reached the taps unfiltered
     - The ladder mirror's gate sits behind 10 kOhm of rppd and a 100 pF MIM (pole near 150 kHz), bypassed
       while pre_en is high. The ladder path fell to 0.56 ps (see The ladder's filter below)
   * - A precharge leg that is switched off with pre_en (a diode at the same current density as the
       oscillator's diode, fed by a mirrored current) left its own error on the gate when it went off. In
       scratch decks (ideal 20 uA into the diode) the leg sat 13.0, 11.7 and 15.0 mV above the diode at
       tt, ss_hot and ff_cold, and a longer or weaker PMOS mirror moved that by up to 9 mV either way over
       the corners. 1 mV at the top tap is about 40 uV at the gate
     - The leg's mirrors work at other drain voltages than the diode and its mirror, and the thick-oxide
       devices at 1 um length change their current by about 1% for every 100 mV of drain voltage
     - The copy stays on in lock (lsrc, x15 of the diode) and the resistor hangs from it, so the gate holds
       the same voltage with pre_en high and low and only the bypass switches. The copy's diode is x16, which
       puts lsrc 2.7, -1.2 and 6.1 mV from the diode at the three corners (scratch decks), a static shift of
       the ladder current within 7%. It costs 0.39 mA from vdd33
   * - With the copy's mirror gate on the node it charged, a first leg started as slowly as the diode alone
       and, with its own mirror error, held the diode's node at 0.955 V, where the diode alone sits at
       0.928 V (start-up deck by hand at tt)
     - A x12 copy of a node feeding x12 of its own diode adds no net current, so the leg's loop gain was
       nearly one
     - The copy takes its gate from ib, which the bypass does not touch, and drives lsrc, the node behind
       the resistor

The ladder's filter
-------------------

The filter and its bypass are described in the Gerspan datasheet (Varactor bias filter). The jitter
figures below come from one signoff sim of the model bench at tt on the first filter, with a 100 pF MIM
(schematic with the prescaler extracted, estimate), beside the CI of 7ec4760 before it.

.. list-table::
   :header-rows: 1

   * - Figure (tt, estimate)
     - Before (CI of 7ec4760)
     - With the filter
   * - rj_ps
     - 1.89
     - 1.69
   * - VCO term: ladder, tail, tank (ps)
     - 1.01: 0.98, 0.26, 0.11
     - 0.62: 0.56, 0.28, 0.11
   * - MASH with the divider's delay, pump, divider and PFD, filter (ps)
     - 1.56, 0.29, 0.11, 0.05
     - 1.54, 0.29, 0.11, 0.05
   * - Bandwidth (MHz), phase margin (deg)
     - 2.05, 58.2
     - 2.01, 58.6

The ladder path is still over what the VCO budget of 0.55 ps leaves it, and a larger MIM no longer helps.
With the MIM raised to 1 nF in a copy of that run's bias-noise deck, the ladder's noise at 1 MHz fell by
12% only. At 1 MHz the ladder's own mirror now carries about four fifths of the noise power at the top tap
(xmlad 26%, xmpout 21%, xmpref 20%), and what is left of the bias block about a tenth, by the device
contributions of the same deck. Those devices sit behind the filter. Their noise could be cut by a filter
on the PMOS mirror's gate, which sits about 2 V above vss and so needs a thick-oxide bypass with a level
shifter, or by degeneration, for which the top tap leaves the PMOS no headroom (0.14 V at ss and -40 C).

The vco bench's start-up run on the first filter (schematic) gives at tt, ss_hot and ff_cold a largest tap error
of 0.00006, 0.000005 and 0.0002 mV when pre_en falls, and a step of -0.020, -0.016 and -0.027 MHz from the
bypass's charge as it opens. The taps come within 1 mV 2.24, 2.71 and 1.84 us after pd falls, and at the
end of the bias wait the top tap is still 1.77, 2.29 and 0.87 V low. The filter's gate is not what holds
them back: at tt it is within 0.1 mV 1.2 us after pd falls, while the top tap is still 168 mV away and
follows with a time constant of about 0.2 us, the resistor string's with its tap and varactor-gate
capacitors. The first band-search count can therefore see a moving ladder, which the model's lock from
reset does not include.

With the 100 pF MIM the filter's gate settled 1.2 us after pd falls, and 0.7 us after pd, where the loop
bench's power-up run ended, the top tap was still 1.76 V low (start-up deck by hand at tt). The MIM is now 50 pF, charged by
the copy inside 0.2 us. Quadrupling the tap capacitors to 2.4 pF took the ladder path from 0.46 to 0.37 ps
at tt (model bench by hand with the quieter bias block that was later taken out, estimate) but slowed the ladder's own settling to 4.3 us after pd, so they
stayed at 0.6 pF.
