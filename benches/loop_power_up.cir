* Gerspan loop bench: power-up of the whole PLL without its counters, supplies ramped from zero
* The loop bench writes three data files into the run folder: snapshot.ic (the filter's starting
* voltages), ref.pwl (the reference's PWL points, one cycle a line) and pll_pins.txt (the level on
* each register pin of the pll instance, in its port order, s0 s1 to pd). This run writes startup.ic,
* from which every later run of the bench starts (loop_run.cir). By hand
*   python3 benches/loop.py --files build/deck/loop_power_up-tt
* writes the data files.
.include corner.spice

.param tstop = 7.000000e-07

* analog top as in circuits/pll.sp, with a 0 V sense in series with the pump output and the
* prescaler alone in place of the divider
* With the counters in, pout sits at mid-rail at DC and half opens every TSPC stage, so the whole
* loop has no operating point. This run holds mc low instead, and the counters start in later runs
* from a snapshot in which pout sits at a rail.
.subckt divider_start vdd33 vdd vss clkp clkn s0 s1 ib pout mc div
xprescaler vdd33 vdd vss clkp clkn vss ib pout prescaler
.ends divider_start
.subckt pll vdd33 vdd vss ref s0 s1 icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 band0 band1 band2 pd
+ clk_outp clk_outn div late vtune
xbias vdd33 vss pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xpfd vdd vss ref div up upb dn dnb late pfd
xcp vdd33 vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib_cp ib_ota pump_out cp
Vpump_sense pump_out cpout 0
xfilter cpout vtune vss loop_filter
xvco vdd33 vdd vss vtune band0 band1 band2 ib_vco pre_en tankp tankn vco
xout vdd33 vss tankp tankn ib_buf clk_outp clk_outn out_buffer
xdivider vdd33 vdd vss tankp tankn s0 s1 ib_pre pout mc div divider_start
.ends pll

* supplies from zero
Vvdd33 vdd33 0 PWL(0 0 1.000e-08 {vdd33})
Vvdd vdd 0 PWL(0 0 1.000e-08 {vdd})

* reference through 50 ohm and a kit buffer
Vrefsrc refsrc 0 PWL(0 0
.include ref.pwl
+ )
Rref refsrc refin 50
xbuf_ref ref refin vdd 0 sg13g2_buf_2

* register bits
* Every static bit of one level shares a kit buffer, because each buffer costs four PSP
* transistors at every time step and the bits never move during a run.
Vreg_high reg_high_in 0 {vdd}
xbuf_high reg_high reg_high_in vdd 0 sg13g2_buf_1
Vreg_low reg_low_in 0 0
xbuf_low reg_low reg_low_in vdd 0 sg13g2_buf_1

* no modulator: the divider holds N = 25
xpll vdd33 vdd 0 ref
.include pll_pins.txt
+ clk_outp clk_outn div late vtune pll
Cload_p clk_outp 0 100f
Cload_n clk_outn 0 100f

* starting voltages
.include snapshot.ic

* the prescaler clock and the oscillator held still while the supplies ramp
* As the tails come up, a balanced prescaler clock lets the CML ring self-oscillate and a balanced
* tank lets the oscillator start, and at this run's long steps both blow up Newton ("timestep too
* small" at 170 to 350 ns). An offset on the prescaler's input followers holds its clock still, and a
* resistor across the tank holds the oscillator off. The PFD's divider input takes the reference
* through a kit inverter, so that UP sets at each rising edge and DN at the next falling one, and the
* snapshot at 700 ns (1.3 ns after a falling edge) holds the PFD at rest with div high. The counters
* of a later run start with div high or low, and neither is a rising edge, so a run with the pump
* free from the start begins with no pulse. With Q4 at zero, the output stage's comparator sits at
* its trip point and leaves pout at mid-rail, where the counters of a later run start from an
* operating point that half opens every TSPC stage (at ss_hot on the extracted prescaler their first
* period counted 18 where 25 was loaded), so 5 uA drawn from the comparator's output holds pout
* low, as in the divider bench. None of these nodes is in the snapshot, and no later run has these parts.
Iclock_hold_p 0 xpll.xdivider.xprescaler.basep DC 30u
Iclock_hold_n xpll.xdivider.xprescaler.basen 0 DC 30u
Iout_hold xpll.xdivider.xprescaler.outa 0 DC 5u
Rtank_hold xpll.tankp xpll.tankn 20
xinv_div div refin vdd 0 sg13g2_inv_2

.save v(xpll.ib_cp) v(xpll.ib_vco) v(xpll.ib_pre) v(xpll.ib_buf)
.option method=trap rshunt=1e12
.tran 5.000e-12 {tstop} 0 1.000e-10
.control
set filetype=binary
run
write loop.raw v(xpll.ib_cp) v(xpll.ib_vco) v(xpll.ib_pre) v(xpll.ib_buf)
wrnodev startup.ic
rusage all
.endc
.end
