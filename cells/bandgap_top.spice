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

* antenna diodes at the mode pins' edge of the macro, drawn 0.66 by 0.66 um; the kit's
* diode_pw2nd_05v5 is a subcircuit under signoff's model set and takes its area and perimeter in
* um2 and um, as Magic extracts them
xdmode1 vss mode1 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356 perim=2.64
xdmode0 vss mode0 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356 perim=2.64
.ends bandgap_top
