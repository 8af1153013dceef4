* Gerspan bias bench: start-up from a supply ramp, pd released through a kit buffer
.include corner.spice

* pd_in holds pd_level through the ramp and falls at release
.param ramp = 1u
.param release = 1.6u
.param pd_edge = 100p
.param pd_level = {vdd}
.param step = 0.5n
.param stop = 3.6u
.csparam step = {step}
.csparam stop = {stop}

* supplies
vsup vdd33 0 pwl(0 0 {ramp} {vdd33})
vlogic vdd 0 pwl(0 0 {ramp} {vdd})

vpdin pd_in 0 pwl(0 0 {ramp} {pd_level} {release} {pd_level} {release+pd_edge} 0)
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias

* diode-connected thick-oxide loads, as in the blocks that use the outputs
vm_cp ib_cp d_cp 0
xload_cp d_cp d_cp 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
vm_vco ib_vco d_vco 0
xload_vco d_vco d_vco 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
vm_pre ib_pre d_pre 0
xload_pre d_pre d_pre 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
vm_buf ib_buf d_buf 0
xload_buf d_buf d_buf 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
vm_ota ib_ota d_ota 0
xload_ota d_ota d_ota 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u

.option method=trap
.control
tran $&step $&stop 0 $&step
wrdata startup.dat i(vm_cp) i(vm_vco) i(vm_pre) i(vm_buf) i(vm_ota) i(vsup) v(pd) v(ib_cp)
.endc
.end
