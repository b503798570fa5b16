# Decoder ports lost in signoff's extraction of the routed GDS

With the flow's `6_final.gds` as the decoder's layout, signoff's match reported "16 nets in the
layout, 12 in the schematic", each of the four signal ports lacking its gates. The flow draws a
port's last 0.34 um at the die edge only as a pin shape (metal3, datatype 16) and puts the label
there, and signoff extracts a flattened copy that keeps the drawing layers, so the labels stood off
metal. Magic's own extraction of the same GDS, read hierarchically, found every port.

Fix: `scripts/decoder_gds.py` writes `build/layout/mode_decoder.gds`, a copy of the routed GDS with
each pin shape also drawn on its metal, which is the metal that the macro's top level will join.
signoff then matches the decoder and the decks simulate its extraction.
