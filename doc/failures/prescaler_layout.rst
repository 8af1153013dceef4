Prescaler layout failures
=========================

The first DRC run of the whole drawn prescaler found nine rules broken. The
LVS run of the same layout found eight mirror gates on nets of their own.
Each is listed below with its fix in layout/prescaler.py.

Implant spacing between HBT rings
---------------------------------

The npn13G2 PCell is 6.7 um wide over its pSD ring. On the 7 um column pitch
two neighbours leave 0.30 um of pSD spacing against the 0.31 um of pSD.b.
The pitch stays (the routing grid hangs on it) and the gap between two rings
closer than 7.05 um is filled with pSD, so their rings form one region.

Thick-oxide spacing between mirrors
-----------------------------------

Each thick-oxide nMOS PCell draws its own ThickGateOx 0.27 um past its
active area. Mirrors placed 0.56 um apart in the input block, the follower
cells and the mc converter left 0.02 um between two oxides, against 0.86 um
(TGO.e). One ThickGateOx region now covers every band of neighbouring
thick-oxide devices.

Active spacing in the bias mirrors
----------------------------------

The two-finger reference mirror ended 0.04 um short of the next mirror's
active area (Act.b, 0.21 um). The input block's mirrors moved right and the
block grew to 104.8 um.

Via1 on 0.16 um drain stripes
-----------------------------

The thin-oxide inverters put a bare Via1 on the PCell's 0.16 um drain
stripe, which cannot enclose the 0.19 um cut (V1.c1). Those vias now carry
their own 0.29 um Metal1 pad, as the mirrors' drain vias already did.

Minimum metal areas
-------------------

A via stack through Metal2 and Metal3 with nothing else on those layers left
0.29 um pads of 0.084 um2 (M2.d and M3.d, 0.144 um2), and a single-finger
bias tap left a Metal1 pad of 0.084 um2 (M1.d, 0.09 um2). Pads between two
cuts are now grown to 0.4 um, and a track that only one stub lands on is
drawn at least 0.5 um long.

Resistor implant spacing in the mc converter
--------------------------------------------

The two 6.2 um rppd loads stood 1.5 um apart, which left 0.14 um between their
pSD, EXTBlock and SalBlock against 0.31 to 0.42 um. They now stand 2.5 um
apart, as in the latches.

Mirror gates not on ib (LVS)
----------------------------

In the follower cells and the mc converter the ib via stack landed between
two mirrors' separate gate bars, so eight gates were left on nets of their
own. A Metal1 gate line now runs across every mirror of those cells.

Extracted wiring on the feedback nets
-------------------------------------

The first clean floorplan placed the latches in signal order (A master, A
slave, B master, B slave, C master, C slave) and carried every net that goes
back along the row in the wiring channel above it. Extraction gave 134 fF on
b and bb, which B's slave drives through its 750 ohm loads to both masters
and the B followers, and 138 fF on c2, against the 6 fF that the schematic
had estimated. At 750 ohm that is a 100 ps time constant, almost half an
input period at 4.4 GHz.

The row now puts B's slave between the A and C masters it feeds (A slave, B
master, A master, B slave, B followers, C master, C slave), so b reaches both
masters through a gap each, and am and bm pass over one cell on tracks of
their own. b and bb came down to 30 and 32 fF, am and bm to 27 and 21 fF.
The follower outputs c2, m2 and mcy, driven from about 160 ohm, stay in the
wiring channel (35 to 67 fF).

Extracted netlist three times dearer
------------------------------------

Magic extracts every gate finger of a MOS as an instance of its own. The
drawn prescaler came out with 343 MOS instances where its schematic has 37
(the tails and mirrors carry m), so each time step evaluated about 300 more
PSP devices. The prescaler bench took 280 CPU s at tt instead of about 90,
and the divider bench's tank and clocked runs in CI took about 2.5 times
their earlier CPU, which would have pushed CI past its time limit.
`make extracted` now joins the fingers of each device back into one
instance with m (gerspan/fingers.py), and both configurations name that
netlist as the prescaler's extraction. The prescaler bench at tt gives the
same figures on it (0 of 50 periods wrong, mc margin 326 ps) in 87 CPU s.
