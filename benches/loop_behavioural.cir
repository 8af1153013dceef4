* Gerspan behavioural loop: MASH 1-1 in d_cosim, behavioural PFD, pump, filter and oscillator
* The run folder holds three files that the bench writes: mash11.vvp (the modulator's Icarus image,
* make rtl), mash_word.txt (n_int and n_frac, MSB first, as the levels one and zero) and ref.pwl
* (the reference's PWL points, one cycle a line). By hand
*   python3 -m gerspan.behavioural --files build/deck/loop_behavioural-tt
* writes them for the default settings and prints the parameters that go with them.
.include corner.spice

* reference and divider word
.param fref = 150000000
.param f0 = 3.84e+09
* reference edges from 0.5 ns after the reset's release; from pump_release on they come 0.5 ns
* early, so div lags more
.param rst_release = 5.0000e-10
.param rst_release_end = 5.1000e-10
.param pump_release = 2.000000e-08
.param pump_release_end = 2.001000e-08
* pump and PFD
.param icp = 0.00025
.param bleed = 0.08
* the AND gate's share of the reset delay, the flops taking 50 ps
.param and_delay = 1.5000e-10
* loop filter and varactor load
.param r1 = 10000
.param c1 = 1.5e-10
.param c2 = 4.5e-12
.param r3 = 400
.param c3 = 5e-13
.param cvar = 1e-12
* oscillator and divider
.param kvco = 8e+07
.param vtune0 = 1.2
.param vstart = 1.2
.param sharpness = 46.6854
.param div_phase0 = 0.746562499
.param twopi = 6.283185307179586
* 450 cycles after the hold
.param tstep = 1.0000e-11
.param tstop = 3.020000e-06

Vvdd vdd 0 {vdd}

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

* reference, 50 ohm source
Vref_source ref_source 0 PWL(0 0
.include ref.pwl
+ )
Rref ref_source ref 50
* estimated wire load
Cw_ref ref 0 10f

* PFD, reset through the AND gate and the flop reset
Aup_flop one ref_d NULL pfd_reset up_d NULL pfd_flop
Adn_flop one div_d NULL pfd_reset dn_d NULL pfd_flop
Apfd_reset [up_d dn_d] pfd_reset pfd_and
.model pfd_flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay={and_delay} fall_delay=50p)
Apfd_out [up_d dn_d] [up dn] logic_out

* charge pump, held off for the preset
Vpump pump_on 0 PWL(0 0 {pump_release} 0 {pump_release_end} 1)
Bpump 0 cpout I = {icp}*v(pump_on)*(v(up)/{vdd} - v(dn)/{vdd} - {bleed})

* loop filter and varactor load
R1 cpout c1 {r1}
C1 c1 0 {c1}
C2 cpout 0 {c2}
R3 cpout vtune {r3}
C3 vtune 0 {c3}
Cvar vtune 0 {cvar}

* oscillator: frequency in GHz, excess phase in cycles on 1 nF
Bfrequency frequency 0 V = ({f0} + {kvco}*(v(vtune) - {vtune0}))*1e-9
Bvco_phase 0 vco_phase I = (v(frequency)*1e9 - {f0})*1e-9
Cvco_phase vco_phase 0 1n
Bvco vco 0 V = {vdd}/2*(1 + sin({twopi}*({f0}*time + v(vco_phase))))

* divider by 24 + s, s taken at each div rising edge
Adiv [div] [div_d] logic_in
* The divider integrates the oscillator frequency over the modulus, so div needs no step per VCO cycle.
Adiv_in [s1 s0] [s1_in s0_in] logic_in
Alatch1 s1_in div_d NULL NULL n1_d NULL latch_low
Alatch0 s0_in div_d NULL NULL n0_d NULL latch_high
.model latch_low d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model latch_high d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=1)
An_out [n1_d n0_d] [n1 n0] counter_out
Bdiv_phase 0 div_phase I = (v(frequency)*1e9/(24 + 2*v(n1)/{vdd} + v(n0)/{vdd}) - {fref})*1e-9
Cdiv_phase div_phase 0 1n
Bdiv div_source 0 V = {vdd}/2*(1 + tanh({sharpness}*sin({twopi}*({fref}*time + v(div_phase) + {div_phase0}))))
Rdiv div_source div 100
* estimated wire load
Cw_div div 0 5f

.ic v(cpout)={vstart} v(c1)={vstart} v(vtune)={vstart} v(vco_phase)=0 v(div_phase)=0
.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
run
wrdata loop_behavioural.txt v(ref) v(div) v(up) v(dn) v(vtune) v(c1)
rusage all
.endc
.end
