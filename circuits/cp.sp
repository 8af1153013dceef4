* cp: current-steering charge pump with bleed, dummy branch and preset taps
.subckt cp vdd33 vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib ib_ota out

* reference and code DAC
* Every DAC switch has its gate on a 1.2 V level, so it also works as a cascode and holds its slice drain near
* 0.45 V. xref_switch repeats that drop in the diode leg, so the slices copy ib at the same VDS.
xref ref_drain ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=8 ad=0.9p as=0.9p pd=4.2u ps=4.2u $ 2.5 uA units, Vov about 0.2 V
xref_switch ib vdd ref_drain vss sg13_hv_nmos w=1u l=0.5u m=8 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xfixed fixed_drain ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=4 ad=0.9p as=0.9p pd=4.2u ps=4.2u $ 10 uA, the 100 uA slice
xfixed_switch pump_ref vdd fixed_drain vss sg13_hv_nmos w=1u l=0.5u m=4 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xslice0 slice0 ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=1 ad=0.9p as=0.9p pd=4.2u ps=4.2u $ 25 uA at the output
xslice1 slice1 ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=2 ad=0.9p as=0.9p pd=4.2u ps=4.2u
xslice2 slice2 ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=4 ad=0.9p as=0.9p pd=4.2u ps=4.2u
xslice3 slice3 ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=8 ad=0.9p as=0.9p pd=4.2u ps=4.2u
xcode0 pump_ref icp0 slice0 vss sg13_hv_nmos w=1u l=0.5u m=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xcode1 pump_ref icp1 slice1 vss sg13_hv_nmos w=1u l=0.5u m=2 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xcode2 pump_ref icp2 slice2 vss sg13_hv_nmos w=1u l=0.5u m=4 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xcode3 pump_ref icp3 slice3 vss sg13_hv_nmos w=1u l=0.5u m=8 ad=0.6p as=0.6p pd=3.2u ps=3.2u

* PMOS cascode bias
xpbias_feed pcascode ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=8 ad=0.9p as=0.9p pd=4.2u ps=4.2u $ 20 uA
xpbias pcascode pcascode vdd33 vdd33 sg13_hv_pmos w=2u l=1u ad=1.2p as=1.2p pd=5.2u ps=5.2u $ weak diode, about 1.85 V, leaves 0.45 V across the mirror

* UP mirror, its diode carries Icp/10
xpref_bottom pref_mid pump_ref vdd33 vdd33 sg13_hv_pmos w=10u l=1u m=2 ad=6p as=6p pd=21.2u ps=21.2u
xpref_cascode pump_ref pcascode pref_mid vdd33 sg13_hv_pmos w=10u l=0.5u m=2 ad=6p as=6p pd=21.2u ps=21.2u
xup_bottom up_mid pump_ref vdd33 vdd33 sg13_hv_pmos w=10u l=1u m=20 ad=6p as=6p pd=21.2u ps=21.2u $ Vov 0.34 V at 475 uA
xup_cascode up_source pcascode up_mid vdd33 sg13_hv_pmos w=10u l=0.5u m=20 ad=6p as=6p pd=21.2u ps=21.2u
xcopy_bottom copy_mid pump_ref vdd33 vdd33 sg13_hv_pmos w=10u l=1u m=2 ad=6p as=6p pd=21.2u ps=21.2u
xcopy_cascode nref pcascode copy_mid vdd33 sg13_hv_pmos w=10u l=0.5u m=2 ad=6p as=6p pd=21.2u ps=21.2u

* dummy feed
* The dummy takes on average the DN charge that balances the bleed, and in preset the bleed flows out of it
* through xhold. A source of the same 10% cancels both, so the buffer carries no DC current.
xfeed_bottom feed_mid pump_ref vdd33 vdd33 sg13_hv_pmos w=10u l=1u m=2 ad=6p as=6p pd=21.2u ps=21.2u $ equal to the diode
xfeed_cascode dummy pcascode feed_mid vdd33 sg13_hv_pmos w=10u l=0.5u m=2 ad=6p as=6p pd=21.2u ps=21.2u

* DN and bleed mirror
* The DN steering switches have 1.2 V gates and work as the cascode of xdn_bottom. xnref_switch and
* xbleed_switch repeat them, so DN, bleed and the diode all sit at the same VDS.
xnref nref_mid nref vss vss sg13_hv_nmos w=4u l=1u m=5 ad=2.4p as=2.4p pd=9.2u ps=9.2u
xnref_switch nref vdd nref_mid vss sg13_hv_nmos w=1.5u l=0.45u m=5 ad=0.9p as=0.9p pd=4.2u ps=4.2u
xdn_bottom dn_source nref vss vss sg13_hv_nmos w=4u l=1u m=50 ad=2.4p as=2.4p pd=9.2u ps=9.2u $ 10x the diode, Vov 0.18 V at 475 uA
xbleed bleed_mid nref vss vss sg13_hv_nmos w=4u l=1u m=5 ad=2.4p as=2.4p pd=9.2u ps=9.2u $ equal to the diode, 10% of Icp
* In preset the bleed is parked on the dummy with the feed, so no DC current crosses xhold.
xbleed_switch out pre_enb bleed_mid vss sg13_hv_nmos w=1.5u l=0.45u m=5 ad=0.9p as=0.9p pd=4.2u ps=4.2u
xbleed_park dummy pre_en bleed_mid vss sg13_hv_nmos w=1.5u l=0.45u m=5 ad=0.9p as=0.9p pd=4.2u ps=4.2u

