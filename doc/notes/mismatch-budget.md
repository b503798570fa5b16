# Mismatch budget of the output

`make mismatch-budget` offsets one device at a time by its own one-sigma mismatch on the nominal tt
models and prints each group's share of the output's sigma. The offsets come from the kit's matching
constants: the threshold for every MOS (10.89 mV um for pfet_01v8_lvt, 5.456 mV um for
nfet_01v8_lvt, 3.356 mV um for nfet_01v8 with the kit's geometry factor), the body of res_xhigh_po
(4.64% um), and the IS (0.216%) and BF (2.49%) draws of each pnp_05v5_W3p40L3p40. A threshold offset
is applied to the device's delvto, a pnp draw to its own model copy, and a resistor's body change to
one of its head resistors. The groups add as a root sum of squares, because every draw is
independent. The bench is `benches/mismatch_budget.toml`, which CI never runs.

Budget at tt on the schematic core, before the output filter capacitor, whose sizes are those of
the README's run (`make mismatch-budget`):

| group | devices | sigma (% of vref) | share of variance (%) |
|---|---|---|---|
| pair | Mina, Minb | 0.335 | 19.9 |
| load | Mload, Mout | 0.308 | 16.9 |
| core mirrors | Mmira, Mmirb, Mmiro | 0.559 | 55.5 |
| cascodes | Mcasa, Mcasb, Mcaso | 0.024 | 0.1 |
| bias copy | Mcopy, Mnb, Mcbp, Mcbn, Mtail1, Mtail2 | 0.024 | 0.1 |
| bipolars | Q1, Q2a to Q2h | 0.068 | 0.8 |
| resistors | Rptat, Rvbea, Rvbeb, Rout | 0.195 | 6.7 |
| root sum of squares | | 0.751 | |
| mismatch row, 30 samples | | 0.702 | |

The root sum of squares agrees with the 30-sample figure within the 13% that thirty samples allow.
The core mirrors dominate. A one-sigma offset of Mmirb moves the output by -0.45%, of Mmiro by
+0.29% and of Mmira by +0.16%, about -1.3, +0.8 and +0.5 times the device's own current error
(0.35% at gm/I = 9.2 /V). Branch b weighs most because its current error reaches the PTAT voltage
through both pnps. Of the resistors, Rptat (-0.13%) and Rout (+0.12%) count most. The pair and the
load reach the output through r_out / r_ptat, about 5.
