Bias block
==========

Failures met while designing the bias block (circuits/bias.sp) and its testbench (benches/bias.py). Every figure
below comes from schematic simulations of the bias bench at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The DC operating point of the first design failed to converge at ss_hot and ff_cold (gmin and source
       stepping both gave up)
     - Not isolated. That design still had a latching pd level shifter, and the block has two loops with a
       zero-current state each. With the latch removed the operating point converges at all three corners and
       agrees with the transient to four digits
     - The testbench takes every DC figure from the end of a transient that ramps the supplies from zero, which
       is also the state the chip reaches. The two starts (pd released, pd held low) must end within 0.5% of
       each other, or the testbench fails
   * - Outputs took 0.67 us at tt to settle after pd was released, the whole bias wait
     - The error amplifier's output is clamped to ground in power-down and had to slew to about 0.9 V with a
       4 uA tail into 0.94 pF
     - Tail raised to 10 uA and compensation cut to 0.38 pF. The mirror tops and cascodes were shortened
       (10u/1u and 10u/0.5u) so that the pole at the mirror gate stays well above the loop crossover. Start-up is
       now 0.17 to 0.22 us with 4 to 6% overshoot
   * - With pd held low through the supply ramp, the block stayed off until 0.44 us after the ramp at ss_hot
     - The first design level-shifted pd with a half latch whose only pull-up was a 0.2 uA leaker. During the
       ramp the inverter after it followed vdd33, so the latch powered up in the power-down state
     - The level shifter was removed. pd drives three thick-oxide NMOS clamps directly (core gate, amplifier
       output, start-up node), which a 1.14 V gate turns fully on. The start-up leaker doubles as the only
       current left in power-down
   * - A capacitor from the latch node to vdd33, tried first against the fault above, made pd release slow
       (0.58 us at ss_hot)
     - The leaker then had 40 fF more to charge before the latch flipped
     - Dropped together with the latch
   * - With Ra of 20 segments, Icp*R1 rose 4.2% from -40 to 125 C at tt for Rptat of 3 segments, then fell
       1.2% for 4 segments
     - The ratio Ra/Rptat sets how much dVBE is added to VBE. The npn13G2 VBE slope at 10 uA (Nx=1) is about
       -1.1 mV/K, less than the textbook -2 mV/K
     - Ra = Rb = 19 segments and Rptat = 3.5 segments (three in series with a parallel pair), so Ra/Rptat =
       5.43. Icp*R1 now stays within 0.35% over -40 to 125 C at tt
   * - Figures printed as ``bias.ib_cp_ua = ...`` were not read (signoff reported no line ``name = number``)
     - signoff adds the bench name itself and takes no dot in a printed name
     - The testbench prints ``ib_cp_ua = ...``, which rows reach as ``bias.ib_cp_ua``
   * - A quieter bias block (a source resistor of about 21 kOhm on every mirror top on ref_gate, an error
       amplifier with four times the tail current, a wider pair and degenerated loads, 4.7 pF of
       compensation) halved the output noise of ib_vco at 1 MHz, 6.54 to 3.08 pA/sqrt(Hz) at tt, and met both
       start-up rows at every corner (bias bench by hand). In the loop bench's signoff sim at ss_hot the
       model's pump deck then found no operating point at code 12 with DN on (gmin, source stepping and the
       transient operating point all failed at xbias.xq1)
     - Not isolated. That deck solves a fresh operating point for every sweep, and the degenerated mirrors
       add a third zero-current state to the two the block already has
     - Taken out again, so the block is as before. A retry needs a seed for the bias block's operating point
       in every deck that sweeps it, as the pump bench's oscillator deck has (pump_bias_seed.cir)
