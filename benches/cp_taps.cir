* Gerspan cp bench: preset taps, out on the loop filter
.include corner.spice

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

* logic inputs through kit buffers, preset on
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
vpre_en_in pre_en_in 0 {vdd}
xpre_en_buffer pre_en pre_en_in vdd_logic 0 sg13g2_buf_1
vpre0_in pre0_in 0 0
xpre0_buffer pre0 pre0_in vdd_logic 0 sg13g2_buf_1
vpre1_in pre1_in 0 0
xpre1_buffer pre1 pre1_in vdd_logic 0 sg13g2_buf_1
vpre2_in pre2_in 0 0
xpre2_buffer pre2 pre2_in vdd_logic 0 sg13g2_buf_1

xcp vdd33_cp vdd_cp 0 up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib_cp ib_ota out cp

xfilter out vtune 0 loop_filter

.option method=trap
.control
* pre0 stepped over 0 and 1 for each pre2 pre1
alter vpre1_in dc=0
alter vpre2_in dc=0
dc vpre0_in 0 $&logic_high $&logic_high
wrdata tap_0.dat v(out)

alter vpre1_in dc=$&logic_high
alter vpre2_in dc=0
dc vpre0_in 0 $&logic_high $&logic_high
wrdata tap_1.dat v(out)

alter vpre1_in dc=0
alter vpre2_in dc=$&logic_high
dc vpre0_in 0 $&logic_high $&logic_high
wrdata tap_2.dat v(out)

alter vpre1_in dc=$&logic_high
alter vpre2_in dc=$&logic_high
dc vpre0_in 0 $&logic_high $&logic_high
wrdata tap_3.dat v(out)
.endc
.end
