* release: start-up release point as a share of the nominal branch current
* A closed-loop copy of the core gives the nominal current. A second copy has its mirror gates
* swept from vdd down, and the start-up's kick current into them shows where it lets go.
vsupply vdd 0 {vdd}

* closed loop, for the nominal current
xcore vdd 0 vg vc va vb vref vnb 0 vdd bandgap_core
xamp vdd 0 vb va vg vnb bandgap_amp
xstartup vdd 0 vg vc 0 vdd bandgap_startup
cload vref 0 2p

* open copy with its mirror gates forced
xcore_open vdd 0 vg_open vc_open va_open vb_open vref_open vnb_open 0 vdd bandgap_core
xstartup_open vdd 0 vg_open vc_open 0 vdd bandgap_startup
vforce vdd vg_open 0
cload_open vref_open 0 2p

* res_xhigh_po can give a false operating point, so the closed loop starts near its working point
.nodeset v(va)=0.65 v(vb)=0.65 v(vref)=0.6 v(xstartup.sense)=0.68

.control
set num_threads=1
dc vforce 0 1.2 0.001
let share = 100 * v(vref_open) / v(vref)
let kick_ua = 1e6 * i(vforce)
meas dc release_pct find share when kick_ua=1 cross=last
meas dc kick_max_ua max kick_ua
.endc
.end
