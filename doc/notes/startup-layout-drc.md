# DRC findings of the start-up layout

The first start-up layout failed DRC in `signoff run signoff/bandgap_startup.toml --only drc,lvs`
at two places. The kick bar reaches the joined drains of Mhold and Msense through a via1 on the
0.23 um metal1 link between them. Where the via's 0.32 um pad stood out above and below the link,
it was 0.12 um from both drain strips, which both decks reported as metal1 spacing (m1.2 in
KLayout, met1.2 21 times in Magic). The capacitor's top plate had been listed as a drop of zero
length onto the dis_b bus, and the det drop from Mdp6 ended 0.21 um from its bus. Both left metal3
shapes under 0.24 um2 (m3.6, met3.6).

Fix: that one link is drawn 0.32 um wide, flush with the pad. The top plate lands on the dis_b bus
on metal4 alone and the script draws the bus out to it, and the det bus moved 2 um down.

The kick resistor then moved beside the pnp shunt in a p-tap ring of its own. An offset error put
that ring's right side inside the pnp ring, 0.4 um from the first pnp cell, and KLayout reported
psdm spacing under 0.38 um (psdm.1) between the ring and the cell's collector implant.

Fix: the kick resistor's ring shares its right side with the pnp ring's left side.
