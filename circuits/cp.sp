* cp (not drawn yet)
.subckt cp vdd33 vdd vss up upb dn dnb icp0 icp1 icp2 icp3 pre_en pre0 pre1 pre2 ib ib_ota out
.ends cp
