* core: output of the core alone, loop closed by an ideal servo on vg
xcore vdd 0 vg vc va vb vref vnb dis dis_b bandgap_core

vsupply vdd 0 {vdd}
vdis dis 0 0
vdis_b dis_b 0 {vdd}

* The servo stands in for bandgap_amp: vg rises when vb is above va, as in the macro, and stays
* between the rails. The core has a second state with the pnps off, va equal to vb and the output
* near 0.23 V, which an operating point finds at ss_cold, so the servo also stands in for the
* start-up: it lets vg fall to ground while the output is below 0.45 V.
bservo vg 0 v = {vdd} / 2 * (1 + tanh(2000 * (v(vb) - v(va)))) * (1 + tanh(40 * (v(vref) - 0.45))) / 2
.nodeset v(vref)=0.6 v(va)=0.7 v(vb)=0.7

.control
set num_threads=1
op
print v(vref) v(va) v(vb) v(vg) v(vc) v(vnb)
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
