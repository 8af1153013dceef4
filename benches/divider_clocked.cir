* Gerspan divider bench: clocked run at 4.4 GHz on the tank's smallest swing, s changing between periods
* snapshot.ic holds the .ic lines of the power-up run (divider_power_up.cir writes startup.ic) less
* the nodes that the divider bench leaves free. The bench writes it into the run folder, and by hand
*   python3 benches/divider.py --snapshot build/deck/divider_power_up-tt/startup.ic \
*       build/deck/divider_clocked-tt/snapshot.ic
* Both decks must keep the same instances in the same order, so that a mismatch sample is the
* same in both.
.include corner.spice

.param frequency = 4.4g
.param amplitude = 0.212
.param tank_dc = 2.9
* 50 steps a cycle
.param tstep = 4.545e-12
.param tstop = 1.2e-7
.include $ROOT/circuits/divider.sp

* supplies, the divider on its own sources for power
vsupply33 vdd33 0 dc {vdd33}
vsupply vdd 0 dc {vdd}
vdivider33 vdd33 vdd33div 0
vdivider vdd vdddiv 0

* bias block, powered up, every output into a diode like its user's
vpd pd_in 0 dc 0
xpd pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdvco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tank-like drive: amplitude peak a side around tank_dc, through 120 ohm (half the tank's
* parallel resistance) a side
vtankp tankp 0 sin({tank_dc} {amplitude} {frequency})
vtankn tankn 0 sin({tank_dc} {-amplitude} {frequency})
rtankp tankp clkp 120
rtankn tankn clkn 120

xdivider vdd33div vdddiv 0 clkp clkn s0 s1 ib_pre pout mc div divider

* power-up holds, off here
iholdp 0 xdivider.xprescaler.basep dc 0
iholdn xdivider.xprescaler.basen 0 dc 0
iholdout xdivider.xprescaler.outa 0 dc 0
ikickq xdivider.xprescaler.q4 xdivider.xprescaler.q4b pulse(0 0 5.5e-07 20p 20p 60p 1)
ikickm xdivider.xprescaler.tm xdivider.xprescaler.tmb pulse(0 0 5.5e-07 20p 20p 60p 1)

* PFD input load
xdivload divload div vdd 0 sg13g2_buf_1
cwdiv div 0 3f

* s sequence: a 4-bit LFSR stepped 0.8 ns after each div falling edge, which puts the
* change about half a divider period after the div rising edge. The all-zero state is let in
* after 0001, so the sequence repeats after 16 periods and any 16 successive periods hold
* every pair of successive s values.
adiv [div] [ddiv] divsense
.model divsense adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
alfsr1 feedback ~ddiv NULL NULL lfsr1 NULL stepfirst
alfsr2 lfsr1 ~ddiv NULL NULL lfsr2 NULL step
alfsr3 lfsr2 ~ddiv NULL NULL lfsr3 NULL step
alfsr4 lfsr3 ~ddiv NULL NULL lfsr4 NULL step
axor [lfsr3 lfsr4] taps xor
anor [lfsr1 lfsr2 lfsr3] zeros nor
afeed [taps zeros] feedback xor
.model stepfirst d_dff(clk_delay=0.8n set_delay=30p reset_delay=30p ic=1 rise_delay=30p fall_delay=30p)
.model step d_dff(clk_delay=0.8n set_delay=30p reset_delay=30p ic=0 rise_delay=30p fall_delay=30p)
.model xor d_xor(rise_delay=30p fall_delay=30p)
.model nor d_nor(rise_delay=30p fall_delay=30p)
adrive [lfsr1 lfsr3] [s0drive s1drive] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
xs0 s0 s0drive vdd 0 sg13g2_buf_1
xs1 s1 s1drive vdd 0 sg13g2_buf_1

* state of the power-up run
.include snapshot.ic
.option method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata divider.dat v(clkp)-v(clkn) v(clkp) v(div) v(s0) v(s1) v(pout)
+ v(xdivider.xprescaler.mcy)-v(xdivider.xprescaler.mcyb)
+ v(xdivider.xprescaler.q4)-v(xdivider.xprescaler.q4b)
+ v(xdivider.xprescaler.m)-v(xdivider.xprescaler.mb) i(vdivider33) i(vdivider)
rusage all
.endc
.end
