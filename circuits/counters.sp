* counters: TSPC P counter of 3, swallow count and modulus control on the prescaler output

* TSPC rising-edge flip-flop, q follows d. Past the prescaler the clock is slow enough for
* single-phase dynamic flip-flops and static control logic (A low noise and low power 3-GHz
* 64~127 Multi-Modulus Frequency Divider implementation using BiCMOS technology, section 3).
.subckt counters_tspc vdd vss d ck q
xp1 n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; stacked pmos at twice the nmos
xp2 x ck n1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 y x n2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; stacked evaluate, sized for ss_hot at 550 MHz
xn3 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 qn y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4 qn ck n3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5 n3 y vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5 q qn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; drives mc and its wire directly
xn6 q qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends counters_tspc

.subckt counters_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends counters_inv

.subckt counters_nor2 vdd vss a b y
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; two in series
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends counters_nor2

* y = (a.b + c.d)'
.subckt counters_aoi22 vdd vss a b c d y
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb mid b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc y c mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd y d mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna y a nab vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb nab b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc y c ncd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd ncd d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends counters_aoi22

* y = (a.b.c)'
.subckt counters_nand3 vdd vss a b c y
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna y a nab vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb nab b nbc vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnc nbc c vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends counters_nand3

.subckt counters vdd vss pin s0 s1 mc div

* P counter of 3: states q1 q0 = 01, 10, 00, with 00 the last cycle of a period
xload vdd vss q0 q1 load counters_nor2
xloadb vdd vss load loadb counters_inv
xf0 vdd vss load pin q0 counters_tspc
xf1 vdd vss q0 pin q1 counters_tspc

* modulus for the three cycles, m0 = s1+s0, m1 = s1, m2 = s1.s0, loaded at the last cycle
xsn vdd vss s0 s1 snor counters_nor2
xso vdd vss snor sor counters_inv
xmcg vdd vss load sor loadb r1 mcdb counters_aoi22
xmcd vdd vss mcdb mcd counters_inv
xfmc vdd vss mcd pin mc counters_tspc
xr1g vdd vss load s1 loadb r2 r1db counters_aoi22
xr1d vdd vss r1db r1d counters_inv
xfr1 vdd vss r1d pin r1 counters_tspc
xr2g vdd vss load s1 s0 r2db counters_nand3
xr2d vdd vss r2db r2d counters_inv
xfr2 vdd vss r2d pin r2 counters_tspc

* div driver, mc comes straight from its flip-flop to save two gate delays
xdivb1 vdd vss q0 q0b counters_inv
xdivb2p div q0b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; PFD input and wire, about 20 fF
xdivb2n div q0b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwpin pin vss 10f                               ; estimated wire loads
Cwmc mc vss 15f
Cwdiv div vss 10f
.ends counters
