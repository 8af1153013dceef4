* Gerspan pump bench: oscillator frequency at one band and tuning voltage, vtune input capacitance
* bias_seed.ic holds a .nodeset of the bias block's own operating point. The pump bench writes it into
* each run folder from the output of pump_bias_seed.cir, and by hand
*   python3 -m gerspan.deck pump_bias_seed --corner tt > seed.log
*   python3 benches/pump.py --seed seed.log build/deck/pump_oscillator-tt/bias_seed.ic
.include corner.spice
.include bias_seed.ic

.param band0 = 0
.param band1 = 0
.param band2 = 1
.param vtune = 1.2
* 1 adds the small-signal vtune input and MIM probe capacitances ahead of the transient
.param with_cin = 1
.param prescaler_ramp = 0.5n
.param probe_side = 30u
.param step = 4p
.param stop = 4.6875n
.csparam vtune_level = {vtune}
.csparam with_cin = {with_cin}
.csparam step = {step}
.csparam stop = {stop}

* supplies
vcore vdd33c 0 dc {vdd33}
vaux vdd33a 0 dc {vdd33}
vlogic vdd 0 dc {vdd}

* bias, unused outputs on diode loads
vpd pd_in 0 dc 0
xpdbuf pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33a 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band and tuning voltage
vband0 band0_in 0 dc {vdd*band0}
xband0 band0 band0_in vdd 0 sg13g2_buf_1
vband1 band1_in 0 dc {vdd*band1}
xband1 band1 band1_in vdd 0 sg13g2_buf_1
vband2 band2_in 0 dc {vdd*band2}
xband2 band2 band2_in vdd 0 sg13g2_buf_1
vvt vtune_in 0 dc 1.2 ac 1
rvt vtune_in vtune 1k

xvco vdd33c vdd 0 vtune band0 band1 band2 ib_vco 0 outp outn vco
xbuf vdd33c 0 outp outn ib_buf bufp bufn out_buffer
cbufp bufp 0 100f
cbufn bufn 0 100f
* Newton finds no operating point with the prescaler powered, so it gets its own supply, which is off in
* the operating point and rises in the first half nanosecond of each transient.
vprescaler vdd33p 0 pwl(0 0 {prescaler_ramp} {vdd33})
vmc mc_in 0 dc 0
xmcbuf mc mc_in vdd 0 sg13g2_buf_1
xpre vdd33p vdd 0 outp outn mc ib_pre pout prescaler
xpload pout_load pout vdd 0 sg13g2_inv_1

* MIM density probe
vprobe probe 0 dc 0 ac 1
xprobe probe 0 cap_cmim w={probe_side} l={probe_side}

* The tank is started by one 60 ps current pulse, because an .ic on it leaves the prescaler unsolved.
ikick outp outn pulse(0 4m 0 20p 20p 60p 1)
.option method=trap rshunt=1e12
.control
if $&with_cin
  alter vvt dc = $&vtune_level
  ac lin 1 1e6 1e6
  let cin = abs(imag(i(vvt))) / (2 * pi * 1e6)
  echo "cin $&cin"
  let cprobe = abs(imag(i(vprobe))) / (2 * pi * 1e6)
  echo "cprobe $&cprobe"
end
alter vvt dc = $&vtune_level
tran $&step $&stop 0 $&step
wrdata tank.txt v(outp) v(outn)
rusage all
.endc
.end
