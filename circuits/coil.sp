* coil (not drawn yet)
.subckt coil p n ct vss
.ends coil
