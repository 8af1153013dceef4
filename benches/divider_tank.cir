* Gerspan divider bench: tank swing of the loaded oscillator at band 0, vtune 1.9 V, coil Q 10
.include corner.spice

.param band = 0
.param vtune = 1.9
.param coil_q = 10
.param tstep = 2.5e-12
.param tstop = 7.5n
.csparam coil_q = {coil_q}

* supplies, the core supply feeds only the oscillator and its buffer
vcore vdd33c 0 dc {vdd33}
vaux vdd33a 0 dc {vdd33}
vlogic vdd 0 dc {vdd}

* bias, with diode loads on the outputs not used here
vpd pd_in 0 dc 0
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33a 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band code and tuning voltage
vband0 band0_in 0 dc {vdd*(band-2*floor(band/2))}
vband1 band1_in 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2_in 0 dc {vdd*(floor(band/4)-2*floor(band/8))}
xband0 band0 band0_in vdd 0 sg13g2_buf_1
xband1 band1 band1_in vdd 0 sg13g2_buf_1
xband2 band2 band2_in vdd 0 sg13g2_buf_1
vvt vtune_in 0 dc {vtune}
rvt vtune_in vtune 1k

* oscillator with its output buffer into 100 fF a side
xvco vdd33c vdd 0 vtune band0 band1 band2 ib_vco 0 outp outn vco
xbuf vdd33c 0 outp outn ib_buf bufp bufn out_buffer
cbufp bufp 0 100f
cbufn bufn 0 100f

* prescaler at divide by 8, its output into a kit inverter
* The operating point of the oscillator with the prescaler on it does not always converge, so
* the prescaler gets its own supply, ramped up over the first nanosecond.
vprescaler vdd33p 0 pwl(0 0 1n {vdd33})
vmc mc_in 0 dc 0
xmcbuf mc mc_in vdd 0 sg13g2_buf_1
xpre vdd33p vdd 0 outp outn mc ib_pre pout prescaler
xpload pout_load pout vdd 0 sg13g2_inv_1

* one 60 ps current pulse starts the tank
ikick outp outn pulse(0 4m 0 20p 20p 60p 1)
.option method=trap
* Some band codes leave the operating point unsolved unless every node has a path to ground.
.option rshunt=1e12
.tran {tstep} {tstop} 0 {tstep}
.control
* A poorer coil than the design's Q of 11 gives the smallest swing. alterparam sets the coil
* subcircuit's own q, which the oscillator's coil instance takes, and reset applies it.
alterparam coil q = $&coil_q
reset
run
wrdata tank.dat v(outp) v(outn)
rusage all
.endc
.end
