# Start-up release threshold from VBE alone

A release threshold set by a pnp's VBE, compared against the voltage of the sense resistor, was
considered so that the release would follow the dead zone that VBE1 sets. The sense node sits near
0.65 V at nominal current at every corner, because Rsense tracks r_vbe, so the release share is
the threshold over that voltage, and the 65 to 90% window needs a threshold between 0.44 and
0.60 V at every corner.

An operating point of single devices at 20 nA (corner files that `signoff sim` writes, no
start-up file) reads:

| corner | pnp_05v5_W3p40L3p40 VBE (V) | nfet_01v8 W 1, L 1 VGS (V) |
|---|---|---|
| tt | 0.577 | 0.475 |
| ss_cold | 0.685 | 0.543 |
| ff_hot | 0.402 | 0.384 |
| ff_low_hot | 0.413 | 0.384 |
| ss_high_cold | 0.678 | 0.543 |
| ff_high_cold | 0.681 | 0.500 |
| ss_low_hot | 0.408 | 0.428 |
| sf_low_cold | 0.679 | 0.486 |
| fs_low_cold | 0.682 | 0.557 |

VBE spans 0.28 V over -20 to 100 C, against a window 0.17 V wide, so a VBE threshold alone would
release near 100% cold and near 60% hot. The NMOS threshold spans 0.17 V, and with an ideal 20 nA
pull-up in place of the six-device stack the release bench read 63.4% (ff_hot) to 92.4%
(ss_cold), so a supply-independent pull-up alone does not close the window either.

The pnp was kept only as a shunt on the sense node, where it conducts at the hot corners alone
(design of the release in "Start-up release outside 65 to 90% at the crossings").
