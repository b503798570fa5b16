.subckt bandgap_top vdd vss vref vbe_pad mode1 mode0

* mode selection
xdecoder vdd vss mode1 mode0 disable_request test_n mode_decoder
xdrivers vdd vss disable_request test_n dis dis_b en en_b mode_drivers

* reference loop
xcore vdd vss vg vc va vb vref vnb dis dis_b bandgap_core
xamp vdd vss vb va vg vnb bandgap_amp
xstartup vdd vss vg vc dis dis_b bandgap_startup

* test pad, feedback sensed on the pad side of the output gate
xbuffer vdd vss va vb vbe_pad vbe_pad vnb en en_b vbe_buffer

* every block is drawn and simulated from its extraction, which holds its wiring up to its ports;
* the routes between blocks are drawn with the macro's top level, so these estimates of about
* 0.1 fF/um of routed length stand for them until then
cwire_pad vbe_pad vss 15f
cwire_en en vss 6f
cwire_en_b en_b vss 6f
cwire_request disable_request vss 3f
cwire_test test_n vss 3f
.ends bandgap_top
