# The libs.tech/ngspice model set finds no model for wide multi-finger devices

The first `make drift-tc` run stopped with "could not find a valid modelname" on the VBE buffer's
tail device (W = 120 um, nf = 30). The kit's libs.tech/ngspice set hands the whole width to the
binned model, and no bin is that wide; the sign-off set bins by the width of one finger. The
xschem netlists also came out with their .subckt lines commented, as xschem writes a top-level
schematic, so plain ngspice found no subcircuits.

Fix: the Makefile netlists with `set top_is_subckt 1`, and `scripts/drift_tc.py` rewrites each
multi-finger MOS in its own copies of the netlists as nf copies of one finger (W / nf, m = nf).
The estimate then runs at every corner.
