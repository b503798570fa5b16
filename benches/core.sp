* core: output of the core alone, loop closed by an ideal servo on vg
xcore vdd 0 vg vc va vb vref vnb dis dis_b bandgap_core

vsupply vdd 0 {vdd}
vdis dis 0 0
vdis_b dis_b 0 {vdd}

* the servo stands in for bandgap_amp: vg rises when vb is above va, as in the macro
eservo vg_ideal 0 vb va 1e4
rservo vg_ideal vg 1k
cservo vg vdd 1n
.nodeset v(vg)=0.9 v(vc)=0.7

.control
set num_threads=1
op
print v(vref) v(va) v(vb) v(vg) v(vc) v(vnb)
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
