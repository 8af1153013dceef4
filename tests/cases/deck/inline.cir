* deck test: parameters written as numbers where a source names them alone
.include corner.spice
.param amplitude = 0.2120
.param delay = 2p
.param sum = {delay + 1p}
v1 a 0 sin({amplitude} {-amplitude} {vdd})
v2 b 0 pwl(0 0 {delay} 1 {delay*2} 0 {sum} 1)
.end
