* Gerspan model bench: PFD into the pump, one phase error a cycle, out forced at the lock vtune
* pfd_ref.pwl and pfd_div.pwl hold the PWL points of the two clocks, one cycle a line. The model
* bench writes them from its plan of phase errors around the locked offset, and by hand
*   python3 -m gerspan.model_measure --pfd-clocks build/deck/model_pfd-tt
.include corner.spice

.param code = 6
.param vout = 1.2
.param tstop = 4.620000e-07
* With a 100 ps largest step the pump's UP switch turned on up to 11 ps later from one phase error to the
* next and the reset pulse read 20 ps long, which bent the charge slope near lock by 9% at tt.
.param max_step = 20p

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

* pump code through kit buffers, preset off
vicp0_in icp0_in 0 {supply*(code-2*floor(code/2))}
xicp0_buffer icp0 icp0_in vdd 0 sg13g2_buf_1
vicp1_in icp1_in 0 {supply*(floor(code/2)-2*floor(code/4))}
xicp1_buffer icp1 icp1_in vdd 0 sg13g2_buf_1
vicp2_in icp2_in 0 {supply*(floor(code/4)-2*floor(code/8))}
xicp2_buffer icp2 icp2_in vdd 0 sg13g2_buf_1
vicp3_in icp3_in 0 {supply*(floor(code/8)-2*floor(code/16))}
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

* ref and div, 60 ps edges, through 50 ohm and kit buffers
vref_source ref_source 0 PWL(0 0
.include pfd_ref.pwl
+ )
vdiv_source div_source 0 PWL(0 0
.include pfd_div.pwl
+ )
rref ref_source ref_in 50
rdiv div_source div_in 50
xref_buffer ref ref_in vdd 0 sg13g2_buf_2
xdiv_buffer div div_in vdd 0 sg13g2_buf_2
xpfd vdd 0 ref div up upb dn dnb late pfd
* estimated wire loads
cwref ref 0 10f
cwdiv div 0 5f

* out forced through 10 ohm
vforce force 0 {vout}
rforce force out 10

.option method=trap
.tran 2p {tstop} 0 {max_step}
.control
run
wrdata pfd.dat v(ref) v(div) v(up) v(dn) v(late) i(vforce)
rusage all
.endc
.end
