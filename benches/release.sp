* release: start-up release point as a share of the nominal branch current
* A closed-loop copy of the core gives the nominal current. A second copy has its mirror gates
* ramped slowly down from vdd, and the start-up's kick current into them shows where it lets go.
vsupply vdd 0 pwl(0 0 10u {vdd})

* closed loop, for the nominal current
xcore vdd 0 vg vc va vb vref vnb 0 vdd bandgap_core
xamp vdd 0 vb va vg vnb bandgap_amp
xstartup vdd 0 vg vc 0 vdd bandgap_startup
cload vref 0 2p

* open copy with its mirror gates forced, 1 mV/us through the range where the kick lets go
xcore_open vdd 0 vg_open vc_open va_open vb_open vref_open vnb_open 0 vdd bandgap_core
xstartup_open vdd 0 vg_open vc_open 0 vdd bandgap_startup
vforce vdd vg_open pwl(0 0 20u 0.3 720u 1.0)
cload_open vref_open 0 2p

* the closed loop powers up from a 10 us ramp, because an operating point at full supply, even with
* nodesets, fell into a false state with vg near 0 V in some mismatch samples

.control
set num_threads=1
save @m.xstartup.xmrep1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xstartup_open.xmrep1.msky130_fd_pr__pfet_01v8_lvt[id] i(vforce) v(vref)
* a transient, because on the extracted core every point of a DC sweep fell back to gmin stepping
* the share is read on the replica's drain current, since the pnp shunt and the resistor's voltage
* coefficient make the sense voltage a poor measure of current
tran 0.5u 720u 0 0.5u uic
* written so that the zero current before power-up does not divide by zero
let nominal = @m.xstartup.xmrep1.msky130_fd_pr__pfet_01v8_lvt[id]
let share = 100 * @m.xstartup_open.xmrep1.msky130_fd_pr__pfet_01v8_lvt[id] * nominal / (nominal * nominal + 1e-30)
let kick_ua = 1e6 * i(vforce)
meas tran release_pct find share when kick_ua=1 cross=last
meas tran kick_max_ua max kick_ua from=20u to=720u
meas tran vref_v avg v(vref) from=600u to=720u
.endc
.end
