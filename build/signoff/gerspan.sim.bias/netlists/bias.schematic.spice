* bias
.subckt bias vdd33 vss pd ib_cp ib_vco ib_pre ib_buf ib_ota
.ends bias
