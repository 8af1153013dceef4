* Gerspan prescaler bench: power-up of the 8/9 alone with the clock held still
* prescaler_clocked.cir starts from the snapshot (startup.ic) that this run writes. Both decks must
* keep the same instances in the same order, so that a mismatch sample is the same in both.
.include corner.spice

.param frequency = 4.4g
.param tank_dc = 2.9
.param ib = 20u
* The operating point with the supplies and ib on does not converge, so the supplies and ib ramp
* from zero in a run of their own. 20 uA charges the mirror gates slowly, so the run lasts 400 ns.
* Nothing switches, so it takes 200 ps steps.
.param tstop = 400n
.param tstep = 2e-10
.param ramp = 1e-08
.param kick_at = 3e-07
* 30% of a divide-by-8 period after each pout edge, or 10 ps with the strong mc buffer
.param sequence_delay = 545.5p
* 1 for the speed sweep: a strong kit buffer drives mc, and the flip-flops are load alone
.param buffered = 0
.include $ROOT/circuits/counters.sp

* supplies
vsupply33 vdd33 0 pwl(0 0 {ramp} {vdd33})
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* The current source stands for the bias block's ib_pre output.
iib vdd33 ib pwl(0 0 {ramp} {ib})

* tank-like drive, still: no swing around tank_dc, through 120 ohm a side
vtankp tankp 0 sin({tank_dc} 0 {frequency})
vtankn tankn 0 sin({tank_dc} 0 {frequency})
rtankp tankp clkp 120
rtankn tankn clkn 120

xpre vdd33 vdd 0 clkp clkn mc ib pout prescaler

* power-up holds
* An offset on the input followers holds the clock still while the tails come up, and one small
* pulse on each divide-by-2 latch breaks the exact balance that a noiseless start leaves in that
* symmetric loop. 5 uA drawn from the output stage's comparator holds pout low while Q4 sits at
* zero, so that the TSPC stages below are not left half open at mid-rail.
iholdp 0 xpre.basep dc 3e-05
iholdn xpre.basen 0 dc 3e-05
iholdout xpre.outa 0 dc 5e-06
ikickq xpre.q4 xpre.q4b pulse(0 5e-05 {kick_at} 20p 20p 60p 1)
ikickm xpre.tm xpre.tmb pulse(0 5e-05 {kick_at} 20p 20p 60p 1)

* counters' input: the five TSPC flip-flops that take pin, with its wire
* The first launches mc as the counters' mc flip-flop does, with the counters' mc wire, and the
* other four shift the sequence along, so that every one of them switches. In the speed sweep the
* kit buffer drives mc and the first flip-flop's output goes nowhere.
.if (buffered == 1)
xlaunch vdd 0 mc pout launched counters_tspc
xshift1 vdd 0 launched pout shift1 counters_tspc
.else
xlaunch vdd 0 sequence pout mc counters_tspc
xshift1 vdd 0 mc pout shift1 counters_tspc
.endif
xshift2 vdd 0 shift1 pout shift2 counters_tspc
xshift3 vdd 0 shift2 pout shift3 counters_tspc
xshift4 vdd 0 shift3 pout shift4 counters_tspc
cwpin pout 0 10f
cwmc mc 0 15f

* modulus sequence: a 4-bit LFSR stepped after each pout rising edge, through a kit buffer
apout [pout] [dpout] poutsense
.model poutsense adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
alfsr1 feedback dpout NULL NULL lfsr1 NULL stepfirst
alfsr2 lfsr1 dpout NULL NULL lfsr2 NULL step
alfsr3 lfsr2 dpout NULL NULL lfsr3 NULL step
alfsr4 lfsr3 dpout NULL NULL lfsr4 NULL step
axor [lfsr3 lfsr4] feedback xor
.model stepfirst d_dff(clk_delay={sequence_delay} set_delay=30p reset_delay=30p ic=1 rise_delay=30p fall_delay=30p)
.model step d_dff(clk_delay={sequence_delay} set_delay=30p reset_delay=30p ic=0 rise_delay=30p fall_delay=30p)
.model xor d_xor(rise_delay=30p fall_delay=30p)
adrive [lfsr1] [sequencedrive] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
.if (buffered == 1)
xsequence mc sequencedrive vdd 0 sg13g2_buf_4
.else
xsequence sequence sequencedrive vdd 0 sg13g2_buf_1
.endif

.option method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata power_up.dat v(ib)
wrnodev startup.ic
rusage all
.endc
.end
