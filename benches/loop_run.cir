* Gerspan loop bench: the whole PLL on transistors from the power-up run's state, MASH 1-1 in d_cosim
* The loop bench writes the run folder's data files: snapshot.ic (the power-up run's node voltages,
* from loop_power_up.cir's startup.ic, less the oscillator and its loads, with the filter's and the
* counters' starting state), ref.pwl (the reference's PWL points, one cycle a line), pll_pins.txt
* (the level on each register pin of the pll instance, in its port order, s0 s1 to pd), and with
* the modulator mash11.vvp (its Icarus image) and mash_word.txt (n_int and n_frac as levels). By hand
*   python3 benches/loop.py --files build/deck/loop_run-tt --startup build/deck/loop_power_up-tt/startup.ic
* writes them for 12 ns at the centre band and tap, pump in preset, and prints the parameters.
.include corner.spice

.param tstop = 1.200000e-08
* 0 for a reference without edges
.param edges = 1
* 0 for N = 25 throughout, with s0 and s1 on the static levels
.param cosim = 1
* pre_en falls from release to release_end; 0 leaves it to the pins
.param release = 0
.param release_end = 0
* 1 takes vtune off the filter and steps it through 500 Ohm
.param vtune_driven = 0
* vectors written: 1 the short set, 2 the full set, 3 a preset trial's, 4 the vtune load's
.param save_set = 1
.param rst_release = 1.0000e-09
.param rst_release_end = 1.0100e-09
.csparam save_set = {save_set}
.include $ROOT/circuits/divider.sp

* analog top as in circuits/pll.sp, with a 0 V sense in series with the pump output
.subckt pll vdd33 vdd vss ref s0 s1 icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 band0 band1 band2 pd
+ clk_outp clk_outn div late vtune
xbias vdd33 vss pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xpfd vdd vss ref div up upb dn dnb late pfd
xcp vdd33 vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib_cp ib_ota pump_out cp
Vpump_sense pump_out cpout 0
.if (vtune_driven == 1)
xfilter cpout vtune_filter vss loop_filter
.else
xfilter cpout vtune vss loop_filter
.endif
xvco vdd33 vdd vss vtune band0 band1 band2 ib_vco pre_en tankp tankn vco
xout vdd33 vss tankp tankn ib_buf clk_outp clk_outn out_buffer
xdivider vdd33 vdd vss tankp tankn s0 s1 ib_pre pout mc div divider
.ends pll

* supplies
Vvdd33 vdd33 0 {vdd33}
Vvdd vdd 0 {vdd}

* reference through 50 ohm and a kit buffer
.if (edges == 1)
Vrefsrc refsrc 0 PWL(0 0
.include ref.pwl
+ )
.else
Vrefsrc refsrc 0 0
.endif
Rref refsrc refin 50
xbuf_ref ref refin vdd 0 sg13g2_buf_2

* register bits
* Every static bit of one level shares a kit buffer, because each buffer costs four PSP
* transistors at every time step and the bits never move during a run.
Vreg_high reg_high_in 0 {vdd}
xbuf_high reg_high reg_high_in vdd 0 sg13g2_buf_1
Vreg_low reg_low_in 0 0
xbuf_low reg_low reg_low_in vdd 0 sg13g2_buf_1
.if (release > 0)
Vpre_en pre_en_reg 0 PWL(0 {vdd} {release} {vdd} {release_end} 0)
xbuf_pre_en pre_en pre_en_reg vdd 0 sg13g2_buf_1
.endif

.if (cosim == 1)
* logic bridges
* One threshold, because a band between in_low and in_high gives X, and Verilog takes 0 to X and X to 1
* as two rising edges.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model counter_out dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
Aone one high
.model high d_pullup
Azero zero low
.model low d_pulldown
Aref [ref] [ref_d] logic_in

* power-on reset of the logic, released before the first reference edge
Vrst rst_source 0 PWL(0 {vdd} 0.1n {vdd} 0.15n 0 {rst_release} 0 {rst_release_end} {vdd})
Arst [rst_source] [rst_n] logic_in

* MASH 1-1 in Icarus, s through kit buffers
* The output delay is the clock-to-output time of the falling-edge register.
Amash [ref_d rst_n one
.include mash_word.txt
+ ] [s1_d s0_d] mash
.model mash d_cosim(simulation="ivlng" sim_args=["mash11.vvp"] delay=150p)
As_out [s1_d s0_d] [s1_logic s0_logic] logic_out
xbuf_s1 s1 s1_logic vdd 0 sg13g2_buf_1
xbuf_s0 s0 s0_logic vdd 0 sg13g2_buf_1
* estimated wire loads
Cw_s1 s1 0 5f
Cw_s0 s0 0 5f
.endif

xpll vdd33 vdd 0 ref
.include pll_pins.txt
+ clk_outp clk_outn div late vtune pll
Cload_p clk_outp 0 100f
Cload_n clk_outn 0 100f

* starting voltages
.include snapshot.ic
* one current pulse that starts the tank
Ikick xpll.tankp xpll.tankn PULSE(0 4m 0 20p 20p 60p 1)
.if (vtune_driven == 1)
* vtune stepped through 500 Ohm, the filter left on its own node
Vvtune vtune_source 0 PWL(0 0.6 4.0000e-09 0.6 4.1000e-09 0.9 9.0000e-09 0.9 9.1000e-09 1.2 1.4000e-08 1.2
+ 1.4100e-08 1.5 1.9000e-08 1.5 1.9100e-08 1.8)
Rvtune vtune_source vtune 500
.endif

.if (save_set == 1)
.save v(ref) v(div) v(xpll.tankp) v(xpll.tankn)
.elseif (save_set == 2)
.save v(ref) v(div) v(xpll.tankp) v(xpll.tankn) v(s0) v(s1) v(late) v(vtune) i(v.xpll.vpump_sense) i(vvdd33) i(vvdd)
.elseif (save_set == 3)
.save v(xpll.tankp) v(xpll.tankn) v(vtune) v(ref)
.else
.save i(vvtune) v(vtune)
.endif
.option method=trap rshunt=1e12
.tran 5.000e-12 {tstop} 0 5.000e-12
.control
set filetype=binary
run
if save_set = 1
  write loop.raw v(ref) v(div) v(xpll.tankp) v(xpll.tankn)
end
if save_set = 2
  write loop.raw v(ref) v(div) v(xpll.tankp) v(xpll.tankn) v(s0) v(s1) v(late) v(vtune) i(v.xpll.vpump_sense) i(vvdd33) i(vvdd)
end
if save_set = 3
  write loop.raw v(xpll.tankp) v(xpll.tankn) v(vtune) v(ref)
end
if save_set = 4
  write loop.raw i(vvtune) v(vtune)
end
rusage all
.endc
.end
