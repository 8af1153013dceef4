* loop_filter: passive third-order RC

* R1 is four rppd segments of w=2u l=20u, the unit the bias block draws its
* V/R resistor from (2.62 kOhm each at tt, 10.5 kOhm in all).
* C1 is twenty MIM units of 70.7 um square (7.5 pF each) because we keep
* every MIM unit within 75 um a side.
* R3 is a rppd of 400 Ohm (w=4u l=5.9u).

.subckt loop_filter in vtune vss

* zero resistor
xr1a in r1ab vss rppd w=2u l=20u
xr1b r1ab r1bc vss rppd w=2u l=20u
xr1c r1bc r1cd vss rppd w=2u l=20u
xr1d r1cd c1 vss rppd w=2u l=20u

* integrating capacitor
xc1a c1 vss cap_cmim w=70.7u l=70.7u
xc1b c1 vss cap_cmim w=70.7u l=70.7u
xc1c c1 vss cap_cmim w=70.7u l=70.7u
xc1d c1 vss cap_cmim w=70.7u l=70.7u
xc1e c1 vss cap_cmim w=70.7u l=70.7u
xc1f c1 vss cap_cmim w=70.7u l=70.7u
xc1g c1 vss cap_cmim w=70.7u l=70.7u
xc1h c1 vss cap_cmim w=70.7u l=70.7u
xc1i c1 vss cap_cmim w=70.7u l=70.7u
xc1j c1 vss cap_cmim w=70.7u l=70.7u
xc1k c1 vss cap_cmim w=70.7u l=70.7u
xc1l c1 vss cap_cmim w=70.7u l=70.7u
xc1m c1 vss cap_cmim w=70.7u l=70.7u
xc1n c1 vss cap_cmim w=70.7u l=70.7u
xc1o c1 vss cap_cmim w=70.7u l=70.7u
xc1p c1 vss cap_cmim w=70.7u l=70.7u
xc1q c1 vss cap_cmim w=70.7u l=70.7u
xc1r c1 vss cap_cmim w=70.7u l=70.7u
xc1s c1 vss cap_cmim w=70.7u l=70.7u
xc1t c1 vss cap_cmim w=70.7u l=70.7u

* ripple capacitor, 4.5 pF
xc2 in vss cap_cmim w=54.8u l=54.8u

* third pole
xr3 in vtune vss rppd w=4u l=5.9u
xc3 vtune vss cap_cmim w=18.3u l=18.3u
.ends loop_filter
