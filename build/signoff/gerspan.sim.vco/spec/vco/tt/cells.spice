* The cells of bench vco
* bias
.subckt bias vdd33 vss pd ib_cp ib_vco ib_pre ib_buf ib_ota
.ends bias

* coil
.subckt coil p n ct vss
.ends coil

* vco
.subckt vco vdd33 vdd vss vtune band0 band1 band2 ib outp outn
.ends vco

* out_buffer
.subckt out_buffer vdd33 vss inp inn ib outp outn
.ends out_buffer

* prescaler
.subckt prescaler vdd33 vdd vss clkp clkn mc ib pout
.ends prescaler
