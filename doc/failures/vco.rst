Oscillator, coil and output buffer
==================================

Failures met while designing the VCO, its coil model and the output buffer, and while building the vco bench.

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
     - Not fixed. The three taps sit at 0.93, 1.36 and 1.78 V, which keeps Kvco within 5% from 0.5 to 1.375 V.
       A thick-oxide varactor would allow taps up to 2.3 V and a flat gain to 1.9 V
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
     - Not fixed. Bands still overlap at tt, ss_hot and ff_cold, so the band_overlap row holds
