* Gerspan cp bench: net charge of locked cycles, out forced at a preset tap
.include corner.spice

* out forced at the kick tap
.param out_voltage = 1.2

* locked-like PFD pulses from first_pulse
.param first_pulse = 5n
.param period = 6.66667n
.param edge = 30p
.param up_width = 0.73n
.param dn_width = 0.2n
.param step = 2p
.param max_step = 5p
.param stop = 21.6667n
.csparam step = {step}
.csparam max_step = {max_step}
.csparam stop = {stop}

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

* logic inputs through kit buffers, pulses on UP and DN
vup_in up_in 0 pulse(0 {vdd} {first_pulse} {edge} {edge} {up_width-edge} {period})
xup_buffer up up_in vdd_logic 0 sg13g2_buf_1
vupb_in upb_in 0 pulse({vdd} 0 {first_pulse} {edge} {edge} {up_width-edge} {period})
xupb_buffer upb upb_in vdd_logic 0 sg13g2_buf_1
vdn_in dn_in 0 pulse(0 {vdd} {first_pulse} {edge} {edge} {dn_width-edge} {period})
xdn_buffer dn dn_in vdd_logic 0 sg13g2_buf_1
vdnb_in dnb_in 0 pulse({vdd} 0 {first_pulse} {edge} {edge} {dn_width-edge} {period})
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
vforce force 0 {out_voltage}
rforce force out 10

.option method=trap
.control
tran $&step $&stop 0 $&max_step
wrdata balance.dat i(vforce)
.endc
.end
