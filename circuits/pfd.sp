* pfd: tri-state phase-frequency detector with late flag, 1.2 V thin oxide

* Junction areas assume 0.34 um of diffusion beside each gate.

.subckt pfd_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=1u wp=1u
xmna y a x vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xmnb x b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss wn=1u wp=4u
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xmpa x a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xmpb y b x vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends pfd_nor2

.subckt pfd_tg a y en enb vdd vss wn=1u wp=2u
xmn y en a vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xmp y enb a vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends pfd_tg

* Master-slave flip-flop with asynchronous clear (rst, and rstb its
* complement). The clear acts on q directly through the output NOR and
* reaches the slave's input through the NAND at mb in two gates, so the
* flip-flop cannot set again when a short clear ends.
.subckt pfd_dff d clk rst rstb q vdd vss
xclkb clk clkb vdd vss pfd_inv wn=1u wp=2u
xmaster_in d m clkb clk vdd vss pfd_tg
xmaster_nand m rstb mb vdd vss pfd_nand2
xmaster_fb mb rst f vdd vss pfd_nor2 wn=0.5u wp=1u
xmaster_hold f m clk clkb vdd vss pfd_tg
xslave_in mb s clk clkb vdd vss pfd_tg
xslave_nor s rst q vdd vss pfd_nor2 wn=2u wp=4u
xslave_inv q qi vdd vss pfd_inv
xslave_hold qi s clkb clk vdd vss pfd_tg
.ends pfd_dff

* RC delay stage: a rppd into a MIM capacitor, squared up by two inverters.
* The RC carries most of the delay so that it moves less over the corners
* than a plain inverter chain.
.subckt pfd_rc_delay a y vdd vss rl=10u cw=8u
xdrive a n1 vdd vss pfd_inv wn=1u wp=2u
xr n1 n2 vss rppd w=0.5u l={rl}
xc n2 vss cap_cmim w={cw} l={cw}
xsquare n2 y vdd vss pfd_inv
.ends pfd_rc_delay

.subckt pfd vdd vss ref div up upb dn dnb late

* input buffers
* The late logic takes the reference from its own buffer, and divb carries
* a dummy of the same load, so ref and div reach their flip-flops together.
xref_in ref refb vdd vss pfd_inv wn=1u wp=2u
xref_buf refb refi vdd vss pfd_inv wn=2u wp=4u
xref_late_buf refb refs vdd vss pfd_inv wn=1u wp=2u
xdiv_in div divb vdd vss pfd_inv wn=1u wp=2u
xdiv_buf divb divi vdd vss pfd_inv wn=2u wp=4u
xdiv_dummy divb div_dummy vdd vss pfd_inv wn=1u wp=2u
xdiv_dummy_clk divb div_dummy_clk vdd vss pfd_inv wn=1u wp=2u

* up and down flip-flops
xup_ff rstb refi rst rstb qu vdd vss pfd_dff
xdn_ff rstb divi rst rstb qd vdd vss pfd_dff

* reset path
* Most of the reset delay is the RC at rst_rc. The rhigh resistor slows
* down as it cools, which offsets part of the gates' speed-up at the fast
* cold corner, and the capacitor is a MOS gate because its value moves
* less over the corners than the MIM's.
xboth qu qd bothb vdd vss pfd_nand2 wn=2u wp=2u
xrst_r bothb rst_rc vss rhigh w=0.5u l=1u
xrst_c vss rst_rc vss vss sg13_lv_nmos w=0.8u l=0.4u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xrst_inv rst_rc rst vdd vss pfd_inv wn=3u wp=6u
xrstb_inv rst rstb vdd vss pfd_inv wn=1u wp=2u

* complementary outputs
* The pass gate matches the delay of the first inverter, so up and upb
* (dn and dnb) cross at the same time.
xup_a qu up_n vdd vss pfd_inv
xup_b up_n up vdd vss pfd_inv wn=1.5u wp=3u
xupb_a qu upb_n vdd vss vdd vss pfd_tg wn=0.5u wp=1u
xupb_b upb_n upb vdd vss pfd_inv wn=1.5u wp=3u
xdn_a qd dn_n vdd vss pfd_inv
xdn_b dn_n dn vdd vss pfd_inv wn=1.5u wp=3u
xdnb_a qd dnb_n vdd vss vdd vss pfd_tg wn=0.5u wp=1u
xdnb_b dnb_n dnb vdd vss pfd_inv wn=1.5u wp=3u

* late detection
* A long DN pulse is seen as the delayed DN still high at the reference
* edge, because DN is already cleared when a delayed reference edge comes.
* A long UP pulse is seen as UP still high at the delayed reference edge.
xdn_delay dn dn_late vdd vss pfd_rc_delay rl=2u cw=4u $ DN leading by about 0.4 to 0.8 ns over the corners
xdn_sample dn_late refs vss vdd dn_long vdd vss pfd_dff
xref_delay refs ref_late vdd vss pfd_rc_delay rl=30u cw=10u $ UP lead of 1.0 to 1.3 ns, above the largest locked lead
xup_sample up ref_late vss vdd up_long vdd vss pfd_dff
xlong dn_long up_long longb vdd vss pfd_nor2
xlong_inv longb long vdd vss pfd_inv
xlate_ff long refb vss vdd late vdd vss pfd_dff

* estimated wire loads
Cwup up vss 5f
Cwupb upb vss 5f
Cwdn dn vss 5f
Cwdnb dnb vss 5f
Cwrst rst vss 3f
.ends pfd
