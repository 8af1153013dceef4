* Gerspan model bench: the oscillator held at one bias point of its cycle, for its device noise there
* The tank and core bases are held at DC only, through large inductors, so their own networks stay live
* in the noise analysis. The output is half the difference of the currents into outp and outn, which is
* the differential current a kick injects. nodeset.inc, written by the model bench from the bias deck's
* operating point, starts every node there, because at ss_hot stepping from zero lost the bias core.
.include corner.spice
.include $ROOT/benches/noise_oscillator.sp
* The tank's load here is the prescaler's input stage alone (prescaler_input.sp, which the model bench
* writes), because Newton finds no operating point with the whole prescaler powered. The followers stand
* between the tank and the rest, and with the tank AC coupled the latches would sit balanced anyway.
.include prescaler_input.sp
.include nodeset.inc

* supplies, band bits and vtune as plain numbers
.param supply = 1.2
.param supply33 = 3.3
.param band0 = 0
.param band1 = 0
.param band2 = 1.2
.param vtune = 1.29

* held point and the oscillator's frequency
.param outp = 2.9
.param outn = 2.9
.param base1 = 2.4
.param base2 = 2.4
.param frequency = 3.84e9
.param frequency2 = 7.68e9

vcore vdd33c 0 dc {supply33}
vaux vdd33a 0 dc {supply33}
vlogic vdd 0 dc {supply}
vband0 band0_in 0 dc {band0}
vband1 band1_in 0 dc {band1}
vband2 band2_in 0 dc {band2}
vvt vtune 0 dc {vtune}
xosc vdd33c vdd33a vdd vtune band0_in band1_in band2_in ib_vco ib_pre outp outn noise_oscillator
xpre vdd33a 0 outp outn ib_pre prescaler_input

vfp outp 0 dc {outp} ac 1
vfn outn 0 dc {outn}
vfb1 fb1 0 dc {base1}
lfb1 fb1 xosc.xvco.bq1 1e6
vfb2 fb2 0 dc {base2}
lfb2 fb2 xosc.xvco.bq2 1e6
hsense sense 0 poly(2) vfp vfn 0 0.5 -0.5

.option method=trap
.option rshunt=1e12
.noise v(sense) vfp lin 2 {frequency} {frequency2}
.control
run
setplot noise1
wrdata frozen.txt onoise_spectrum
rusage all
.endc
.end
