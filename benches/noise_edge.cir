* Gerspan model bench: the PFD inverter driven by another through a real edge, for its output slew
.include corner.spice

* 30 ps source edges
.param supply = 1.2
.param rise_end = 1.3e-10
.param fall_end = 4.3e-10

vsupply vdd 0 {supply}
vsource source 0 pwl(0 0 100p 0 {rise_end} {supply} 400p {supply} {fall_end} 0)
xdriver source in vdd 0 pfd_inv
xstage in out vdd 0 pfd_inv
xload0 out load0 vdd 0 pfd_inv
xload1 out load1 vdd 0 pfd_inv
xload2 out load2 vdd 0 pfd_inv

.option method=trap
.tran 0.2p 700p 0 0.2p
.control
run
wrdata edge.txt v(out)
rusage all
.endc
.end
