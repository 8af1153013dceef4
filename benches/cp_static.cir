* Gerspan cp bench: static pump currents at codes 6, 0 and 15, idle, UP and DN
.include corner.spice

* out swept over three points
.param out_start = 0.5
.param out_stop = 1.9
.param out_step = 0.7
.csparam out_start = {out_start}
.csparam out_stop = {out_stop}
.csparam out_step = {out_step}
.csparam logic_high = {vdd}

* supplies
vbias33 vdd33_bias 0 {vdd33}
vcp33 vdd33_cp 0 {vdd33}
vcp vdd_cp 0 {vdd}
vlogic vdd_logic 0 {vdd}

* bias, pd held low through a kit buffer, unused outputs on diode loads
vpd_in pd_in 0 0
xpd_buffer pd pd_in vdd_logic 0 sg13g2_buf_1
xbias vdd33_bias 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xload_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
xload_pre ib_pre ib_pre 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
xload_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u

* logic inputs through kit buffers, pump idle
vup_in up_in 0 0
xup_buffer up up_in vdd_logic 0 sg13g2_buf_1
vupb_in upb_in 0 {vdd}
xupb_buffer upb upb_in vdd_logic 0 sg13g2_buf_1
vdn_in dn_in 0 0
xdn_buffer dn dn_in vdd_logic 0 sg13g2_buf_1
vdnb_in dnb_in 0 {vdd}
xdnb_buffer dnb dnb_in vdd_logic 0 sg13g2_buf_1
vicp0_in icp0_in 0 0
xicp0_buffer icp0 icp0_in vdd_logic 0 sg13g2_buf_1
vicp1_in icp1_in 0 {vdd}
xicp1_buffer icp1 icp1_in vdd_logic 0 sg13g2_buf_1
vicp2_in icp2_in 0 {vdd}
xicp2_buffer icp2 icp2_in vdd_logic 0 sg13g2_buf_1
vicp3_in icp3_in 0 0
xicp3_buffer icp3 icp3_in vdd_logic 0 sg13g2_buf_1
vpre_en_in pre_en_in 0 0
xpre_en_buffer pre_en pre_en_in vdd_logic 0 sg13g2_buf_1
vpre0_in pre0_in 0 0
xpre0_buffer pre0 pre0_in vdd_logic 0 sg13g2_buf_1
vpre1_in pre1_in 0 0
xpre1_buffer pre1 pre1_in vdd_logic 0 sg13g2_buf_1
vpre2_in pre2_in 0 0
xpre2_buffer pre2 pre2_in vdd_logic 0 sg13g2_buf_1

xcp vdd33_cp vdd_cp 0 up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib_cp ib_ota out cp

* out forced through 10 ohm
vforce force 0 1.2
rforce force out 10

.option method=trap
.control
* each state swept, then back to idle
* default code 6
alter vicp0_in dc=0
alter vicp1_in dc=$&logic_high
alter vicp2_in dc=$&logic_high
alter vicp3_in dc=0
dc vforce $&out_start $&out_stop $&out_step
wrdata static_6_idle.dat i(vforce)
alter vup_in dc=0
alter vupb_in dc=$&logic_high
alter vdn_in dc=0
alter vdnb_in dc=$&logic_high

alter vup_in dc=$&logic_high
alter vupb_in dc=0
dc vforce $&out_start $&out_stop $&out_step
wrdata static_6_up.dat i(vforce)
alter vup_in dc=0
alter vupb_in dc=$&logic_high
alter vdn_in dc=0
alter vdnb_in dc=$&logic_high

alter vdn_in dc=$&logic_high
alter vdnb_in dc=0
dc vforce $&out_start $&out_stop $&out_step
wrdata static_6_dn.dat i(vforce)
alter vup_in dc=0
alter vupb_in dc=$&logic_high
alter vdn_in dc=0
alter vdnb_in dc=$&logic_high

* code 0
alter vicp0_in dc=0
alter vicp1_in dc=0
alter vicp2_in dc=0
alter vicp3_in dc=0
dc vforce $&out_start $&out_stop $&out_step
wrdata static_0_idle.dat i(vforce)
alter vup_in dc=0
alter vupb_in dc=$&logic_high
alter vdn_in dc=0
alter vdnb_in dc=$&logic_high

alter vup_in dc=$&logic_high
alter vupb_in dc=0
dc vforce $&out_start $&out_stop $&out_step
wrdata static_0_up.dat i(vforce)
alter vup_in dc=0
alter vupb_in dc=$&logic_high
alter vdn_in dc=0
alter vdnb_in dc=$&logic_high

alter vdn_in dc=$&logic_high
alter vdnb_in dc=0
dc vforce $&out_start $&out_stop $&out_step
wrdata static_0_dn.dat i(vforce)
alter vup_in dc=0
alter vupb_in dc=$&logic_high
alter vdn_in dc=0
alter vdnb_in dc=$&logic_high

* code 15
alter vicp0_in dc=$&logic_high
alter vicp1_in dc=$&logic_high
alter vicp2_in dc=$&logic_high
alter vicp3_in dc=$&logic_high
dc vforce $&out_start $&out_stop $&out_step
wrdata static_15_idle.dat i(vforce)
alter vup_in dc=0
alter vupb_in dc=$&logic_high
alter vdn_in dc=0
alter vdnb_in dc=$&logic_high

alter vup_in dc=$&logic_high
alter vupb_in dc=0
dc vforce $&out_start $&out_stop $&out_step
wrdata static_15_up.dat i(vforce)
alter vup_in dc=0
alter vupb_in dc=$&logic_high
alter vdn_in dc=0
alter vdnb_in dc=$&logic_high

alter vdn_in dc=$&logic_high
alter vdnb_in dc=0
dc vforce $&out_start $&out_stop $&out_step
wrdata static_15_dn.dat i(vforce)
alter vup_in dc=0
alter vupb_in dc=$&logic_high
alter vdn_in dc=0
alter vdnb_in dc=$&logic_high
.endc
.end
