* cp_buffer (not drawn yet)
.subckt cp_buffer vdd33 vss inp out ib
.ends cp_buffer
