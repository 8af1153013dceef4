* four fingers of one mirror, two orientations, beside a device on another gate and one of another width
.subckt cell vdd vss ib out other
X0 out ib vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 vss ib out vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X2 out ib vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X3 vss ib out vss sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X4 out other vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X5 out ib vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
Xq vdd ib out vss npn13g2 nx=1
Cw0 out vss 1.5e-15
.ends cell
