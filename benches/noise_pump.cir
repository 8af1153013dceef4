* Gerspan model bench: pump and bias noise at the lock point, out held at vtune, in each PFD state
* The output is the current into the filter, with each device's share written to pump_STATE.raw. A unit
* AC current into each node that all pump currents share gives that node's transfer to out in each state.
* ngspice's KLU solver breaks .noise, so this deck keeps the default solver.
.include corner.spice

* supplies as plain numbers, pump code bits as levels
.param supply = 1.2
.param supply33 = 3.3
.param icp0 = 0
.param icp1 = 1.2
.param icp2 = 1.2
.param icp3 = 0
.param vout = 1.29

* sweep, points a decade
.param low = 1e4
.param high = 1e8
.param points = 3
.csparam low = {low}
.csparam high = {high}
.csparam points = {points}
.csparam logic_high = {supply}

vbias33 vdd33_bias 0 {supply33}
vcp33 vdd33_cp 0 {supply33}
vcp vdd_cp 0 {supply}
vlogic vdd_logic 0 {supply}
vpd_in pd_in 0 0
xpd_buffer pd pd_in vdd_logic 0 sg13g2_buf_1
xbias vdd33_bias 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xload_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
xload_pre ib_pre ib_pre 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
xload_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u

* pump inputs through kit buffers, idle, preset off
vup_in up_in 0 dc 0
xup_buffer up up_in vdd_logic 0 sg13g2_buf_1
vupb_in upb_in 0 dc {supply}
xupb_buffer upb upb_in vdd_logic 0 sg13g2_buf_1
vdn_in dn_in 0 dc 0
xdn_buffer dn dn_in vdd_logic 0 sg13g2_buf_1
vdnb_in dnb_in 0 dc {supply}
xdnb_buffer dnb dnb_in vdd_logic 0 sg13g2_buf_1
vpre_en_in pre_en_in 0 dc 0
xpre_en_buffer pre_en pre_en_in vdd_logic 0 sg13g2_buf_1
vpre0_in pre0_in 0 dc 0
xpre0_buffer pre0 pre0_in vdd_logic 0 sg13g2_buf_1
vpre1_in pre1_in 0 dc 0
xpre1_buffer pre1 pre1_in vdd_logic 0 sg13g2_buf_1
vpre2_in pre2_in 0 dc 0
xpre2_buffer pre2 pre2_in vdd_logic 0 sg13g2_buf_1
vicp0_in icp0_in 0 dc {icp0}
xicp0_buffer icp0 icp0_in vdd_logic 0 sg13g2_buf_1
vicp1_in icp1_in 0 dc {icp1}
xicp1_buffer icp1 icp1_in vdd_logic 0 sg13g2_buf_1
vicp2_in icp2_in 0 dc {icp2}
xicp2_buffer icp2 icp2_in vdd_logic 0 sg13g2_buf_1
vicp3_in icp3_in 0 dc {icp3}
xicp3_buffer icp3 icp3_in vdd_logic 0 sg13g2_buf_1
xcp vdd33_cp vdd_cp 0 up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib_cp ib_ota out cp

* out held at the lock voltage
vforce out 0 dc {vout} ac 1
hsense sense 0 vforce 1

* AC current into the shared nodes: the bias output, the UP mirror's gate line, the DN and bleed
* mirror's gate line and the PMOS cascode bias
iinj_ib 0 ib_cp dc 0 ac 0
iinj_pump_ref 0 xcp.pump_ref dc 0 ac 0
iinj_nref 0 xcp.nref dc 0 ac 0
iinj_pcascode 0 xcp.pcascode dc 0 ac 0

.control
* idle
alter vup_in dc = 0
alter vupb_in dc = logic_high
alter vdn_in dc = 0
alter vdnb_in dc = logic_high
noise v(sense) vforce dec $&points $&low $&high 1
setplot previous
wrdata pump_idle.txt onoise_spectrum
write pump_idle.raw
destroy all
foreach node ib pump_ref nref pcascode
  alter @iinj_{$node}[acmag] = 1
  ac dec $&points $&low $&high
  wrdata transfer_idle_{$node}.txt i(vforce)
  alter @iinj_{$node}[acmag] = 0
  destroy all
end

* UP on
alter vup_in dc = logic_high
alter vupb_in dc = 0
alter vdn_in dc = 0
alter vdnb_in dc = logic_high
noise v(sense) vforce dec $&points $&low $&high 1
setplot previous
wrdata pump_up.txt onoise_spectrum
write pump_up.raw
destroy all
foreach node ib pump_ref nref pcascode
  alter @iinj_{$node}[acmag] = 1
  ac dec $&points $&low $&high
  wrdata transfer_up_{$node}.txt i(vforce)
  alter @iinj_{$node}[acmag] = 0
  destroy all
end

* both on
alter vup_in dc = logic_high
alter vupb_in dc = 0
alter vdn_in dc = logic_high
alter vdnb_in dc = 0
noise v(sense) vforce dec $&points $&low $&high 1
setplot previous
wrdata pump_both.txt onoise_spectrum
write pump_both.raw
destroy all
foreach node ib pump_ref nref pcascode
  alter @iinj_{$node}[acmag] = 1
  ac dec $&points $&low $&high
  wrdata transfer_both_{$node}.txt i(vforce)
  alter @iinj_{$node}[acmag] = 0
  destroy all
end

* DN on
alter vup_in dc = 0
alter vupb_in dc = logic_high
alter vdn_in dc = logic_high
alter vdnb_in dc = 0
noise v(sense) vforce dec $&points $&low $&high 1
setplot previous
wrdata pump_dn.txt onoise_spectrum
write pump_dn.raw
destroy all
foreach node ib pump_ref nref pcascode
  alter @iinj_{$node}[acmag] = 1
  ac dec $&points $&low $&high
  wrdata transfer_dn_{$node}.txt i(vforce)
  alter @iinj_{$node}[acmag] = 0
  destroy all
end
rusage all
.endc
.end
