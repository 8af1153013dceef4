* vco: cross-coupled npn13G2 LC oscillator, 8 bands with thick-oxide MOS varactor fine tuning
.subckt vco vdd33 vdd vss vtune band0 band1 band2 ib pre_en outp outn

* tank
xcoil outp outn ct vss coil
xrct vdd33 ct vss rppd w=20u l=7u               ; about 100 ohm, drops the tank to about 2.9 V for the followers it drives
xcct ct vss cap_cmim w=40u l=40u                ; holds the centre tap at the second harmonic
xcfix outp outn cap_cmim w=28.75u l=28.75u      ; fixed share, sets band 7 at about 4.16 GHz
Cwoutp outp vss 10f                             ; estimated wire loads
Cwoutn outn vss 10f

* cross-coupled pair
xq1 outp bq1 tail vss npn13G2 Nx=2              ; two emitters keep 4 mA peak below the rating
xq2 outn bq2 tail vss npn13G2 Nx=2
xcb1 outn bq1 cap_cmim w=11.5u l=11.5u          ; 200 fF, base swing about 0.7 of the tank
xcb2 outp bq2 cap_cmim w=11.5u l=11.5u
xrb1 vb bq1 vss rppd w=2u l=7.5u                ; about 1 kohm base drive
xrb2 vb bq2 vss rppd w=2u l=7.5u

* base bias, about 0.85 V below vdd33 from a 100 uA mirror leg
xrvb vdd33 vb vss rppd w=2u l=57.8u             ; 7.5 kohm, VCE 1.28 V at 27 C and under 1.5 V at -40 C
xcvb vb vss cap_cmim w=30u l=30u
xmvb vb gate vss vss sg13_hv_nmos w=4u l=1u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x5 of the diode

* tail mirror from ib
xmdiode ib ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xrgate ib gate vss rppd w=1u l=40u              ; with the MIM, filters bias noise on the x200 tail
xcgate gate vss cap_cmim w=25u l=25u
xmtail tail gate vss vss sg13_hv_nmos w=4u l=1u ng=1 m=200 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x200, 4 mA

* ladder mirror's gate filter
* The ladder turns bias noise into frequency at about -4.6 MHz/uA, so its mirror's gate sits behind a pole
* far below the loop bandwidth. The node behind the resistor is a x15 copy of the diode (lsrc), which stays
* on in lock: a leg switched off at the end of the preset would leave its own mirror error, 4 to 15 mV at
* the corners, as a step on the gate. While pre_en is high the resistor is bypassed, and the copy's
* 300 uA charges the MIM inside the bias wait.
xmcopy copymir ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x3 of the diode, 60 uA
xmcopyp copymir copymir vdd33 vdd33 sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcopyo lsrc copymir vdd33 vdd33 sg13_hv_pmos w=20u l=1u ng=1 m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; x5, 300 uA charges the MIM
xmcopyd lsrc lsrc vss vss sg13_hv_nmos w=4u l=1u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x16 for x15, makes up for the copy's drain voltages
xrlad lsrc lgate vss rppd w=1u l=40u            ; 10 kohm, its own noise is not filtered below the pole
xclad lgate vss cap_cmim w=183u l=183u          ; 50 pF, pole near 320 kHz, charged inside 0.2 us
xinvp pre_en_b pre_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn pre_en_b pre_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The bypass is a thin PMOS with its well on lsrc, so no terminal pair sees more than about 1.2 V, also
* with vdd33 up and vdd still at zero. It is small, to keep its charge off the MIM as it opens.
xbypass lsrc pre_en_b lgate lsrc sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* varactor gate bias ladder
* The ladder stands on one VBE and carries a mirrored bandgap V/R current, so every tap falls by about
* 1 mV/K. That follows the varactor threshold and the tank's own drift, and holds the band over temperature.
xmlad pref lgate vss vss sg13_hv_nmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x2, 40 uA
xmpref pref pref vdd33 vdd33 sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u ; wide, holds its current 0.14 V below vdd33
xmpout tap6 pref vdd33 vdd33 sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xrl6 tap6 tap5 vss rppd w=2u l=56.5u            ; 0.32 V a step, taps 1.0 to 2.9 V at 27 C
xrl5 tap5 tap4 vss rppd w=2u l=56.5u
xrl4 tap4 tap3 vss rppd w=2u l=56.5u
xrl3 tap3 tap2 vss rppd w=2u l=56.5u
xrl2 tap2 tap1 vss rppd w=2u l=56.5u
xrl1 tap1 tap0 vss rppd w=2u l=56.5u
xrl0 tap0 foot vss rppd w=2u l=42.9u
xqfoot foot foot vss vss npn13G2 Nx=1           ; CTAT foot
xct0 tap0 vss cap_cmim w=20u l=20u
xct1 tap1 vss cap_cmim w=20u l=20u
xct2 tap2 vss cap_cmim w=20u l=20u
xct3 tap3 vss cap_cmim w=20u l=20u
xct4 tap4 vss cap_cmim w=20u l=20u
xct5 tap5 vss cap_cmim w=20u l=20u
xct6 tap6 vss cap_cmim w=20u l=20u

