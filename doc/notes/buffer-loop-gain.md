# VBE buffer loop gain short of 66 dB

The first folded-cascode cut gave 66.1, 62.9 and 64.4 dB of loop gain at tt, ss_cold and ff_hot.
Its output resistance was only about 10 MOhm, limited on the PMOS side: the L = 1 um lvt cascodes
had little intrinsic gain at low source-drain voltage, the fold node was loaded by the input pair's
output resistance (about 0.3 MOhm), and the PMOS sources ran close to triode.

Fix: lvt cascodes on the input drains, PMOS cascodes of 40/4 um, PMOS sources of 240/12 um, and the
PMOS cascode bias diode lengthened to L = 8 um. The loop gain is now 69 to 71 dB.
