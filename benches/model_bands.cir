* Gerspan model bench: every band at its lowest, centre and highest preset tap, each point a transient from
* its own operating point
.include corner.spice

* bands run, and the taps 0.63 V plus 0.19 V a tap
.param band_first = 0
.param band_last = 7
.param tap_first = 0.63
.param tap_step = 0.19
* 4.5 ps, 50 steps a cycle at 4.4 GHz
.param step = 4.5p
.param stop = 5n
.param prescaler_ramp = 0.5n
.csparam band_first = {band_first}
.csparam band_last = {band_last}
.csparam tap_first = {tap_first}
.csparam tap_step = {tap_step}
.csparam step = {step}
.csparam stop = {stop}
.csparam logic_high = {supply}

* supplies as plain numbers, as the bench fills them
.param supply = 1.2
.param supply33 = 3.3

* supplies, the core supply feeds only the oscillator and its buffer
vcore vdd33c 0 dc {supply33}
vaux vdd33a 0 dc {supply33}
vvdd vdd 0 dc {supply}

* bias, with diode loads on the outputs this bench does not use
vpd_in pd_in 0 0
xpd_buffer pd pd_in vdd 0 sg13g2_buf_1
xbias vdd33a 0 pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdota ib_ota ib_ota 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band code and tuning voltage
vband0_in band0_in 0 0
xband0_buffer band0 band0_in vdd 0 sg13g2_buf_1
vband1_in band1_in 0 0
xband1_buffer band1 band1_in vdd 0 sg13g2_buf_1
vband2_in band2_in 0 0
xband2_buffer band2 band2_in vdd 0 sg13g2_buf_1
vvt vtune_in 0 dc 1.2
rvt vtune_in vtune 50

* oscillator
xvco vdd33c vdd 0 vtune band0 band1 band2 ib_vco 0 outp outn vco

* output buffer into 100 fF a side
xbuf vdd33c 0 outp outn ib_buf bufp bufn out_buffer
cbufp bufp 0 100f
cbufn bufn 0 100f

* prescaler at divide by 8, its output into a kit inverter
* Newton finds no operating point with the prescaler powered, so it has its own supply, which is off in
* the operating point and rises at the start of each transient.
vprescaler vdd33p 0 pwl(0 0 {prescaler_ramp} {supply33})
vmc_in mc_in 0 0
xmc_buffer mc mc_in vdd 0 sg13g2_buf_1
xpre vdd33p vdd 0 outp outn mc ib_pre pout prescaler
xpload pout_load pout vdd 0 sg13g2_inv_1

* An .ic on the tank leaves the prescaler's operating point unsolvable, so one current pulse starts it.
ikick outp outn pulse(0 4m 0 20p 20p 60p 1)
.option method=trap rshunt=1e12

.control
* Each point starts from its own operating point. A vtune step inside a running transient leaves the
* varactor gates to follow through their 10 kohm bias resistors, and the frequency lags for tens of ns.
foreach band 0 1 2 3 4 5 6 7
  if ($band >= band_first) & ($band <= band_last)
    let bit0 = $band - 2*floor($band/2)
    let bit1 = floor($band/2) - 2*floor($band/4)
    let bit2 = floor($band/4) - 2*floor($band/8)
    alter vband0_in dc = logic_high*bit0
    alter vband1_in dc = logic_high*bit1
    alter vband2_in dc = logic_high*bit2
    foreach tap 0 3 6
      let level = tap_first + $tap*tap_step
      alter vvt dc = level
      tran $&step $&stop 0 $&step
      wrdata vco_{$band}_{$tap}.dat v(outp)-v(outn)
    end
  end
end
rusage all
.endc
.end
