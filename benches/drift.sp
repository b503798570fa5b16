* drift: output against temperature, and leakage onto the mirror gates
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply and mode pins
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vmode1 drive1 0 0
vmode0 drive0 0 0
rmode1 drive1 mode1 1k
rmode0 drive0 mode0 1k

* loads
cload vref 0 2p
rpad vbe_pad 0 10meg
cpad vbe_pad 0 50p

* Each point of the sweep is a fresh operating point, and res_xhigh_po can give a false one far from
* the working point (seen at tt, -20 C). A nodeset near the working point steers it; the startup
* and function benches show that power-up reaches that point. The fixture's core gets one too,
* because without it every point of the sweep on the extracted core fell back to gmin stepping.
.nodeset v(vref)=0.6 v(xdut.va)=0.65 v(xdut.vb)=0.65 v(xdut.xstartup.sense)=0.68 v(fixture_vref)=0.6 v(fixture_va)=0.65 v(fixture_vb)=0.65 v(xstartup_copy.sense)=0.68

* leakage fixture: copies of the blocks on vg, their vg and vc held at the macro's own
vfixture fixture_vdd 0 dc {vdd}
egate gate_copy 0 xdut.vg 0 1
ecascode cascode_copy 0 xdut.vc 0 1
vgate gate_copy fixture_vg dc 0
xcore_copy fixture_vdd 0 fixture_vg fixture_vc fixture_va fixture_vb fixture_vref fixture_vnb 0 fixture_vdd bandgap_core
xstartup_copy fixture_vdd 0 fixture_vg cascode_copy 0 fixture_vdd bandgap_startup
cfixture fixture_vref 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -20 100 5
wrdata drift.txt v(vref)
meas dc vref_cold_v find v(vref) at=-20
meas dc vref_hot_v find v(vref) at=100
meas dc fixture_hot_a find i(vgate) at=100
let vg_leak_na = abs(1e9 * fixture_hot_a)
echo "vg_leak_na = $&vg_leak_na"
.endc
.end
