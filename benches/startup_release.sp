* startup_release: mirror gate-source voltage at which the start-up's kick on vg lets go
xstartup vdd 0 vg vc dis dis_b bandgap_startup

* supply from 0 V over 10 us, so that the rise of dis_b arms the kick as at power-up
vsupply vdd 0 pwl(0 0 10u {vdd})

* mode drivers' outputs, enabled
vdis dis_drive 0 0
rdis dis_drive dis 2k
vdis_b dis_b_drive 0 pwl(0 0 10u {vdd})
rdis_b dis_b_drive dis_b 2k

* vc from a copy of the core's cascode bias, its diode stack at the copy current, loaded by the
* cascode gates
xmcb1 mcb vc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmcb2 vc vc mcb vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ibias vc 0 0.43u
ccascode vc 0 1p

* vg forced from vdd, then ramped down at 1 mV/us through 1 Ohm; the mirror gates load it
vforce vdd vg_force pwl(0 0 20u 0.3 720u 1.0)
rforce vg_force vg 1
cmirror vg vdd 40p

.control
set num_threads=1
save i(vforce) v(vdd) v(vg_force)
tran 0.5u 720u 0 0.5u uic
let kick_ua = 1e6 * i(vforce)
let vsg = v(vdd) - v(vg_force)
meas tran kick_max_ua max kick_ua from=20u to=720u
meas tran release_vsg_v find vsg when kick_ua=1 cross=last
.endc
.end
