* release: start-up release point as a share of the nominal branch current, on one copy of the core
* The loop is first closed for the nominal output. It is then opened, with the mirror gates forced
* and ramped down from vdd, and the start-up's kick current into them shows where it lets go. Last,
* the gates are held at that level and the output read again. The output carries the branch current
* through r_out, and every run keeps the sample's mismatch.
vsupply vdd 0 pwl(0 0 10u {vdd})

xcore vdd 0 vg vc va vb vref vnb 0 vdd bandgap_core
xamp vdd 0 vb va vg_amp vnb bandgap_amp
xstartup vdd 0 vg vc 0 vdd bandgap_startup
cload vref 0 2p

* testbench resistors that close the loop or force the gates, 1 Ohm when on
.param rloop=1 rforce=1e12 rhold=1e12 vsg_hold=0.5
rloop vg_amp vg {rloop}
vforce vdd vg_force pwl(0 0 20u 0.3 720u 1.0)
rforce vg_force vg {rforce}
vhold vdd vg_hold pwl(0 0 10u {vsg_hold})
rhold vg_hold vg {rhold}

.control
set num_threads=1
save i(vforce) v(vref) v(vdd) v(vg_force)

* closed loop from a 10 us ramp, because an operating point at full supply, even with nodesets,
* fell into a false state with vg near 0 V in some mismatch samples
tran 0.5u 300u 0 0.5u uic
meas tran vref_v avg v(vref) from=250u to=300u
set vref_nominal = "$&vref_v"

* open loop, 1 mV/us through the range where the kick lets go; a transient, because on the
* extracted core every point of a DC sweep fell back to gmin stepping
alterparam rloop=1e12
alterparam rforce=1
reset
tran 0.5u 720u 0 0.5u uic
let kick_ua = 1e6 * i(vforce)
let vsg = v(vdd) - v(vg_force)
meas tran vsg_release_v find vsg when kick_ua=1 cross=last
meas tran kick_max_ua max kick_ua from=20u to=720u
set vsg_release = "$&vsg_release_v"

* gates held where the kick let go, until the filtered output settles
alterparam rforce=1e12
alterparam rhold=1
alterparam vsg_hold=$vsg_release
reset
tran 0.5u 100u 0 0.5u uic
meas tran vref_release_v avg v(vref) from=80u to=100u
let release_pct = 100 * vref_release_v / $vref_nominal
print release_pct
.endc
.end
