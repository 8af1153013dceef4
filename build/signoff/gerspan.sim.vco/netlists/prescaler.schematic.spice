* prescaler
.subckt prescaler vdd33 vdd vss clkp clkn mc ib pout
.ends prescaler
