* pfd (not drawn yet)
.subckt pfd vdd vss ref div up upb dn dnb late
.ends pfd
