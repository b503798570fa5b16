# Operating points of the macro slowed by the extracted amplifier

With every block simulated from its extraction, operating points of the macro fell to gmin and
source stepping at most temperatures. The drift deck took 1223 s at tt and 1446 s at ss_cold, the
model bench's supply sweep stopped on a false point, and the spec check of `signoff run
signoff/bandgap.toml` took 1615 s of wall time on 8 cores, against about 730 s with the core alone
extracted. Three operating points of the whole macro, at -20, 50 and 100 C, took 58 s with every
block extracted, 28 s with the amplifier on its schematic and 1.3 s with every block on its
schematic (a deck of three `op` lines, `signoff sim` at tt). The extracted amplifier is the same
circuit as its schematic, finger for finger, and its LVS matches; the difference is numerical.

Tried and not kept:
- `.option rshunt=1e12` in the drift deck: three points fell off the working point and were
  solved again from transients, and the run still took 20 min.
- A continuation sweep (`dc temp -20 100 1`) ahead of the checked points: its first point fell
  to an overflow in res_xhigh_po's model at -20 C.

The amplifier is drawn and signed off on its own (`signoff/bandgap_amp.toml`), and the macro's
decks simulate it from its schematic, which `signoff/pending` lists.

With the amplifier on its schematic, the drift deck still voided its runs in a CI run at 8ea79ee:
a Newton step of some points strayed far enough to overflow res_xhigh_po's model, which ngspice
reports as an error. Nodesets on the stacks' mid nodes, the mirror gates and the released
start-ups, as the model bench has, removed it: the deck then took about 9 minutes a corner and
solved no point again (29.7, 30.9 and 28.7 ppm/C at tt, ss_cold and ff_hot at 4dce3f7).