* pulse gating
* NOR with pre_en parks both currents on the dummy during preset.
xup_nor_p1 up_nor upb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=17.68u ps=17.68u $ drives the 6 um shifter input
xup_nor_p2 up_on pre_en up_nor vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=17.68u ps=17.68u
xup_nor_n1 up_on upb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xup_nor_n2 up_on pre_en vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xup_inv_p up_off up_on vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=13.68u ps=13.68u
xup_inv_n up_off up_on vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn_nor_p1 dn_nor dnb vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ drives the 0.2 pF DN switch gate
xdn_nor_p2 dn_on pre_en dn_nor vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xdn_nor_n1 dn_on dnb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn_nor_n2 dn_on pre_en vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn_inv_p dn_off dn_on vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=17.68u ps=17.68u
xdn_inv_n dn_off dn_on vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* UP level shifter
* A current-mode stage, with no latch. Thin-oxide pull-downs take the 1.2 V inputs at full strength, and their
* thick cascodes sit at two VGS (about 1.6 V), which holds every thin drain under the 1.32 V thin-oxide limit in
* operation. rppd loads pull up. A cross-coupled latch here was still regenerating at ss_hot when a short
* locked UP pulse ended, so the pulse's charge depended on its length before it and the charge curve bent.
* Each node now settles within about 0.3 ns at ss_hot whatever came before. The stage draws about 1 mA from
* vdd33 all the time, because one input is always high.
xshift_feed shift_bias pcascode vdd33 vdd33 sg13_hv_pmos w=2u l=1u ad=1.2p as=1.2p pd=5.2u ps=5.2u $ copies the 20 uA of xpbias
xshift_upper shift_bias shift_bias shift_mid vss sg13_hv_nmos w=30u l=1u ad=18p as=18p pd=61.2u ps=61.2u
xshift_lower shift_mid shift_mid vss vss sg13_hv_nmos w=30u l=1u ad=18p as=18p pd=61.2u ps=61.2u
xshift_decouple shift_bias vss cap_cmim w=10u l=10u $ 0.15 pF
xshift_la shift_a_low up_on vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=13.68u ps=13.68u
xshift_lb shift_b_low up_off vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=13.68u ps=13.68u
xshift_na shift_a shift_bias shift_a_low vss sg13_hv_nmos w=16u l=0.45u ad=9.6p as=9.6p pd=33.2u ps=33.2u $ pulls the switch gate to about 0.5 V against the load
xshift_nb shift_b shift_bias shift_b_low vss sg13_hv_nmos w=16u l=0.45u ad=9.6p as=9.6p pd=33.2u ps=33.2u
xshift_ra vdd33 shift_a vss rppd w=1u l=12u $ about 3.2 kOhm, 0.1 ns with the switch gate
xshift_rb vdd33 shift_b vss rppd w=1u l=12u

* steering switches
xup_out out shift_a up_source vdd33 sg13_hv_pmos w=6u l=0.45u ad=3.6p as=3.6p pd=13.2u ps=13.2u $ full gate swing, saturated at out = 1.9 V
xup_dummy dummy shift_b up_source vdd33 sg13_hv_pmos w=6u l=0.45u ad=3.6p as=3.6p pd=13.2u ps=13.2u
xdn_out out dn_on dn_source vss sg13_hv_nmos w=1.5u l=0.45u m=50 ad=0.9p as=0.9p pd=4.2u ps=4.2u $ Vov 0.2 V at 475 uA, keeps dn_source near 0.3 V
xdn_dummy dummy dn_off dn_source vss sg13_hv_nmos w=1.5u l=0.45u m=50 ad=0.9p as=0.9p pd=4.2u ps=4.2u

* dummy branch
xbuffer vdd33 vss buffer_in dummy ib_ota cp_buffer
xdummy_cap dummy vss cap_cmim w=52u l=52u $ 4 pF, the 0.13 pC of a locked cycle moves it by 33 mV

* preset control
xpre_inv_p pre_enb pre_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre_inv_n pre_enb pre_en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpre_na pre_low pre_en vss vss sg13_hv_nmos w=4u l=0.45u ad=2.4p as=2.4p pd=9.2u ps=9.2u
xpre_nb pre_high pre_enb vss vss sg13_hv_nmos w=4u l=0.45u ad=2.4p as=2.4p pd=9.2u ps=9.2u
xpre_pa pre_low pre_high vdd33 vdd33 sg13_hv_pmos w=0.5u l=1u ad=0.3p as=0.3p pd=2.2u ps=2.2u
xpre_pb pre_high pre_low vdd33 vdd33 sg13_hv_pmos w=0.5u l=1u ad=0.3p as=0.3p pd=2.2u ps=2.2u