* varactor slices
* Thick-oxide NMOS in inversion, with source and drain on vtune and the body on the substrate. The gate sees
* at most about 3 V, so no isolated well is needed, and the body effect is part of the tap spacing.
Cwvtune vtune vss 20f                           ; estimated wire load, vtune runs past all fourteen varactors
xccp0 outp gp0 cap_cmim w=14.9u l=14.9u         ; 2.5x the varactor's largest capacitance
xrgp0 tap0 gp0 vss rppd w=1u l=40u              ; 10 kohm, light load on the tank
xvp0 vtune gp0 vtune vss sg13_hv_nmos w=53u l=0.45u ng=20 rfmode=1 as=10.87p ad=10.07p ps=66.5u pd=60.6u ; end slices larger, one neighbour each
xccn0 outn gn0 cap_cmim w=14.9u l=14.9u
xrgn0 tap0 gn0 vss rppd w=1u l=40u
xvn0 vtune gn0 vtune vss sg13_hv_nmos w=53u l=0.45u ng=20 rfmode=1 as=10.87p ad=10.07p ps=66.5u pd=60.6u
xccp1 outp gp1 cap_cmim w=13.6u l=13.6u
xrgp1 tap1 gp1 vss rppd w=1u l=40u
xvp1 vtune gp1 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccn1 outn gn1 cap_cmim w=13.6u l=13.6u
xrgn1 tap1 gn1 vss rppd w=1u l=40u
xvn1 vtune gn1 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccp2 outp gp2 cap_cmim w=13.6u l=13.6u
xrgp2 tap2 gp2 vss rppd w=1u l=40u
xvp2 vtune gp2 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccn2 outn gn2 cap_cmim w=13.6u l=13.6u
xrgn2 tap2 gn2 vss rppd w=1u l=40u
xvn2 vtune gn2 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccp3 outp gp3 cap_cmim w=13.6u l=13.6u
xrgp3 tap3 gp3 vss rppd w=1u l=40u
xvp3 vtune gp3 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccn3 outn gn3 cap_cmim w=13.6u l=13.6u
xrgn3 tap3 gn3 vss rppd w=1u l=40u
xvn3 vtune gn3 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccp4 outp gp4 cap_cmim w=13.6u l=13.6u
xrgp4 tap4 gp4 vss rppd w=1u l=40u
xvp4 vtune gp4 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccn4 outn gn4 cap_cmim w=13.6u l=13.6u
xrgn4 tap4 gn4 vss rppd w=1u l=40u
xvn4 vtune gn4 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccp5 outp gp5 cap_cmim w=13.6u l=13.6u
xrgp5 tap5 gp5 vss rppd w=1u l=40u
xvp5 vtune gp5 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccn5 outn gn5 cap_cmim w=13.6u l=13.6u
xrgn5 tap5 gn5 vss rppd w=1u l=40u
xvn5 vtune gn5 vtune vss sg13_hv_nmos w=44u l=0.45u ng=16 rfmode=1 as=9.19p ad=8.36p ps=56.2u pd=50.1u
xccp6 outp gp6 cap_cmim w=14.6u l=14.6u
xrgp6 tap6 gp6 vss rppd w=1u l=40u
xvp6 vtune gp6 vtune vss sg13_hv_nmos w=51u l=0.45u ng=18 rfmode=1 as=10.54p ad=9.69p ps=64.1u pd=57.8u
xccn6 outn gn6 cap_cmim w=14.6u l=14.6u
xrgn6 tap6 gn6 vss rppd w=1u l=40u
xvn6 vtune gn6 vtune vss sg13_hv_nmos w=51u l=0.45u ng=18 rfmode=1 as=10.54p ad=9.69p ps=64.1u pd=57.8u

* band bank, a high bit takes its capacitor out
* Off switches are held at 0.6 V by the dividers, so the tank swing reverse-biases neither junction too far.
xip0 on0 band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static, smallest inverter
xin0 on0 band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp0 outp a0 cap_cmim w=10.3u l=10.3u            ; about 160 fF, one step
xcn0 outn b0 cap_cmim w=10.3u l=10.3u
xm0 a0 on0 b0 vss sg13_lv_nmos w=44u l=0.13u ng=8 as=10p ad=8.36p ps=58.6u pd=47u ; width scales with the MIM, Q of the bit about 40
xrau0 band0 a0 vss rppd w=1u l=75u              ; 20 kohm dividers, 0.6 V when off and 0 when on
xrad0 a0 vss vss rppd w=1u l=75u
xrbu0 band0 b0 vss rppd w=1u l=75u
xrbd0 b0 vss vss rppd w=1u l=75u

xip1 on1 band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin1 on1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp1 outp a1 cap_cmim w=14.35u l=14.35u
xcn1 outn b1 cap_cmim w=14.35u l=14.35u
xm1 a1 on1 b1 vss sg13_lv_nmos w=88u l=0.13u ng=16 as=18.4p ad=16.7p ps=106u pd=94.1u
xrau1 band1 a1 vss rppd w=1u l=75u
xrad1 a1 vss vss rppd w=1u l=75u
xrbu1 band1 b1 vss rppd w=1u l=75u
xrbd1 b1 vss vss rppd w=1u l=75u

xip2 on2 band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin2 on2 band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp2 outp a2 cap_cmim w=20.1u l=20.1u
xcn2 outn b2 cap_cmim w=20.1u l=20.1u
xm2 a2 on2 b2 vss sg13_lv_nmos w=176u l=0.13u ng=32 as=35.1p ad=33.4p ps=200u pd=188u
xrau2 band2 a2 vss rppd w=1u l=75u
xrad2 a2 vss vss rppd w=1u l=75u
xrbu2 band2 b2 vss rppd w=1u l=75u
xrbd2 b2 vss vss rppd w=1u l=75u

.ends vco
