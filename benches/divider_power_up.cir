* Gerspan divider bench: power-up of the divider and the bias block with the clock held still
* divider_clocked.cir starts from the snapshot (startup.ic) that this run writes. Both decks must
* keep the same instances in the same order, so that a mismatch sample is the same in both.
.include corner.spice

.param frequency = 4.4g
.param tank_dc = 2.9
.param tstop = 650n
* The bias block is up 150 ns after the supplies at tt and 275 ns at ss, -40 C and low supply,
* and ib_pre then charges the prescaler's mirror gates with a time constant of about 60 ns,
* so the run lasts 650 ns, just inside the sequencer's 667 ns bias wait. Nothing switches,
* so it takes 200 ps steps.
.param tstep = 2e-10
.param ramp = 1e-08
.param kick_at = 5.5e-07
.include $ROOT/circuits/divider.sp

* supplies, the divider on its own sources for power
vsupply33 vdd33 0 pwl(0 0 {ramp} {vdd33})
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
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

* tank-like drive, still: no swing around tank_dc, through 120 ohm a side
vtankp tankp 0 sin({tank_dc} 0 {frequency})
vtankn tankn 0 sin({tank_dc} 0 {frequency})
rtankp tankp clkp 120
rtankn tankn clkn 120

xdivider vdd33div vdddiv 0 clkp clkn s0 s1 ib_pre pout mc div divider

* power-up holds
* An offset on the input followers holds the prescaler clock still while the tails come up,
* and one small pulse on each divide-by-2 latch breaks the exact balance that a noiseless
* start leaves there. Until that pulse, Q4 sits at zero and the output stage's comparator at
* its trip point, which would leave pout near mid-rail, where it half opens every TSPC stage
* of the counters (a mismatch sample then stopped with "timestep too small"), so 5 uA drawn
* from the comparator's output holds pout low.
iholdp 0 xdivider.xprescaler.basep dc 3e-05
iholdn xdivider.xprescaler.basen 0 dc 3e-05
iholdout xdivider.xprescaler.outa 0 dc 5e-06
ikickq xdivider.xprescaler.q4 xdivider.xprescaler.q4b pulse(0 5e-05 {kick_at} 20p 20p 60p 1)
ikickm xdivider.xprescaler.tm xdivider.xprescaler.tmb pulse(0 5e-05 {kick_at} 20p 20p 60p 1)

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

.option method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata power_up.dat v(ib_cp) v(ib_vco) v(ib_pre) v(ib_buf) v(ib_ota)
wrnodev startup.ic
rusage all
.endc
.end
