* coil: 1 nH differential spiral with centre tap, pi model
* The kit has no inductor model, so the coil is modelled with plain L, R and C elements.
* Series loss 1.1 ohm a half gives Q = 2*pi*3.84G*0.5n/1.1 = 11.0 at 3.84 GHz. The loss
* scales as 11/q, so a bench can ask for a poorer coil (q=10 gives 1.21 ohm).
.subckt coil p n ct vss q=11

* two halves
Lp p mp 0.5n
Rp mp ct {1.1*11/q}
Ln n mn 0.5n
Rn mn ct {1.1*11/q}

* shunt capacitance to substrate
Cp p vss 40f
Cn n vss 40f
Cct ct vss 20f

.ends coil
