* prescaler whose input stage has lost its followers
.subckt prescaler vdd33 vdd vss clkp clkn mc ib pout

* bias
xdiode ib ib vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* synchronous 4/5: A takes /B./C, B takes A, C takes B.M
.ends prescaler
