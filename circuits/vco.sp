* vco (not drawn yet)
.subckt vco vdd33 vdd vss vtune band0 band1 band2 ib outp outn
.ends vco
