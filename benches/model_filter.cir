* Gerspan model bench: loop filter elements, each read from one source's current
.include corner.spice

.param vfilter = 1.2
.param vdelta = 0.05
.param frequency = 1meg
.csparam high = {vfilter + vdelta}
.csparam low = {vfilter - vdelta}
.csparam level = {vfilter}
.csparam frequency = {frequency}
.csparam omega = {6.283185307179586*frequency}

* every node of the filter held by a source
xfilter in vtune 0 loop_filter
vin in 0 dc {vfilter} ac 0
vc1 xfilter.c1 0 dc {vfilter} ac 0
vvt vtune 0 dc {vfilter} ac 0

.control
* R1 alone carries current
alter vin dc = high
alter vc1 dc = low
alter vvt dc = high
op
echo "filter r1_current $&i(vc1)"

* R3 alone carries current
alter vin dc = high
alter vc1 dc = high
alter vvt dc = low
op
echo "filter r3_current $&i(vvt)"
alter vin dc = level
alter vc1 dc = level
alter vvt dc = level

* C2, C1 and C3, each from the current of its own source at frequency
alter vin ac = 1
alter vc1 ac = 0
alter vvt ac = 0
ac lin 1 $&frequency $&frequency
let admittance = -imag(i(vin)) / omega
echo "filter c2 $&admittance"
alter vc1 ac = 1
alter vin ac = 0
alter vvt ac = 0
ac lin 1 $&frequency $&frequency
let admittance = -imag(i(vc1)) / omega
echo "filter c1 $&admittance"
alter vvt ac = 1
alter vin ac = 0
alter vc1 ac = 0
ac lin 1 $&frequency $&frequency
let admittance = -imag(i(vvt)) / omega
echo "filter c3 $&admittance"
.endc
.end
