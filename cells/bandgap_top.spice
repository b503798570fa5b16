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
* loads of the straps between blocks; the macro's LVS schematic leaves them out
xroutes vss va vb vg vc vnb vref dis dis_b en en_b disable_request test_n vbe_pad bandgap_routes
.ends bandgap_top

* the straps' loads, for the decks that join the blocks' own extractions: each is the net's
* capacitance in the whole macro's extraction less the blocks' own (signoff run
* signoff/bandgap_macro.toml at 10cf83e, tt)
.subckt bandgap_routes vss va vb vg vc vnb vref dis dis_b en en_b disable_request test_n vbe_pad
croute_va va vss 44f
croute_vb vb vss 25f
croute_vg vg vss 27f
croute_vc vc vss 12f
croute_vnb vnb vss 61f
croute_vref vref vss 53f
croute_dis dis vss 25f
croute_dis_b dis_b vss 22f
croute_en en vss 62f
croute_en_b en_b vss 60f
croute_disable_request disable_request vss 1.3f
croute_test_n test_n vss 0.6f
croute_vbe_pad vbe_pad vss 4.2f
.ends bandgap_routes
