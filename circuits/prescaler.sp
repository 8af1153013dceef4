* prescaler: npn13G2 CML 8/9, synchronous 4/5 with stacked symmetric gating and an asynchronous 2
* Drawn by layout/prescaler.py. The benches simulate its extraction, which carries the wire loads.

* CML D latch, transparent while ck is high. The 300 mV swing lets the latch regenerate
* well inside half an input period (High-Speed CMOS Dual-Modulus Prescalers for
* Frequency Synthesis, 4.2.1).
.subckt prescaler_latch vdd33 vss d db ck ckb q qb tailgate
xrp vdd33 q vss rppd w=1u l=2.6u               ; 0.4 mA x 750 ohm = 300 mV swing
xrn vdd33 qb vss rppd w=1u l=2.6u
xd1 qb d sample vss npn13G2 Nx=1
xd2 q db sample vss npn13G2 Nx=1
xh1 qb q hold vss npn13G2 Nx=1
xh2 q qb hold vss npn13G2 Nx=1
xc1 sample ck tail vss npn13G2 Nx=1
xc2 hold ckb tail vss npn13G2 Nx=1
xt tail tailgate vss vss sg13_hv_nmos w=4u l=1u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x20 of the 20 uA diode
.ends prescaler_latch

* CML latch that samples x AND y, x at the top level and y one VBE lower.
* Set and reset come out of the stacked gate itself, so no device fights the latch,
* after High-Speed CMOS Dual-Modulus Prescalers for Frequency Synthesis, 4.3.
* The hold side sits on a cascode at the y level and qb carries a dummy collector,
* so the clock pair and both outputs see the same load.
.subckt prescaler_gated_latch vdd33 vss x xb y yb ck ckb ref2 q qb tailgate
xrp vdd33 q vss rppd w=1u l=2.6u
xrn vdd33 qb vss rppd w=1u l=2.6u
xx1 qb x top vss npn13G2 Nx=1
xx2 q xb top vss npn13G2 Nx=1
xy1 top y sample vss npn13G2 Nx=1
xy2 q yb sample vss npn13G2 Nx=1
xdummy qb top top vss npn13G2 Nx=1
xh1 qb q hold vss npn13G2 Nx=1
xh2 q qb hold vss npn13G2 Nx=1
xcascode hold ref2 holdlow vss npn13G2 Nx=1
xc1 sample ck tail vss npn13G2 Nx=1
xc2 holdlow ckb tail vss npn13G2 Nx=1
xt tail tailgate vss vss sg13_hv_nmos w=4u l=1u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends prescaler_gated_latch

.subckt prescaler vdd33 vdd vss clkp clkn mc ib pout

* bias
xdiode ib ib vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA from the bias block
xrref1 vdd33 ref1 vss rppd w=1u l=13u          ; 40 uA x 3.75 kohm
xrref0 ref1 ref0 vss rppd w=1u l=18u
xmref ref0 ib vss vss sg13_hv_nmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcref1 ref1 vss cap_cmim w=12u l=12u
* The cascode base sits at the high level of the y inputs: a follower from vdd33 at the
* y followers' current, so holdlow and sample match at every corner.
xqref2 vdd33 vdd33 ref2 vss npn13G2 Nx=1
xmref2 ref2 ib vss vss sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.16 mA like the y followers
xcref2 ref2 vss cap_cmim w=12u l=12u            ; holds the cascode bases still under the hold current steps

* input followers
* The tank is AC coupled and the followers are biased 0.35 V below vdd33, so a tank
* that sits anywhere near vdd33 and swings 0.6 V peak keeps base-collector forward below 0.4 V.
xccp clkp basep cap_cmim w=12u l=12u           ; 200 fF, loads the tank with about 20 fF
xccn clkn basen cap_cmim w=12u l=12u
xrbp ref0 basep vss rppd w=1u l=36u
xrbn ref0 basen vss rppd w=1u l=36u
xqfp vdd33 basep ckhp vss npn13G2 Nx=1         ; 0.6 mA, well inside one emitter's rating
xqfn vdd33 basen ckhn vss npn13G2 Nx=1
xmfp ckhp ib vss vss sg13_hv_nmos w=4u l=1u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.4 mA slews six clock bases
xmfn ckhn ib vss vss sg13_hv_nmos w=4u l=1u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* low clock for the gated masters, 0.75 V further down with the edge passed by the MIM
xrsp ckhp cklp vss rppd w=1u l=13u             ; 0.2 mA x 3.75 kohm
xrsn ckhn ckln vss rppd w=1u l=13u
xcsp ckhp cklp cap_cmim w=14u l=14u            ; 300 fF, ten times the clock bases
xcsn ckhn ckln cap_cmim w=14u l=14u
xmsp cklp ib vss vss sg13_hv_nmos w=4u l=1u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.2 mA
xmsn ckln ib vss vss sg13_hv_nmos w=4u l=1u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* synchronous 4/5: A takes /B./C, B takes A, C takes B.M
* The swallow gate sits inside the masters of A and C, which keeps the feedback to one
* latch delay (same thesis, 3.5 and 4.1).
xam vdd33 vss bb b cb2 c2 ckln cklp ref2 am amb ib prescaler_gated_latch
xas vdd33 vss am amb ckhp ckhn a ab ib prescaler_latch
xbm vdd33 vss a ab ckhn ckhp bm bmb ib prescaler_latch
xbs vdd33 vss bm bmb ckhp ckhn b bb ib prescaler_latch
xcm vdd33 vss b bb m2 mb2 ckln cklp ref2 cm cmb ib prescaler_gated_latch
xcs vdd33 vss cm cmb ckhp ckhn c cb ib prescaler_latch

