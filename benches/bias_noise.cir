* Gerspan bias bench: output current noise of ib_vco and ib_cp into diode loads
* Each output feeds a thick-oxide diode like the oscillator's ib diode through a 0 V source, and a CCVS of
* that source's current is the noise output, so the densities read in A/sqrt(Hz). Each run writes its
* spectrum and every device's share (bias_noise_NAME.raw).
* ngspice's KLU solver breaks .noise, so this deck keeps the default solver.
.include corner.spice

* sweep, points a decade
.param low = 1e4
.param high = 1e8
.param points = 10
.csparam low = {low}
.csparam high = {high}
.csparam points = {points}

vsup vdd33 0 dc {vdd33}
vlogic vdd 0 dc {vdd}
vpd_in pd_in 0 dc 0
xpd_buffer pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias

* diode loads
vm_cp ib_cp d_cp 0
xload_cp d_cp d_cp 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vm_vco ib_vco d_vco 0
xload_vco d_vco d_vco 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vm_pre ib_pre d_pre 0
xload_pre d_pre d_pre 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vm_buf ib_buf d_buf 0
xload_buf d_buf d_buf 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vm_ota ib_ota d_ota 0
xload_ota d_ota d_ota 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output currents as voltages, and a unit AC current into each output as the noise input
hsense_vco sense_vco 0 vm_vco 1
hsense_cp sense_cp 0 vm_cp 1
iprobe_vco 0 ib_vco dc 0 ac 1
iprobe_cp 0 ib_cp dc 0 ac 1

.control
op
print i(vm_vco) i(vm_cp) v(ib_vco) v(ib_cp)

noise v(sense_vco) iprobe_vco dec $&points $&low $&high 1
print onoise_total inoise_total
setplot previous
write bias_noise_vco.raw
destroy all

noise v(sense_cp) iprobe_cp dec $&points $&low $&high 1
print onoise_total inoise_total
setplot previous
write bias_noise_cp.raw
destroy all
rusage all
.endc
.end
