* loop_filter (not drawn yet)
.subckt loop_filter in vtune vss
.ends loop_filter