* level shifts into the y inputs and the divide-by-2 clock
xqc vdd33 c c2 vss npn13G2 Nx=1
xqcb vdd33 cb cb2 vss npn13G2 Nx=1
xqm vdd33 m m2 vss npn13G2 Nx=1
xqmb vdd33 mb mb2 vss npn13G2 Nx=1
xqb vdd33 b b2 vss npn13G2 Nx=1
xqbb vdd33 bb bb2 vss npn13G2 Nx=1
xmc c2 ib vss vss sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.16 mA a follower
xmcb cb2 ib vss vss sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmm m2 ib vss vss sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmmb mb2 ib vss vss sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb b2 ib vss vss sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbb bb2 ib vss vss sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* asynchronous divide-by-2, toggles on B rising
* Its loop is exactly symmetric, so a noiseless simulation can hold it balanced at zero for
* tens of nanoseconds. Benches break the balance with a kick, not the circuit.
xtm vdd33 vss q4b q4 bb2 b2 tm tmb ib prescaler_latch
xts vdd33 vss tm tmb b2 bb2 q4 q4b ib prescaler_latch

* modulus gate: M = Q4.mc, the Q4 pair stacked on an HBT pair steered by mc
* mc is a CMOS level, so a thick-oxide pair first turns it into a CML pair of levels
* and followers bring those one VBE down, to the y level of the gated latches.
* mc changes only while Q4 is low, when M is held low either way.
xinmcp mcb mc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinmcn mcb mc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrmch vdd33 mch vss rppd w=1u l=6.2u           ; 0.2 mA x 1.5 kohm, about the latch swing
xrmchb vdd33 mchb vss rppd w=1u l=6.2u
xmcon mchb mc mctail vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u ; keeps the tail out of triode with 1.14 V on the gate
xmconb mch mcb mctail vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmct mctail ib vss vss sg13_hv_nmos w=4u l=1u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.2 mA
xqmc vdd33 mch mcy vss npn13G2 Nx=1
xqmcb vdd33 mchb mcyb vss npn13G2 Nx=1
xmmcy mcy ib vss vss sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.16 mA a follower
xmmcyb mcyb ib vss vss sg13_hv_nmos w=4u l=1u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrgm vdd33 m vss rppd w=1u l=2.6u              ; same swing as the latches
xrgmb vdd33 mb vss rppd w=1u l=2.6u
xg1 mb q4 gate vss npn13G2 Nx=1
xg2 m q4b gate vss npn13G2 Nx=1
xg3 gate mcy gatetail vss npn13G2 Nx=1
xg4 m mcyb gatetail vss npn13G2 Nx=1
xgdummy mb gatetail gatetail vss npn13G2 Nx=1   ; off, loads mb like xg4 loads m
xmgt gatetail ib vss vss sg13_hv_nmos w=4u l=1u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.4 mA

* output: Q4 and Q4b DC-coupled into a comparator on vdd, then two inverters
* Each side has a follower into an rppd divider to vss, 0.39 of the emitter, which sets the pair
* near 0.9 V with no bias current of its own. In power-down, and while vdd33 ramps, the thin gates
* therefore stay at that share of vdd33 less a VBE, at most about 1.1 V. The MIM across the upper
* leg passes the edge at about 0.8 of the swing, and the tap settles in about 0.15 ns, well inside
* a half period, so nothing is left of earlier cycles.
* Static current: 0.13 mA in each divider from vdd33, whether or not ib is on, and 0.24 mA from vdd.
xqop vdd33 q4 outep vss npn13G2 Nx=1
xqon vdd33 q4b outen vss npn13G2 Nx=1
xrdp outep outgp vss rppd w=0.5u l=24u         ; 11.6 kohm
xrdn outen outgn vss rppd w=0.5u l=24u
xcdp outgp outep cap_cmim w=4u l=4u            ; 27 fF against about 8 fF at the tap
xcdn outgn outen cap_cmim w=4u l=4u
xrlp outgp vss vss rppd w=0.5u l=15u           ; 7.3 kohm
xrln outgn vss vss rppd w=0.5u l=15u
xmop outm outgn outt vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.68p ps=9.36u pd=4.68u ; wide for a low overdrive at 0.1 mA
xmon outa outgp outt vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmot outt ib vss vss sg13_hv_nmos w=4u l=1u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.2 mA
xmlp outm outm vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmln outa outm vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.68p ps=9.36u pd=4.68u
* With the tail off, leakage alone would set the mirror's nodes, and ramps of vdd33 took them
* past vdd, so each carries a resistor to vss. They are equal and leave the comparator balanced.
xrkm outm vss vss rhigh w=0.5u l=10u          ; about 28 kohm
xrka outa vss vss rhigh w=0.5u l=10u
xino1 outi outa vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xino2 outi outa vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* A sharp pout edge keeps the counters' load, which moves with the s they are loading, from moving it.
xino3 pout outi vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=2.04p ps=25.4u pd=12.7u ; five TSPC clocks and the wire
xino4 pout outi vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=1.02p ps=13.4u pd=6.68u
.ends prescaler
