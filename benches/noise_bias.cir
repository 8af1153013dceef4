* Gerspan model bench: the oscillator's bias noise on its two paths to the frequency, at the lock point
* The tail's noise is taken as the noise of the core supply's current, which is the tail's with a little
* of the ladder's. The ladder's is the noise of the voltage across it, with its transresistance from a
* DC current pulled from the ladder mirror's diode. The printed operating point gives the held points of
* the frozen deck their starting node voltages.
.include corner.spice
.include $ROOT/benches/noise_oscillator.sp
* The tank's load here is the prescaler's input stage alone (prescaler_input.sp, which the model bench
* writes), because Newton finds no operating point with the whole prescaler powered. The followers stand
* between the tank and the rest, and with the tank AC coupled the latches would sit balanced anyway.
.include prescaler_input.sp

* supplies, band bits and vtune as plain numbers
.param supply = 1.2
.param supply33 = 3.3
.param band0 = 0
.param band1 = 0
.param band2 = 1.2
.param vtune = 1.29

* DC current step pulled from the ladder mirror's diode
.param ladder_step = 4e-7
.csparam ladder_step = {ladder_step}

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
iladder xosc.xvco.pref 0 dc 0

.option method=trap
.option rshunt=1e12
.control
op
print all
let ladder = v(xosc.xvco.tap6) - v(xosc.xvco.foot)
print ladder
alter @iladder[dc] = $&ladder_step
op
let ladder_pushed = v(xosc.xvco.tap6) - v(xosc.xvco.foot)
print ladder_pushed
alter @iladder[dc] = 0
noise v(supply) iprobe dec $&points $&low $&high
setplot previous
wrdata tail_noise.txt onoise_spectrum
destroy all
noise v(xosc.xvco.tap6, xosc.xvco.foot) iprobe dec $&points $&low $&high
setplot previous
wrdata ladder_noise.txt onoise_spectrum
destroy all
rusage all
.endc
.end
