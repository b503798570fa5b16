# Supply rejection over mismatch at sf, 1.4 V, -20 C

`make crossings` on the drawn design ran psrr over 30 fixed-seed mismatch samples at sf_low_cold
(sf, 1.4 V, -20 C), where the amplifier's input device Mina has the least drain-source voltage
(design note "Amplifier headroom at sf, 1.4 V, -20 C"). Nominal, psrr at 1 kHz reads 48.9 dB. Over
the samples it spreads from 35.7 to 63.3 dB (sigma 7.6 dB): 13 of 30 samples fall under 45 dB and
3 under the specification's 40 dB (35.7, 38.7 and 39.6 dB). The same run on the schematics reads
39.0 to 62.0 dB (sigma 6.4 dB). The psrr row itself is signed off at tt, ss_cold and ff_hot, where
it reads 70.9 dB at worst; this crossing is outside the sign-off corners, but inside the
specification's ranges of process, supply and temperature.

Cause: the spread is as wide above the nominal figure as below it, so the supply reaches the
output through two paths that cancel in part, and mismatch sets how well. At sf_low_cold the loop
gain is 35 dB against 40 to 42 dB elsewhere, because Mina runs within a few VT of the triode edge
(0.114 V of drain-source voltage, the slow PMOS putting vg at 0.47 V), so the loop suppresses the
imbalance less.

Attempt 1, on the schematics (`signoff sim crossings/bandgap.toml psrr loop --corner sf_low_cold
--samples 30 --schematic`, 5 s a run), sizing alone:
- twice the tail current (four tail devices): the load mirror no longer matched the core's
  current density, the amplifier lost regulation and vref sat at 1.32 V;
- twice the tail current with the load mirror twice as wide: phase margin 30 to 35 degrees, and
  samples whose supply gain at 1 kHz rose above 0 dB (psrr down to -52.8 dB), not looked into;
- the pair at L = 10 um (W 240 um): psrr 41.7 to 58.5 dB, phase margin 46.6 to 49.8 degrees;
- the pair at L = 13 um: psrr 43.3 to 56.3 dB, phase margin 41.1 to 44.6 degrees, under the
  45-degree limit;
- twice the tail current, the load twice as wide and the pair at L = 10 um: psrr 44.3 to 58.3 dB,
  phase margin 21 to 26 degrees.

None holds every sample over 45 dB with the loop's margin kept, so sizing does not mend it.

Attempt 2, a probe on the schematics: an NMOS source follower (nfet_01v8_lvt, W 10 um, L 1 um,
drain on vdd) from the amplifier's output to vg, sunk by two or four tail-sized devices on vnb,
with the compensation capacitor moved to the amplifier's output. The loop lost regulation at tt
and ss_cold (vref 0.644 V at tt with va and vb 7 mV apart, and 0.036 V at ss_cold, from the
function bench's power-up) and at sf_low_cold (1.33 V from the psrr deck's operating point). The follower's body sits on vss while its source is at vg, about 1 V at tt,
so its threshold rises by the body effect, and the amplifier's output, a VGS above vg, leaves the
stacked load mirror too little drain-source voltage. A follower would need its own isolated well,
or a stage of another kind.

What is left is Mina's headroom by another route: mirror devices in the core that need less
source-gate voltage at the slow, cold corner (a wider or shorter mirror, which costs mismatch or
area), or an amplifier whose output stage does not put the input pair's drain on vg. Both change
the drawn layout and the loop, and are the next attempts. Until then the crossing's spread stands
as `psrr_mismatch_sf_low_cold` in `signoff/pending`.

## Attempt 3: an input pair of standard threshold

Mina's drain-source voltage is vg - va + VGS(Mina). vg is set by the core's mirrors and va by Q1,
so the one term the amplifier owns is its input pair's VGS: a device of higher threshold raises
the tail and Mina's source less, and leaves Mina more drain-source voltage. The pair moved from
nfet_01v8_lvt to nfet_01v8. Runs on the schematics at df36e58 with the amplifier's netlist edited
(`signoff sim crossings/bandgap.toml psrr loop --corner sf_low_cold --samples 30 --schematic`, and
the same benches at every crossing with `--samples 0`):

| pair | Cc | psrr, 30 samples at sf_low_cold (dB) | loop gain at sf_low_cold (dB) | worst phase margin, nominal (deg) | power-up peak at ff_hot, peak bench (V) |
|---|---|---|---|---|---|
| lvt, W 240, as drawn before | 10.8 pF | 39.1 to 62.1 | 34.9 | 55.2 (sf_low_cold) | 0.6391 |
| standard, W 240 | 10.8 pF | 60.5 to 78.6 | 43.3 | 57.2 (sf_low_cold) | 0.6648 (startup bench) |
| standard, W 240 | 3.6 pF | 60.5 to 78.3 | | 49.7 (sf_low_cold) | 0.6521 |
| standard, W 160 | 5.4 pF | 62.0 to 87.8 | | 56.7 (sf_low_cold) | 0.6516 |
| standard, W 160 | 3.6 pF | 62.0 to 87.7 | 43.5 | 54.8 (sf_low_cold) | 0.6468 |

The pair of standard threshold mends the supply rejection: Mina's drain-source voltage at sf, 1.4
V, -20 C rises from 0.114 to 0.223 V, the loop gain there from 34.9 to 43.5 dB, and the worst of
the 30 samples from 39.1 to 62.0 dB. It costs power-up peak at ff_hot: the pair turns on later
as va rises after the kick, so the amplifier takes vg back later and the branch current
overshoots further (0.6648 V against 0.6391 V). A smaller compensation capacitor lets the
amplifier slew vg back sooner; the phase margin hardly depends on it, because the second pole of
the loop is the pair's gate load on va and vb, so the pair was also narrowed from W 240 to W 160
um (1040 um2), which gives that margin back. The narrower pair does not cost mismatch: over 150
fixed-seed samples at tt on the schematics (`signoff sim signoff/bandgap.toml mismatch --corner tt
--samples 150 --schematic`) sigma over mean reads 0.4328% with the former pair, 0.4228% with the
standard pair at W 240 and 0.4323% at W 160; the 30-sample row moves more than that between draws.

Kept: the pair of standard threshold, W 160 um, L 6.5 um, and Cc of 3.6 pF (two 30 by 30 um MIM
units). The amplifier was redrawn (`layout/bandgap_amp.tcl`, 98.96 by 92.76 um) and passes its own
sign-off, its offset row reading 0.022 to 0.052 mV (`signoff run signoff/bandgap_amp.toml`).

On the drawn design with every block extracted, `make crossings` at bf5ea06 and a run of the psrr
deck alone after it (design note on the crossings) read 57.98 to 84.93 dB over the 30 samples at
sf_low_cold, and 70.97 dB nominal; no sample falls under 45 dB, and the item has left
`signoff/pending`. The psrr row at tt, ss_cold and ff_hot reads 89.1, 78.2 and 79.2 dB in the CI
run at 5e33b68.
