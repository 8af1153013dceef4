* divider: 8/9 prescaler and its counters, N = 8 x 3 + s
.subckt divider vdd33 vdd vss clkp clkn s0 s1 ib pout mc div
xprescaler vdd33 vdd vss clkp clkn mc ib pout prescaler
xcounters vdd vss pout s0 s1 mc div counters
.ends divider
