* amp_offset: input offset of the error amplifier, vg held at the core's working level by a servo on va
xamp vdd 0 vb va vg vnb bandgap_amp

vsupply vdd 0 {vdd}

* Bias currents are the core's at tt. The core's own currents at ff_hot (0.50 uA copy, 1.11 uA in
* Q1) move the offset there by 8% on the schematic.

* tail bias from a copy of the core's bias diode at the copy current
xmnb vnb vnb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
ibias vdd vnb 0.42u

* vb from a pnp as Q1 at its current in the core
xq1 0 0 vb sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
iq1 vdd vb 0.76u

* the level vg takes in the core: its copy stack, diode-connected, at the copy current
xmref1 mref vgref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xmref2 vgref vgref mref vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
iref vgref 0 0.42u

* The servo raises va while vg stands above its level, with a gain of 10 held within 0.2 V of vb, so
* at convergence va minus vb is the input offset that puts vg at the core's level.
bservo va 0 v = v(vb) + 0.2 * tanh(50 * (v(vg) - v(vgref)))

* loads: the core's mirror gates on vg (about 5200 um2), wiring on the inputs
cmirror vg vdd 40p
cwire_va va 0 8f
cwire_vb vb 0 8f
cwire_vnb vnb 0 10f

.control
set num_threads=1
op
print v(vg) v(vgref) v(va) v(vb) v(vnb)
let offset = abs(v(va) - v(vb)) * 1000
let error = abs(v(vg) - v(vgref)) * 1000
echo "offset_mv = $&offset"
echo "level_error_mv = $&error"
.endc
.end
