# Decoder die too small for the stock power grid

The first floorplan of the decoder put a 23.92 by 21.76 um core in a 34.96 by 32.64 um die. The
flow stopped at the power grid (PDN-0185): the stock sky130hd grid places its met4 straps at an
offset of 13.57 um and needs 15.2 um of width for the pair, so a core under about 29 um across
has no room for them.

Fix: a 31.28 by 32.64 um core (68 sites by 12 rows) in a 42.32 by 43.52 um die, which holds one
VDD and VSS pair on met4 and on met5 with the stock grid unchanged.
