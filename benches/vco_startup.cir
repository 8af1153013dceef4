* Gerspan vco bench: the ladder's filter from zero supplies through the bias wait, band search and preset
.include corner.spice

* Supplies rise from zero, pd falls at release and pre_en falls at the end of the preset. The tank is
* held by 1 ohm, so the run can take nanosecond steps, and the final state is an operating point with pd
* and pre_en low.
.param ramp = 1u
.param release = 1.6u
.param pre_end = 7.5867u
.param edge = 100p
.param step = 1n
.param stop = 8.6u
.csparam step = {step}
.csparam stop = {stop}
.csparam vdd33_level = {vdd33}

vsup vdd33 0 pwl(0 0 {ramp} {vdd33})
vlogic vdd 0 pwl(0 0 {ramp} {vdd})

* pd and pre_en through kit buffers, both high from reset
vpdin pd_in 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
vprein pre_in 0 pwl(0 0 {ramp} {vdd} {pre_end} {vdd} {pre_end+edge} 0)
xprebuf pre_en pre_in vdd 0 sg13g2_buf_1

* bias, with diode loads on the outputs this bench does not use
xbias vdd33 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdpre ib_pre ib_pre 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* oscillator at band 4 and 1.2 V, the tank held
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 pwl(0 0 {ramp} {vdd})
vvt vtune 0 pwl(0 0 {ramp} 1.2)
xvco vdd33 vdd 0 vtune band0 band1 band2 ib_vco pre_en outp outn vco
rhold outp outn 1

.option method=trap
.option rshunt=1e12
.control
tran $&step $&stop 0 $&step
wrdata startup.txt v(pd) v(pre_en) v(xvco.lgate) v(ib_vco) v(xvco.tap0) v(xvco.tap1) v(xvco.tap2) v(xvco.tap3) v(xvco.tap4) v(xvco.tap5) v(xvco.tap6) v(xvco.foot)
alter @vpdin[pwl] = [ 0 0 1 0 ]
alter @vprein[pwl] = [ 0 0 1 0 ]
alter @vsup[pwl] = [ 0 $&vdd33_level 1 $&vdd33_level ]
op
wrdata final.txt v(pd) v(pre_en) v(xvco.lgate) v(ib_vco) v(xvco.tap0) v(xvco.tap1) v(xvco.tap2) v(xvco.tap3) v(xvco.tap4) v(xvco.tap5) v(xvco.tap6) v(xvco.foot)
rusage all
.endc
.end
