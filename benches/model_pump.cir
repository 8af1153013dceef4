* Gerspan model bench: pump currents at every code, idle, UP on and DN on, out forced over the taps
.include corner.spice

* out swept over the tap voltages, starting at tap 3
.param vforce = 1.2
.param tap_first = 0.63
.param tap_last = 1.771
.param tap_step = 0.19
.csparam tap_first = {tap_first}
.csparam tap_last = {tap_last}
.csparam tap_step = {tap_step}
.csparam logic_high = {supply}

* supplies as plain numbers, as the bench fills them: at ff_cold the pump's sweep found no operating
* point at code 12 with the supplies read through numparam
.param supply = 1.2
.param supply33 = 3.3

* supplies and bias, pd held low through a kit buffer
vvdd vdd 0 {supply}
vvdd33 vdd33 0 {supply33}
vpd_in pd_in 0 0
xpd_buffer pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xload_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
xload_pre ib_pre ib_pre 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u
xload_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=16u l=1u ad=9.6p as=9.6p pd=33.2u ps=33.2u

* pump inputs through kit buffers, UP and DN off, code 0, no preset
vup_in up_in 0 0
xup_buffer up up_in vdd 0 sg13g2_buf_1
vupb_in upb_in 0 {supply}
xupb_buffer upb upb_in vdd 0 sg13g2_buf_1
vdn_in dn_in 0 0
xdn_buffer dn dn_in vdd 0 sg13g2_buf_1
vdnb_in dnb_in 0 {supply}
xdnb_buffer dnb dnb_in vdd 0 sg13g2_buf_1
vicp0_in icp0_in 0 0
xicp0_buffer icp0 icp0_in vdd 0 sg13g2_buf_1
vicp1_in icp1_in 0 0
xicp1_buffer icp1 icp1_in vdd 0 sg13g2_buf_1
vicp2_in icp2_in 0 0
xicp2_buffer icp2 icp2_in vdd 0 sg13g2_buf_1
vicp3_in icp3_in 0 0
xicp3_buffer icp3 icp3_in vdd 0 sg13g2_buf_1
vpre_en_in pre_en_in 0 0
xpre_en_buffer pre_en pre_en_in vdd 0 sg13g2_buf_1
vpre0_in pre0_in 0 0
xpre0_buffer pre0 pre0_in vdd 0 sg13g2_buf_1
vpre1_in pre1_in 0 0
xpre1_buffer pre1 pre1_in vdd 0 sg13g2_buf_1
vpre2_in pre2_in 0 0
xpre2_buffer pre2 pre2_in vdd 0 sg13g2_buf_1
xcp vdd33 vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib_cp ib_ota out cp

* out forced through 10 ohm
vforce force 0 {vforce}
rforce force out 10

.control
* Every source of UP and DN goes back to rest after each sweep, idle included. Without the alters
* that change no value, the currents of code 0 with UP on moved in their 11th digit.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * code bits
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  alter vicp0_in dc = logic_high*bit0
  alter vicp1_in dc = logic_high*bit1
  alter vicp2_in dc = logic_high*bit2
  alter vicp3_in dc = logic_high*bit3

  * idle
  dc vforce $&tap_first $&tap_last $&tap_step
  wrdata pump_{$code}_idle.dat i(vforce)
  alter vup_in dc = 0
  alter vupb_in dc = logic_high
  alter vdn_in dc = 0
  alter vdnb_in dc = logic_high

  * UP on
  alter vup_in dc = logic_high
  alter vupb_in dc = 0
  dc vforce $&tap_first $&tap_last $&tap_step
  wrdata pump_{$code}_up.dat i(vforce)
  alter vup_in dc = 0
  alter vupb_in dc = logic_high
  alter vdn_in dc = 0
  alter vdnb_in dc = logic_high

  * DN on
  alter vdn_in dc = logic_high
  alter vdnb_in dc = 0
  dc vforce $&tap_first $&tap_last $&tap_step
  wrdata pump_{$code}_dn.dat i(vforce)
  alter vup_in dc = 0
  alter vupb_in dc = logic_high
  alter vdn_in dc = 0
  alter vdnb_in dc = logic_high
end
.endc
.end
