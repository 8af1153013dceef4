* out_buffer
.subckt out_buffer vdd33 vss inp inn ib outp outn
.ends out_buffer
