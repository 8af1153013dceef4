* out_buffer: HBT CML stage driven straight from the tank
.subckt out_buffer vdd33 vss inp inn ib outp outn

* loads, 3 mA into 100 ohm gives 0.3 V a side
xrlp vdd33 outp vss rppd w=10u l=3.6u
xrln vdd33 outn vss rppd w=10u l=3.6u

* switching pair
xq1 outn inp tail vss npn13G2 Nx=2              ; full tail current on one side at peak
xq2 outp inn tail vss npn13G2 Nx=2

* tail mirror from ib
xmdiode ib ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xrgate ib gate vss rppd w=1u l=40u
xcgate gate vss cap_cmim w=25u l=25u
xmtail tail gate vss vss sg13_hv_nmos w=4u l=1u ng=1 m=150 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x150, 3 mA

.ends out_buffer
