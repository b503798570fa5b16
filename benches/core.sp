* core: output of the core alone, loop closed by an ideal servo on vg
xcore vdd 0 vg vc va vb vref vnb dis dis_b bandgap_core

vsupply vdd 0 {vdd}
vdis dis 0 0
vdis_b dis_b 0 {vdd}

* the servo stands in for bandgap_amp: vg rises when vb is above va, as in the macro, and stays
* between the rails so that the operating point cannot run off to a false state
bservo vg 0 v = {vdd} / 2 * (1 + tanh(2000 * (v(vb) - v(va))))
.nodeset v(vg)=1.1

.control
set num_threads=1
op
print v(vref) v(va) v(vb) v(vg) v(vc) v(vnb)
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
