* Gerspan vco bench: tank DC level, taps and vtune capacitance at the bias point, prescaler unpowered
.include corner.spice

* vtune points of the capacitance
.param low = 0.5
.param centre = 1.2
.param high = 1.9
.param prescaler_ramp = 2n
.csparam low = {low}
.csparam centre = {centre}
.csparam high = {high}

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
vvt vtune_in 0 dc {centre} ac 1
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

.option method=trap
* A little damping in the trapezoidal rule (xmu 0.49) is needed beside the slow prescaler ramp: without
* it a fifth of the ff_cold points stop with "timestep too small" near 5 ns in the bias and core HBTs.
.option xmu=0.49
* Some band codes leave the operating point unsolved (gmin and source stepping fail) unless
* every node has a path to ground, so 1 Tohm shunts are added, far below any current here.
.option rshunt=1e12
.control
op
let tank_dc = v(outp)
echo "tank_dc $&tank_dc"
let tap_low = v(xvco.tap0)
echo "tap_low $&tap_low"
let tap_high = v(xvco.tap6)
echo "tap_high $&tap_high"

alter vvt dc = $&low
ac lin 1 1e6 1e6
let cin = abs(imag(i(vvt))) / (2 * pi * 1e6)
echo "cin $&low $&cin"

alter vvt dc = $&centre
ac lin 1 1e6 1e6
let cin = abs(imag(i(vvt))) / (2 * pi * 1e6)
echo "cin $&centre $&cin"

alter vvt dc = $&high
ac lin 1 1e6 1e6
let cin = abs(imag(i(vvt))) / (2 * pi * 1e6)
echo "cin $&high $&cin"
.endc
.end
