* out_buffer: HBT CML stage, AC-coupled from the tank
.subckt out_buffer vdd33 vss inp inn ib outp outn

* loads, 3 mA into 100 ohm gives 0.3 V a side
xrlp vdd33 outp vss rppd w=10u l=3.6u
xrln vdd33 outn vss rppd w=10u l=3.6u
Cwoutp outp vss 15f                             ; estimated wire loads
Cwoutn outn vss 15f

* input coupling
* The bases sit about 0.6 V below vdd33 rather than on the tank, so at the peak of the swing the
* base-collector junction stays well short of 0.4 V forward while VCE stays under 1.5 V down to -40 C.
xccp inp bp cap_cmim w=17u l=17u                ; about 10x the base input, keeps 90% of the swing
xccn inn bn cap_cmim w=17u l=17u
xrbp vbb bp vss rppd w=2u l=7.5u                ; 1 kohm, the base drive the VCE rating assumes
xrbn vbb bn vss rppd w=2u l=7.5u
Cwbp bp vss 5f                                  ; estimated wire loads
Cwbn bn vss 5f

* base bias from a 100 uA mirror leg
xrvb vdd33 vbb vss rppd w=2u l=40.8u             ; 5.3 kohm, about 0.6 V with the pair's base current
xcvb vbb vss cap_cmim w=20u l=20u
xmvb vbb gate vss vss sg13_hv_nmos w=4u l=1u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x5 of the diode

* switching pair
xq1 outn bp tail vss npn13G2 Nx=2               ; full tail current on one side at peak
xq2 outp bn tail vss npn13G2 Nx=2
Cwtail tail vss 10f                             ; estimated wire load

* tail mirror from ib
xmdiode ib ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA
xrgate ib gate vss rppd w=1u l=40u
xcgate gate vss cap_cmim w=25u l=25u
xmtail tail gate vss vss sg13_hv_nmos w=4u l=1u ng=1 m=150 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; x150, 3 mA

.ends out_buffer
