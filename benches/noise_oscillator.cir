* Gerspan model bench: the oscillator at the lock point, kicked or pushed, for the jitter estimate
* kicks.pwl holds the kick current's points, written by the model bench into the run folder.
.include corner.spice
.include $ROOT/benches/noise_oscillator.sp

* supplies, band bits and vtune as plain numbers
.param supply = 1.2
.param supply33 = 3.3
.param band0 = 0
.param band1 = 0
.param band2 = 1.2
.param vtune = 1.29

* DC currents pulled from the ladder mirror's diode and from the tail, one 200th of a cycle a step
.param ladder_push = 0
.param tail_push = 0
.param step = 1.2903e-12
.param stop = 3.0967e-08
.param prescaler_ramp = 2e-9

vcore vdd33c 0 dc {supply33}
vaux vdd33a 0 dc {supply33}
vlogic vdd 0 dc {supply}
vband0 band0_in 0 dc {band0}
vband1 band1_in 0 dc {band1}
vband2 band2_in 0 dc {band2}
* vtune is held, because its noise is counted with the filter and the pump
vvt vtune 0 dc {vtune}
xosc vdd33c vdd33a vdd vtune band0_in band1_in band2_in ib_vco ib_pre outp outn noise_oscillator

* prescaler at divide by 8, its output into a kit inverter
* As in the vco bench, Newton finds no operating point with the prescaler powered, so its supply is
* off in the operating point and rises over the first 2 ns.
vprescaler vdd33p 0 pwl(0 0 {prescaler_ramp} {supply33})
vmc mc_in 0 dc 0
xmcbuf mc mc_in vdd 0 sg13g2_buf_1
xpre vdd33p vdd 0 outp outn mc ib_pre pout prescaler
xpload pout_load pout vdd 0 sg13g2_inv_1

* An .ic on the tank leaves the prescaler's operating point unsolvable, so a 60 ps pulse starts it.
istart outp outn pulse(0 4m 0 20p 20p 60p 1)
iladder xosc.xvco.pref 0 dc {ladder_push}
itail xosc.xvco.tail 0 dc {tail_push}
* positive kick current enters outp and leaves outn
ikick outn outp pwl(0 0
.include kicks.pwl
+ )

.option method=trap
.option rshunt=1e12
.tran {step} {stop} 0 {step}
.control
run
wrdata oscillator.txt v(outp) v(outn) v(xosc.xvco.bq1) v(xosc.xvco.bq2) v(pout)
rusage all
.endc
.end
