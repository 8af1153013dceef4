* Gerspan vco bench: one band and tuning voltage, tank started by a current pulse
.include corner.spice
* The bench sets the temperature of every run, which overrides the header's, so that the drift runs
* keep the corner's process and supplies. A run by hand should set it to the corner's.
.param temperature = 27
.temp {temperature}

.param band0 = 0
.param band1 = 0
.param band2 = 1
.param vtune = 1.2
.param prescaler_ramp = 2n
.param kick = 4m
* DC current pulled from the ladder mirror's diode, for the oscillator's gain against the ladder
.param ladder_pull = 0
* 4.5 ps, 50 steps a cycle at 4.4 GHz
.param step = 4.5p
.param stop = 6.25n
.csparam band0_level = {vdd*band0}
.csparam band1_level = {vdd*band1}
.csparam band2_level = {vdd*band2}
.csparam vtune_level = {vtune}
.csparam prescaler_ramp = {prescaler_ramp}
.csparam vdd33_level = {vdd33}
.csparam step = {step}
.csparam stop = {stop}

* supplies, the core supply feeds only the oscillator and its buffer
vcore vdd33c 0 dc {vdd33}
vaux vdd33a 0 dc {vdd33}
vlogic vdd 0 dc {vdd}

* bias, with diode loads on the outputs this bench does not use
vpd pd_in 0 dc 0
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33a 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band code and tuning voltage
vband0 band0_in 0 dc 0
vband1 band1_in 0 dc 0
vband2 band2_in 0 dc 0
xband0 band0 band0_in vdd 0 sg13g2_buf_1
xband1 band1 band1_in vdd 0 sg13g2_buf_1
xband2 band2 band2_in vdd 0 sg13g2_buf_1
vvt vtune_in 0 dc 1.2 ac 1
rvt vtune_in vtune 1k

* oscillator
xvco vdd33c vdd 0 vtune band0 band1 band2 ib_vco 0 outp outn vco

* output buffer into 100 fF a side
xbuf vdd33c 0 outp outn ib_buf bufp bufn out_buffer
cbufp bufp 0 100f
cbufn bufn 0 100f

* prescaler at divide by 8, its output into a kit inverter
* Newton finds no operating point with the prescaler powered, so it gets its own supply, which is
* off in the operating point and rises over the first 2 ns of each transient. A 0.5 ns ramp stopped
* a third of the ff_cold points with "timestep too small" in the prescaler and bias HBTs.
vprescaler vdd33p 0 pwl(0 0 {prescaler_ramp} {vdd33})
vmc mc_in 0 dc 0
xmcbuf mc mc_in vdd 0 sg13g2_buf_1
xpre vdd33p vdd 0 outp outn mc ib_pre pout prescaler
xpload pout_load pout vdd 0 sg13g2_inv_1

* An .ic on the tank leaves the prescaler's operating point unsolvable, so the tank is started by
* one 60 ps current pulse from the bench, which is zero afterwards.
ikick outp outn pulse(0 {kick} 0 20p 20p 60p 1)
ipull xvco.pref 0 dc {ladder_pull}
.option method=trap
* A little damping in the trapezoidal rule (xmu 0.49) is needed beside the slow prescaler ramp: without
* it a fifth of the ff_cold points stop with "timestep too small" near 5 ns in the bias and core HBTs.
.option xmu=0.49
* Some band codes leave the operating point unsolved (gmin and source stepping fail) unless
* every node has a path to ground, so 1 Tohm shunts are added, far below any current here.
.option rshunt=1e12
.control
alter vband0 dc = $&band0_level
alter vband1 dc = $&band1_level
alter vband2 dc = $&band2_level
alter vvt dc = $&vtune_level
* The ramp is set again here because ngspice reads a braced time back from numparam's 16-digit text
* up to an ulp off, which moves the tank's frequency by a few ppm.
alter @vprescaler[pwl] = [ 0 0 $&prescaler_ramp $&vdd33_level ]
tran $&step $&stop 0 $&step
wrdata point.txt v(outp) v(outn) v(bufp) v(bufn) i(vcore) v(xvco.tail) v(xvco.bq1) v(xvco.bq2) v(xbuf.bp) v(xbuf.bn) v(xbuf.tail) v(vtune) v(xvco.tap6) v(xvco.gp0) v(xvco.gn0) v(xvco.gp1) v(xvco.gn1) v(xvco.gp2) v(xvco.gn2) v(xvco.gp3) v(xvco.gn3) v(xvco.gp4) v(xvco.gn4) v(xvco.gp5) v(xvco.gn5) v(xvco.gp6) v(xvco.gn6)
.endc
.end
