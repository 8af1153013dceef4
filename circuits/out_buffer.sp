* out_buffer (not drawn yet)
.subckt out_buffer vdd33 vss inp inn ib outp outn
.ends out_buffer
