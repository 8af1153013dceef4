* Gerspan model bench: noise of the oscillator's supply current and its gain from ib_vco, at the lock point
* The printed operating point gives the held points of the frozen deck their starting node voltages.
.include corner.spice
.include $ROOT/benches/noise_oscillator.sp
.include prescaler_input.sp

* supplies, band bits and vtune as plain numbers
.param supply = 1.2
.param supply33 = 3.3
.param band0 = 0
.param band1 = 0
.param band2 = 1.2
.param vtune = 1.29

* sweep, points a decade
.param low = 1e4
.param high = 1e8
.param points = 3
.csparam low = {low}
.csparam high = {high}
.csparam points = {points}

vcore vdd33c 0 dc {supply33}
vaux vdd33a 0 dc {supply33}
vlogic vdd 0 dc {supply}
vband0 band0_in 0 dc {band0}
vband1 band1_in 0 dc {band1}
vband2 band2_in 0 dc {band2}
vvt vtune 0 dc {vtune}
xosc vdd33c vdd33a vdd vtune band0_in band1_in band2_in ib_vco ib_pre outp outn noise_oscillator
xpre vdd33a 0 outp outn ib_pre prescaler_input

hsupply supply 0 vcore 1
iprobe 0 ib_vco dc 0 ac 1

.option method=trap
.option rshunt=1e12
.control
op
print all
noise v(supply) iprobe dec $&points $&low $&high
setplot previous
wrdata low_output.txt onoise_spectrum
wrdata low_input.txt inoise_spectrum
rusage all
.endc
.end
