# Model bench on the stacked core

With the core mirrors and the uncascoded copy built as stacks of two devices, the model bench
stops at every corner with "found no device of the group output_mirror in the core"
(`signoff sim signoff/bandgap.toml model --corner tt --schematic -j 2`). The bench finds the output
mirror as a device on vg from vdd to po, and the copy as one from vdd to vnb, and in a stack no
single device joins those nets. The amplifier deck needs the whole stack, mid node included, to
hold the amplifier's output at the mirror's gate voltage.

Following each stack from its drain net up to vdd, with parallel fingers at each level, mends the
grouping. The bench then runs at tt and ss_cold, but at ff_hot one point of the transistor deck's
temperature sweep (75 C, at 1.8 V) converges with vref at -7.06e9 V, the false operating point of
res_xhigh_po, and the command stops with "the output's mean is -2.8251e+08 V". With the former
amplifier on the stacked core the supply sweep at ff_hot left the working point in the same way.
A nodeset of 1.2 V on vg removed it at all three corners, but on a copy with the amplifier load
fault the supply sweep then left the working point at tt and ss_cold (vref down to 0.21 V).
Nodesets of every stack's mid node (ma, mb, mo, mn and mc in the core, nd_mid and vg_mid in the
amplifier) at 60 mV below the deck's supply hold both the design and the faulted copy at all three
corners. The model's figures on the schematic core are then:

| corner | model_agreement (mV) | model_vref (V) |
|---|---|---|
| tt | 0.187 | 0.59946 |
| ss_cold | 0.112 | 0.59983 |
| ff_hot | 0.256 | 0.59905 |

With the amplifier load fault (a patch to the amplifier's schematic that drew Mout1 and Mout2 at 12 um; it was replaced by a patch to its layout, `tests/faults/amp_pair_finger.patch`, once the macro's decks simulated the amplifier's extraction) applied as well, the model fits
an offset of -6.54 mV and model_vref reads 0.5603 V at tt, 0.5608 V at ss_cold and 0.5598 V at
ff_hot, outside its window of 0.588 to 0.612 V at every corner.

Fix not yet made in `measure/model.py` and `measure/model_bench.py`. Until it is, the model rows
and the amplifier load fault, which the model_vref row catches, cannot be judged on the stacked
core.
