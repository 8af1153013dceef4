Charge pump
===========

Failures met while designing the charge pump (circuits/cp.sp), its buffer (circuits/cp_buffer.sp) and the cp
testbench (benches/cp.py). Every figure below comes from schematic simulations of that testbench or of scratch
decks at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In preset the taps came out 180 mV low at the bottom of the range
     - The bleed sinks 20 uA from out, and in preset only the buffer supplies it. A single-stage OTA needs an
       input error of I/gm to deliver a DC current, and with 0.18 mS that is 0.12 V. In normal pumping the
       dummy also takes on average the DN charge that balances the bleed, so it sat 120 mV below out
     - A PMOS slice of 8% of Icp (under the UP cascode bias) feeds the dummy, which cancels the average dummy
       current in lock. In preset the bleed is switched onto the dummy as well, so nothing but mismatch reaches
       the buffer and no DC current crosses the out switch. The buffer tail went from 40 to 80 uA
   * - The first tap generator gave a base-to-step ratio of 3.45 instead of 3.32
     - The tap mirror's output sees 1.5 to 2.7 V across it while its diode sees 1.3 V
     - Both the diode and the output of the tap mirror are cascoded from the UP cascode bias. The ratio is now
       set by the DAC slices (10 to 3 units) to within 0.5%
   * - UP pulses of 0.73 ns reached out 0.6 ns late, at half current, and ended 1.1 ns late
     - The level shifter latch pulled down with thick NMOS whose gates see only 1.2 V, so it needed wide
       pull-downs whose own capacitance slowed it. Two inverters between the latch and each switch added delay
     - Thin-oxide pull-downs take the 1.2 V inputs, with thick cascodes biased at two VGS (about 1.6 V) so that
       no thin drain exceeds 1.25 V. The latch nodes drive the switch gates directly. The UP current now turns on
       0.2 ns and off 0.35 ns after its input
   * - Biasing those cascodes from the PMOS cascode bias (1.8 V) let the thin drains reach 1.39 V
     - The thick cascode's threshold is only about 0.45 V at the current it leaks when off
     - A separate stack of two NMOS diodes sets the gate at about 1.6 V. The testbench fails if a thin drain
       goes above 1.32 V
   * - The preset release kicked out by -5 mV at tt
     - The 12 um out switch dumped half its channel charge onto C2
     - With the bleed parked on the dummy in preset, the switch carries no DC current and shrank to 4 um, and a
       half-size shorted device on out takes the charge back. The kick is now about -1 mV
   * - In the first kick runs out drifted by 1 mV/ns and the dummy stayed up to 90 mV away from it
     - The pump widens UP by about 0.25 ns, so the nominal locked pulses (UP 0.73 ns, DN 0.2 ns) do not balance
       the bleed. The dummy then carries the surplus and the buffer needs I/gm of error to sink it
     - The testbench first measures the net charge per cycle with out held at the tap and sets the UP width that
       balances the bleed, as the loop would (about 0.49 ns at tt). In the closed loop the PFD settles about
       0.29 ns from zero instead of 0.53 ns
   * - With the bleed at 8% of Icp the PFD crossed zero at the bottom of the spread
     - The pump's UP widening supplies most of the bleed charge, so the locked UP lead was only about 250 ps at
       tt (pump bench), while the modulator moves the divider edge by up to 260 ps at N = 25.472
     - The bleed and its two switches are six units of the DN diode (12% of Icp) and the dummy feed is 1.2 times
       the UP diode, so the feed still cancels the bleed in preset. The locked lead is now about 0.5 ns
   * - The pump and bias term of the jitter estimate was 0.81 ps at tt with the 8% bleed (model bench run
       by hand), against 0.30 ps in Gerspan architecture, Budgets
     - A noise analysis of the pump with the bias block at the lock point (code 6, out at 1.107 V), in the
       static PFD states as the estimate runs it, put 61% of the idle output noise and 77% of the UP-state
       noise at 100 kHz in the bias block's own devices, and another 8 to 10% in the ib diode. That noise
       reaches out at the mirror ratio, and through the bleed in every state. 70% of the term's power lay
       between 0.3 and 3 MHz
     - Open. A low-pass of 152 kohm of rppd and 9.6 pF of MIM (108 kHz) between ib and the gates of the
       slices and the fixed slice, with an NMOS switch on pre_high that shorts the resistor while pre_en is
       high, brought the term from 0.66 to 0.43 ps at tt with the 12% bleed (0.43 ps in the model bench run
       by hand, rj_ps 1.35 ps). It is not in the schematic, because the DC sweep of the model bench's pump
       measurement then found no operating point at ss_hot (trouble in the bias core's xq1) and it also
       slowed ib at start-up (the tap voltage 7% low at tt and 31% low at ss_hot at the end of the bias wait)
   * - A second filter of the same kind on the DN and bleed gates made the term worse (0.54 against 0.53 ps)
     - With 10 or 21 kohm and 5.4 pF the resistor's own noise on those gates outweighed the noise it removed
       from nref
     - Dropped
   * - The pump has 80 MOS and its buffer 8, against a plan of about 60 for both
     - Every figure above needed its own devices: the matched DAC switches, the dummy feed and bleed parking,
       the cascode bias for the UP shifter, and the tap DAC with its k = 7 clamp (17 MOS)
     - Open. The clamp logic (5 MOS) and the pulse-gating inverters are the first candidates
