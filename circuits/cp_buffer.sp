* cp_buffer: PMOS-input follower that holds the pump's dummy node at out
.subckt cp_buffer vdd33 vss inp out ib

* tail bias
xref ib ib vss vss sg13_hv_nmos w=4u l=2u ad=2.4p as=2.4p pd=9.2u ps=9.2u
xcopy pbias ib vss vss sg13_hv_nmos w=4u l=2u m=4 ad=2.4p as=2.4p pd=9.2u ps=9.2u $ 80 uA tail for gm, a DC load of 1 uA costs 1.3 mV
xpbias pbias pbias vdd33 vdd33 sg13_hv_pmos w=32u l=1u ad=19.2p as=19.2p pd=65.2u ps=65.2u
xtail tail pbias vdd33 vdd33 sg13_hv_pmos w=32u l=1u ad=19.2p as=19.2p pd=65.2u ps=65.2u

* input pair
* The diode side takes inp, so the output side is the inverting input tied to out.
xinput_p mirror inp tail vdd33 sg13_hv_pmos w=40u l=2u ad=24p as=24p pd=81.2u ps=81.2u $ near weak inversion for gm, source below 2.7 V at inp = 1.9 V
xinput_n out out tail vdd33 sg13_hv_pmos w=40u l=2u ad=24p as=24p pd=81.2u ps=81.2u
xload_p mirror mirror vss vss sg13_hv_nmos w=16u l=4u ad=9.6p as=9.6p pd=33.2u ps=33.2u $ Vov 0.37 V keeps out working down to 0.5 V, long L for gain
xload_n out mirror vss vss sg13_hv_nmos w=16u l=4u ad=9.6p as=9.6p pd=33.2u ps=33.2u

* estimated wire loads
Cwtail tail vss 5f
Cwmirror mirror vss 3f
Cwout out vss 5f

.ends cp_buffer
