* bias: beta-multiplier core and bandgap V/R currents
.subckt bias vdd33 vss pd ib_cp ib_vco ib_pre ib_buf ib_ota

* beta-multiplier core
xcore1 core_n core_n vss vss sg13_hv_nmos w=5u l=2u ad=3p as=3p pd=11.2u ps=11.2u $ long L keeps the core current off VDS
xcore2 core_p core_n degen vss sg13_hv_nmos w=20u l=2u ad=12p as=12p pd=41.2u ps=41.2u $ 4x xcore1
xcore3 core_p core_p vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u $ same as the output mirror tops
xcore4 core_n core_p vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u
* three segments set about 23 uA at tt
xrs1 degen rs1 vss rppd w=2u l=20u
xrs2 rs1 rs2 vss rppd w=2u l=20u
xrs3 rs2 vss vss rppd w=2u l=20u

* start-up
* The leaker is the only path from vdd33 left on in power-down (0.2 to 0.5 uA into xclamp3).
xleak1 leak vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=50u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ 0.3 uA at tt
xleak2 kick vss leak vdd33 sg13_hv_pmos w=0.3u l=50u ad=0.18p as=0.18p pd=1.8u ps=1.8u
xsense kick core_n vss vss sg13_hv_nmos w=1u l=1u ad=0.6p as=0.6p pd=3.2u ps=3.2u $ outruns the leaker once core_n is up
xkick core_p kick core_n vss sg13_hv_nmos w=1u l=1u ad=0.6p as=0.6p pd=3.2u ps=3.2u $ pulls core_p down and core_n up

* power-down clamps
* pd drives thick-oxide gates directly, so no level shifter is needed.
xclamp1 core_n pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.6p as=0.6p pd=3.2u ps=3.2u $ a 1.14 V gate sinks far more than the leaker
xclamp2 amp_out pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.6p as=0.6p pd=3.2u ps=3.2u
xclamp3 kick pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.6p as=0.6p pd=3.2u ps=3.2u

* error amplifier
xtail amp_tail core_p vdd33 vdd33 sg13_hv_pmos w=5u l=1u ad=3p as=3p pd=11.2u ps=11.2u $ half a core branch, for slew into xcomp
xinput_a amp_mirror branch_a amp_tail amp_tail sg13_hv_pmos w=10u l=2u ad=6p as=6p pd=21.2u ps=21.2u $ PMOS pair: inputs sit at one VBE
xinput_b amp_out branch_b amp_tail amp_tail sg13_hv_pmos w=10u l=2u ad=6p as=6p pd=21.2u ps=21.2u
xload_a amp_mirror amp_mirror vss vss sg13_hv_nmos w=2u l=4u ad=1.2p as=1.2p pd=5.2u ps=5.2u
xload_b amp_out amp_mirror vss vss sg13_hv_nmos w=2u l=4u ad=1.2p as=1.2p pd=5.2u ps=5.2u
xdrive ref_cascode amp_out vss vss sg13_hv_nmos w=8u l=4u ad=4.8p as=4.8p pd=17.2u ps=17.2u $ 4x load W/L at 4x current, no systematic offset
xcomp amp_out vss cap_cmim w=16u l=16u $ 0.38 pF dominant pole, 4 to 6% overshoot at start-up

* mirror reference
* Tops and cascodes are kept short to hold down the gate load on ref_gate, which is a pole inside the
* amplifier loop.
xref ref_gate ref_gate vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u $ same W/L as every mirror top
xref_c ref_cascode ref_cascode ref_gate vdd33 sg13_hv_pmos w=10u l=0.5u ad=6p as=6p pd=21.2u ps=21.2u $ outputs stay flat from 0.4 to 1.3 V

* bandgap branches
* Each branch carries VBE/Ra + dVBE/Rptat, i.e. (VBE + 5.43 dVBE)/Ra, so Icp*R1 = 12.5 (4/19) (VBE + 5.43 dVBE).
xbranch_a top_a ref_gate vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u
xbranch_ac branch_a ref_cascode top_a vdd33 sg13_hv_pmos w=10u l=0.5u ad=6p as=6p pd=21.2u ps=21.2u
xq1 branch_a branch_a vss vss npn13G2 Nx=1
* Ra and Rb are 19 segments each, for 20 uA
xra1 branch_a ra1 vss rppd w=2u l=20u
xra2 ra1 ra2 vss rppd w=2u l=20u
xra3 ra2 ra3 vss rppd w=2u l=20u
xra4 ra3 ra4 vss rppd w=2u l=20u
xra5 ra4 ra5 vss rppd w=2u l=20u
xra6 ra5 ra6 vss rppd w=2u l=20u
xra7 ra6 ra7 vss rppd w=2u l=20u
xra8 ra7 ra8 vss rppd w=2u l=20u
xra9 ra8 ra9 vss rppd w=2u l=20u
xra10 ra9 ra10 vss rppd w=2u l=20u
xra11 ra10 ra11 vss rppd w=2u l=20u
xra12 ra11 ra12 vss rppd w=2u l=20u
xra13 ra12 ra13 vss rppd w=2u l=20u
xra14 ra13 ra14 vss rppd w=2u l=20u
xra15 ra14 ra15 vss rppd w=2u l=20u
xra16 ra15 ra16 vss rppd w=2u l=20u
xra17 ra16 ra17 vss rppd w=2u l=20u
xra18 ra17 ra18 vss rppd w=2u l=20u
xra19 ra18 vss vss rppd w=2u l=20u

