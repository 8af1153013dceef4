* Gerspan model bench: one PFD inverter at its switching threshold, loaded by three more, for its output noise
.include corner.spice

.param supply = 1.2
.param sweep_step = 0.002
.param half = 0.6
.csparam supply = {supply}
.csparam sweep_step = {sweep_step}
.csparam half = {half}

vsupply vdd 0 {supply}
vin in 0 dc {half} ac 1
xstage in out vdd 0 pfd_inv
xload0 out load0 vdd 0 pfd_inv
xload1 out load1 vdd 0 pfd_inv
xload2 out load2 vdd 0 pfd_inv

.control
dc vin 0 $&supply $&sweep_step
meas dc threshold find v(in) when v(out)=$&half
alter vin dc=$&threshold
echo "stage_threshold $&threshold"
noise v(out) vin dec 10 1e5 1e12
setplot noise2
echo "stage_output_noise $&onoise_total"
rusage all
.endc
.end