* buffer input and output switches
* The buffer input draws no current, so NMOS switches with 3.3 V gates are enough up to 1.9 V.
xsense buffer_in pre_low out vss sg13_hv_nmos w=1u l=0.45u ad=0.6p as=0.6p pd=3.2u ps=3.2u
xselect buffer_in pre_high tap vss sg13_hv_nmos w=1u l=0.45u ad=0.6p as=0.6p pd=3.2u ps=3.2u
* xhold carries no DC current, so it is small to keep its charge off out. xhold_compensate takes back the
* half of its channel charge that lands on out when it opens.
xhold out pre_high dummy vss sg13_hv_nmos w=4u l=0.45u ad=2.4p as=2.4p pd=9.2u ps=9.2u
xhold_compensate out pre_low out vss sg13_hv_nmos w=2u l=0.45u ad=1.2p as=1.2p pd=5.2u ps=5.2u

* tap DAC
* Tap k draws (10 + 3k) units of ib/8 into a ladder of eight V/R segments, so the tap voltage is a
* resistor ratio times the bandgap voltage. k = 7 drops slice 0 and gives tap 6.
xtap_base tap_base ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=10 ad=0.9p as=0.9p pd=4.2u ps=4.2u
xtap_base_switch tap_ref vdd tap_base vss sg13_hv_nmos w=1u l=0.5u m=10 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xtap_slice0 tap_slice0 ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=3 ad=0.9p as=0.9p pd=4.2u ps=4.2u
xtap_code0 tap_clamp pre0 tap_slice0 vss sg13_hv_nmos w=1u l=0.5u m=3 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xtap_limit tap_ref slice0_enable tap_clamp vss sg13_hv_nmos w=1u l=0.5u m=3 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xtap_slice1 tap_slice1 ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=6 ad=0.9p as=0.9p pd=4.2u ps=4.2u
xtap_code1 tap_ref pre1 tap_slice1 vss sg13_hv_nmos w=1u l=0.5u m=6 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xtap_slice2 tap_slice2 ib vss vss sg13_hv_nmos w=1.5u l=1.5u m=12 ad=0.9p as=0.9p pd=4.2u ps=4.2u
xtap_code2 tap_ref pre2 tap_slice2 vss sg13_hv_nmos w=1u l=0.5u m=12 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xenable_p1 slice0_enable pre1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xenable_p2 slice0_enable pre2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xenable_n1 slice0_enable pre1 enable_mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xenable_n2 enable_mid pre2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtap_diode_bottom tap_diode_mid tap_ref vdd33 vdd33 sg13_hv_pmos w=20u l=1u ad=12p as=12p pd=41.2u ps=41.2u $ Vov 0.42 V at tap 6
xtap_diode_cascode tap_ref pcascode tap_diode_mid vdd33 sg13_hv_pmos w=20u l=0.5u ad=12p as=12p pd=41.2u ps=41.2u
xtap_source_bottom tap_mid tap_ref vdd33 vdd33 sg13_hv_pmos w=23.6u l=1u ad=14.2p as=14.2p pd=48.4u ps=48.4u $ 1.18x sets tap 3 to 1.20 V at tt
xtap_source_cascode tap pcascode tap_mid vdd33 sg13_hv_pmos w=23.6u l=0.5u ad=14.2p as=14.2p pd=48.4u ps=48.4u
xladder1 tap ladder1 vss rppd w=2u l=20u
xladder2 ladder1 ladder2 vss rppd w=2u l=20u
xladder3 ladder2 ladder3 vss rppd w=2u l=20u
xladder4 ladder3 ladder4 vss rppd w=2u l=20u
xladder5 ladder4 ladder5 vss rppd w=2u l=20u
xladder6 ladder5 ladder6 vss rppd w=2u l=20u
xladder7 ladder6 ladder7 vss rppd w=2u l=20u
xladder8 ladder7 vss vss rppd w=2u l=20u

* estimated wire loads
Cwout out vss 10f
Cwdummy dummy vss 10f
Cwup_source up_source vss 10f
Cwdn_source dn_source vss 10f
Cwshift_a shift_a vss 3f
Cwshift_b shift_b vss 3f
Cwup_on up_on vss 3f
Cwup_off up_off vss 3f
Cwdn_on dn_on vss 10f
Cwdn_off dn_off vss 10f
Cwpump_ref pump_ref vss 10f
Cwnref nref vss 10f
Cwpcascode pcascode vss 10f
Cwib ib vss 10f
Cwpre_low pre_low vss 3f
Cwpre_high pre_high vss 3f
Cwbuffer_in buffer_in vss 3f
Cwtap tap vss 5f
Cwtap_ref tap_ref vss 5f

.ends cp
