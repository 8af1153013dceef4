* Gerspan pump bench: bias block's operating point, read back as a .nodeset for the oscillator deck
.include corner.spice

* supplies
vaux vdd33a 0 dc {vdd33}
vlogic vdd 0 dc {vdd}

* bias, pd held low through a kit buffer, every output on a diode load
vpd pd_in 0 dc 0
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33a 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdib_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib_vco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib_pre ib_pre ib_pre 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdib_ota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.option rshunt=1e12
.control
op
print all
.endc
.end
