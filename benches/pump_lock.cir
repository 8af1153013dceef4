* Gerspan pump bench: transistor PFD, pump and loop filter driven by reference and divider edges
* ref.pwl and div.pwl hold the PWL points of the two edge sources. The pump bench writes them into
* each run folder from the cycles it plans. By hand, copy both from a pump bench run, for example
* build/signoff/gerspan.sim.pump/spec/pump/tt/balance/, into the run folder. The values below are
* those of that balance run.
.include corner.spice

* filter settled at the lock voltage
.param vstart = 1.2867
* side of the MIM that stands for the oscillator's vtune input
.param varactor_side = 29.19u
.param step = 5p
.param max_step = 50p
.param stop = 88.66667n
* pump code, the ICP table's entry for the preset tap nearest vstart
.param code = 6

* supplies
Vvdd33 vdd33 0 {vdd33}
Vvdd vdd 0 {vdd}

* bias, unused outputs on diode loads
xbias vdd33 0 reg_low ib_cp ib_vco ib_pre ib_buf ib_ota bias
xload_ib_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ib_pre ib_pre ib_pre 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ib_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vreg_high reg_high_in 0 {vdd}
xbuf_high reg_high reg_high_in vdd 0 sg13g2_buf_1
Vreg_low reg_low_in 0 0
xbuf_low reg_low reg_low_in vdd 0 sg13g2_buf_1
vicp0_in icp0_in 0 {vdd*(floor(code/1)-2*floor(code/2))}
xicp0_buffer icp0 icp0_in vdd 0 sg13g2_buf_1
vicp1_in icp1_in 0 {vdd*(floor(code/2)-2*floor(code/4))}
xicp1_buffer icp1 icp1_in vdd 0 sg13g2_buf_1
vicp2_in icp2_in 0 {vdd*(floor(code/4)-2*floor(code/8))}
xicp2_buffer icp2 icp2_in vdd 0 sg13g2_buf_1
vicp3_in icp3_in 0 {vdd*(floor(code/8)-2*floor(code/16))}
xicp3_buffer icp3 icp3_in vdd 0 sg13g2_buf_1

* reference and divider through 50 ohm and kit buffers
Vref_source ref_source 0 PWL(
.include ref.pwl
+ )
Rref ref_source ref_in 50
xbuf_ref ref ref_in vdd 0 sg13g2_buf_2
Vdiv_source div_source 0 PWL(
.include div.pwl
+ )
Rdiv div_source div_in 50
xbuf_div div div_in vdd 0 sg13g2_buf_2

* pump at the code above, preset off
xpfd vdd 0 ref div up upb dn dnb late pfd
xcp vdd33 vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 reg_low reg_low reg_low reg_low ib_cp ib_ota pump cp
* pump current into the filter
Vsense pump cpout 0
xfilter cpout vtune 0 loop_filter
* the oscillator's vtune input as measured
xvaractor vtune 0 cap_cmim w={varactor_side} l={varactor_side}
* late into the logic's input
xlate_load late_in late vdd 0 sg13g2_buf_1

.ic v(xfilter.c1)={vstart} v(cpout)={vstart} v(pump)={vstart} v(vtune)={vstart}
* The PFD starts idle. A flip-flop that the operating point leaves set pairs every divider edge with
* the next reference edge, a slip that an open-loop run keeps until the reset swallows an edge.
.ic v(xpfd.qu)=0 v(xpfd.qd)=0
.save v(ref) v(div) v(up) v(dn) v(late) v(vtune) v(cpout) i(vsense)
.option method=trap rshunt=1e12
.tran {step} {stop} 0 {max_step}
.control
set filetype=binary
run
write pump.raw v(ref) v(div) v(up) v(dn) v(late) v(vtune) v(cpout) i(vsense)
rusage all
.endc
.end