xbranch_b top_b ref_gate vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u
xbranch_bc branch_b ref_cascode top_b vdd33 sg13_hv_pmos w=10u l=0.5u ad=6p as=6p pd=21.2u ps=21.2u
xq2 ptat ptat vss vss npn13G2 Nx=8 $ 1:8 gives dVBE = 54 mV at 27 C
xrb1 branch_b rb1 vss rppd w=2u l=20u
xrb2 rb1 rb2 vss rppd w=2u l=20u
xrb3 rb2 rb3 vss rppd w=2u l=20u
xrb4 rb3 rb4 vss rppd w=2u l=20u
xrb5 rb4 rb5 vss rppd w=2u l=20u
xrb6 rb5 rb6 vss rppd w=2u l=20u
xrb7 rb6 rb7 vss rppd w=2u l=20u
xrb8 rb7 rb8 vss rppd w=2u l=20u
xrb9 rb8 rb9 vss rppd w=2u l=20u
xrb10 rb9 rb10 vss rppd w=2u l=20u
xrb11 rb10 rb11 vss rppd w=2u l=20u
xrb12 rb11 rb12 vss rppd w=2u l=20u
xrb13 rb12 rb13 vss rppd w=2u l=20u
xrb14 rb13 rb14 vss rppd w=2u l=20u
xrb15 rb14 rb15 vss rppd w=2u l=20u
xrb16 rb15 rb16 vss rppd w=2u l=20u
xrb17 rb16 rb17 vss rppd w=2u l=20u
xrb18 rb17 rb18 vss rppd w=2u l=20u
xrb19 rb18 vss vss rppd w=2u l=20u
* Rptat is 3.5 segments, so Ra/Rptat = 5.43 and the sum is flat from -40 to 125 C.
xrt1 branch_b rt1 vss rppd w=2u l=20u
xrt2 rt1 rt2 vss rppd w=2u l=20u
xrt3 rt2 rt3 vss rppd w=2u l=20u
xrt4 rt3 ptat vss rppd w=2u l=20u
xrt5 rt3 ptat vss rppd w=2u l=20u

* outputs
xout_cp top_cp ref_gate vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u
xout_cpc ib_cp ref_cascode top_cp vdd33 sg13_hv_pmos w=10u l=0.5u ad=6p as=6p pd=21.2u ps=21.2u
xout_vco top_vco ref_gate vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u
xout_vcoc ib_vco ref_cascode top_vco vdd33 sg13_hv_pmos w=10u l=0.5u ad=6p as=6p pd=21.2u ps=21.2u
xout_pre top_pre ref_gate vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u
xout_prec ib_pre ref_cascode top_pre vdd33 sg13_hv_pmos w=10u l=0.5u ad=6p as=6p pd=21.2u ps=21.2u
xout_buf top_buf ref_gate vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u
xout_bufc ib_buf ref_cascode top_buf vdd33 sg13_hv_pmos w=10u l=0.5u ad=6p as=6p pd=21.2u ps=21.2u
xout_ota top_ota core_p vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=6p as=6p pd=21.2u ps=21.2u $ copies the core, constant gm
xout_otac ib_ota ref_cascode top_ota vdd33 sg13_hv_pmos w=10u l=0.5u ad=6p as=6p pd=21.2u ps=21.2u

* estimated wire loads
Cwcore_n core_n vss 5f
Cwcore_p core_p vss 10f
Cwkick kick vss 2f
Cwpd pd vss 5f
Cwamp_out amp_out vss 3f
Cwref_gate ref_gate vss 15f
Cwref_cascode ref_cascode vss 15f
Cwbranch_a branch_a vss 5f
Cwbranch_b branch_b vss 5f
Cwib_cp ib_cp vss 20f
Cwib_vco ib_vco vss 20f
Cwib_pre ib_pre vss 20f
Cwib_buf ib_buf vss 20f
Cwib_ota ib_ota vss 20f
.ends bias
