* Gerspan model bench: the oscillator with its bias, band code and output buffer for the noise decks
* The core supply vdd33c feeds the oscillator alone, so its current is the tail and ladder current. The
* output buffer loads the tank as in the vco bench, but from vdd33a, to keep its current out of that.
.subckt noise_oscillator vdd33c vdd33a vdd vtune band0_in band1_in band2_in ib_vco ib_pre outp outn

* bias, pd held low through a kit buffer, unused outputs on diodes
vpd_in pd_in 0 dc 0
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33a 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band code through kit buffers
xband0 band0 band0_in vdd 0 sg13g2_buf_1
xband1 band1 band1_in vdd 0 sg13g2_buf_1
xband2 band2 band2_in vdd 0 sg13g2_buf_1

xvco vdd33c vdd 0 vtune band0 band1 band2 ib_vco 0 outp outn vco

* output buffer into 100 fF a side
xbuf vdd33a 0 outp outn ib_buf bufp bufn out_buffer
cbufp bufp 0 100f
cbufn bufn 0 100f
.ends noise_oscillator
