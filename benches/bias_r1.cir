* Gerspan bias bench: R1 replica, four rppd segments as in the loop filter
.include corner.spice

.param itest = 25u
.csparam itest = {itest}
.csparam istep = {itest/5}

itest 0 r0 0
xseg0 r0 r1 0 rppd w=2u l=20u
xseg1 r1 r2 0 rppd w=2u l=20u
xseg2 r2 r3 0 rppd w=2u l=20u
xseg3 r3 0 0 rppd w=2u l=20u

.control
dc itest 0 $&itest $&istep
wrdata r1.dat v(r0)
.endc
.end
