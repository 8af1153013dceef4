* pll: Gerspan analog top
.subckt pll vdd33 vdd vss ref s0 s1 icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 band0 band1 band2 pd
+ clk_outp clk_outn div late vtune

xbias vdd33 vss pd ib_cp ib_vco ib_pre ib_buf ib_ota bias
xpfd vdd vss ref div up upb dn dnb late pfd
xcp vdd33 vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib_cp ib_ota cpout cp
xfilter cpout vtune vss loop_filter
xvco vdd33 vdd vss vtune band0 band1 band2 ib_vco pre_en tankp tankn vco
xout vdd33 vss tankp tankn ib_buf clk_outp clk_outn out_buffer
xdivider vdd33 vdd vss tankp tankn s0 s1 ib_pre pout mc div divider

.ends pll
