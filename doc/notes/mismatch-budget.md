# Mismatch budget of the output

`make mismatch-budget` offsets one device at a time by its own one-sigma mismatch on the nominal tt
models and prints each group's share of the output's sigma. The offsets come from the kit's matching
constants: the threshold for every MOS (10.89 mV um for pfet_01v8_lvt, 5.456 mV um for
nfet_01v8_lvt, 3.356 mV um for nfet_01v8 with the kit's geometry factor), the body of res_xhigh_po
(4.64% um), and the IS (0.216%) and BF (2.49%) draws of each pnp_05v5_W3p40L3p40. A threshold offset
is applied to the device's delvto, a pnp draw to its own model copy, and a resistor's body change to
one of its head resistors. Each device of a series stack is offset on its own. The groups add as a
root sum of squares, because every draw is independent. The bench is `benches/mismatch_budget.toml`,
which CI never runs.

Every run of the budget deck starts its transient with uic, as the mismatch bench does. The first
budget of the stacked design solved an operating point at each run, and 7 of its 46 runs settled
with vref near -6e9 V (the false operating point of res_xhigh_po in the design note "False operating
points of res_xhigh_po"), so the command stopped with "an output lies outside 0.3 to 0.9 V".

## Stacked design

The core mirrors, the uncascoded copy, the vc diode and the amplifier's load are stacks of two
L = 20 um devices, and the input pair is W = 200 um, L = 6.5 um, nf = 20. The budget was taken at
tt on the schematic core with the steps of `make mismatch-budget` run on the schematic, because the
drawn core still has single mirror devices:

```
signoff sim benches/mismatch_budget.toml mismatch_budget --corner tt --schematic -j 2
signoff sim signoff/bandgap.toml mismatch --corner tt --schematic -j 2
python3 -m measure budget-table build/signoff/mismatch_budget.sim.mismatch_budget/spec/mismatch_budget/tt/budget.txt --sampled build/signoff/bandgap.sim.mismatch/spec/values.csv
```

| group | devices | sigma, single devices (% of vref) | sigma, stacked (% of vref) | share of variance, stacked (%) |
|---|---|---|---|---|
| pair | Mina, Minb | 0.335 | 0.212 | 21.2 |
| load | Mload1/2, Mout1/2 | 0.308 | 0.161 | 12.2 |
| core mirrors | Mmira1/2, Mmirb1/2, Mmiro1/2 | 0.559 | 0.313 | 46.1 |
| cascodes | Mcasa, Mcasb, Mcaso | 0.024 | 0.006 | 0.0 |
| bias copy | Mcopy1/2, Mnb, Mcbp1/2, Mcbn, Mtail1, Mtail2 | 0.024 | 0.030 | 0.4 |
| bipolars | Q1, Q2a to Q2h | 0.068 | 0.068 | 2.2 |
| resistors | Rptat, Rvbea, Rvbeb, Rout | 0.195 | 0.195 | 17.9 |
| root sum of squares | | 0.751 | 0.460 | |
| mismatch row, 30 samples | | 0.702 | 0.394 | |

The single-device column is the budget of the README's sizes, taken before the output filter
capacitor was added. The root sum of squares of the stacked design lies 14% above its 30-sample
figure, about the 13% that thirty samples allow, and within 2% of the 300-sample figure of 0.454%
(design note "Mismatch stretch row").

In every stack the lower device, whose source is the mid node, moves the output about 2.2 times as
much as the device on vdd, because the channel charge is lowest near the drain. Mmirb2 moves the
output by -0.23% and Mmirb1 by -0.10%, Mmiro2 by +0.15% and Mmiro1 by +0.07%, Mmira2 by +0.08% and
Mmira1 by +0.04%. Branch b still weighs most, because its current error reaches the PTAT voltage
through both pnps. Of the others, Mina and Minb move the output by 0.15% each, Mout2 and Mload2 by
0.10%, Rptat by -0.13% and Rout by +0.12%. The pair and the load reach the output through
r_out / r_ptat, about 5.

## Wider input pair

With the input pair at W = 240 um, L = 6.5 um, nf = 24 and the core drawn with its stacks, `make
mismatch-budget` at commit a0cd9ce (budget on the schematic, sampled row on the extracted core)
gives:

| group | sigma (% of vref) | share of variance (%) |
|---|---|---|
| pair | 0.194 | 18.4 |
| load | 0.159 | 12.4 |
| core mirrors | 0.313 | 47.9 |
| cascodes | 0.006 | 0.0 |
| bias copy | 0.029 | 0.4 |
| bipolars | 0.068 | 2.3 |
| resistors | 0.195 | 18.6 |
| root sum of squares | 0.452 | |
| mismatch row, 30 samples, extracted core | 0.500 | |

The wider pair costs about 1 degree of the loop's phase margin (52.4 degrees at ss_cold and 51.2
degrees at sf_low_cold on the schematic core) and 1.7 dB of psrr at sf_low_cold (48.6 dB).

