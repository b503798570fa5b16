# Start-up pull-up drew 0.54 uA

A single pfet_01v8 of W = 0.42 um, L = 20 um as the start-up's weak pull-up drew 0.54 uA once the
threshold device had released the kick, against a budget of 0.3 uA for the whole start-up.

The first fix was six such devices in series, which drew 89 nA at tt, 23 nA at ss_cold and 135 nA
at ff_hot (operating point of the release deck with a 0 V probe in series with the stack). That
current followed the supply, which spread the release point (design note "Start-up release outside
65 to 90% at the crossings"), and the device fails BSIM4's parameter check at ss, -20 C (design note
"BSIM4 parameter check of the start-up at ss, -20 C").

The pull-up is now a copy of the core current, Mup1 and Mup2 (pfet_01v8_lvt, W 2, L 20, in series,
gates on vg), bounded by Mlim1 and Mlim2 (pfet_01v8, W 1, L 20, gates on vss). After the release it
carries half the replica current. A DC trickle beside it was tried to arm the kick from the zero
state: twelve pfet_01v8 of W 1, L 20 in series, gates on the sense node, raised the release by about
10 points at tt and to 98.9% at ss_high_cold, because they again follow the supply. The kick is
armed by Ckick instead, which draws no static current. Ckick alone then failed to restart the core
promptly after a brownout at sf_low_cold (design note "Start-up after a brownout at sf, 1.4 V,
-20 C"), so a smaller trickle stands beside the copy after all: six pfet_01v8 of W 0.42, L 16 in
series with their gates on vss (Mtr1 to Mtr6), with Rsense lengthened to bring the release back
into its window.

Static current of the start-up after power-up, before the trickle was added (replica and pull-up,
average over 200 to 250 us of the function deck at each corner, schematic core). With the trickle
the macro's supply current at tt reads 6.97 uA on the extracted core against 6.90 uA without it
(supply bench):

| corner | replica (nA) | pull-up (nA) | total (uA) |
|---|---|---|---|
| tt | 176 | 90 | 0.27 |
| ss_cold | 151 | 49 | 0.20 |
| ff_hot | 207 | 108 | 0.31 |
