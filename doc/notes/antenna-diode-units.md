# Units of the antenna diodes

The mode pins' antenna diodes are the kit's diode_pw2nd_05v5, drawn 0.66 by 0.66 um, and
`cells/bandgap_top.spice` names them so that LVS matches and the decks simulate their leakage.

Failure: written as a SPICE diode (`D... sky130_fd_pr__diode_pw2nd_05v5 area=4.356e-13
pj=2.64e-6`), as the kit and tool notes give it, the deck stopped with "could not find a valid
modelname": under signoff's model set the device is a subcircuit, not a diode model. Called as that
subcircuit with area and perimeter in m2 and m, a small ngspice check put its current about 1e12
times too low, because the subcircuit takes them in um2 and um.

Fix: `xdmode1 vss mode1 sky130_fd_pr__diode_pw2nd_05v5 area=0.4356 perim=2.64`, the figures that
Magic extracts from the drawn diode, which LVS matches. The notes that the project reads are not
the project's to edit, so the wrong recipe stands as `kit_notes_diode` in `signoff/pending`.
