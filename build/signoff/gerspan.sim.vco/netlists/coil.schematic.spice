* coil
.subckt coil p n ct vss
.ends coil
