* loop: phase margin of the amplifier loop, broken at vg
.include ../cells/bandgap_top.spice
* The blocks are joined as in bandgap_top, except that vg is cut between the amplifier's output and
* the mirror gates, and driven there by voltage and then current injection.
xdecoder vdd 0 mode1 mode0 disable_request test_n mode_decoder
xdrivers vdd 0 disable_request test_n dis dis_b en en_b mode_drivers
xcore vdd 0 vg vc va vb vref vnb dis dis_b bandgap_core
xamp vdd 0 vb va vg_amp vnb bandgap_amp
xstartup vdd 0 vg vc dis dis_b bandgap_startup
xbuffer vdd 0 va vb vbe_pad vbe_pad vnb en en_b vbe_buffer

* the straps between blocks, as in bandgap_top
xroutes 0 va vb vg vc vnb vref dis dis_b en en_b disable_request test_n vbe_pad bandgap_routes

* injection at the cut
vinject vg vg_amp dc 0 ac 1
iinject 0 vg dc 0 ac 0

* res_xhigh_po can give a false operating point far from the working one, so a nodeset near the
* working point steers it; the startup and function benches show that power-up reaches that point.
.nodeset v(vref)=0.6 v(va)=0.65 v(vb)=0.65 v(xstartup.sense)=0.68
* the stacks' mid nodes, the mirror gates and the released start-up, as in the drift deck; without
* them a Newton step at some crossings strayed far enough to overflow res_xhigh_po's model
.nodeset v(xcore.ma)={vdd - 0.06} v(xcore.mb)={vdd - 0.06} v(xcore.mo)={vdd - 0.06} v(xcore.mn)={vdd - 0.06} v(xcore.mc)={vdd - 0.06} v(xamp.nd_mid)={vdd - 0.06} v(xamp.vg_mid)={vdd - 0.06}
.nodeset v(vg)={vdd - 0.7} v(vc)=0.3 v(vnb)=0.5 v(xstartup.kick)=0 v(xstartup.det)=0 v(xstartup.sw)={vdd}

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref_dc_v = v(vref)
echo "vref_dc_v = $&vref_dc_v"
ac dec 20 1 100meg
wrdata loop_voltage.txt v(vg) i(vinject)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 100meg
wrdata loop_current.txt v(vg) i(vinject)
.endc
.end
