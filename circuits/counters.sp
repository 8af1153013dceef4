* counters (not drawn yet)
.subckt counters vdd vss pin s0 s1 mc div
.ends counters
