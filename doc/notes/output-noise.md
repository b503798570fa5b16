# Output noise

The converters that buffer vref see its noise. In the Banba core, each pnp's base-current flicker
noise flows against the emitter's own 1/gm, so it appears as VBE noise of about i_n VT / IC. The loop
holds va equal to vb, which puts the difference of the two VBE noises across r_ptat, and the mirror
carries it to vref with the gain r_out / r_ptat = 5 (50 units over 10). The amplifier's input noise
takes the same path. The kit's pnp_05v5 model has a flicker term of kf IB^af / f for each device
(kf 4.94e-11, af 1.30), with no area term. The VBE noise of one device therefore falls only as
IC^-0.35, and as n^-0.15 when a fixed current is shared among n devices.

The bench `benches/noise.sp` runs `.noise` at vref from 0.1 Hz to 1 MHz in normal mode, with the
loads, nodesets and operating-point check of the psrr deck. It selects the sparse solver, because
ngspice refuses `.noise` under the KLU solver that the configuration sets. Each band is integrated
by a noise analysis of its own, and the spot figure comes from a one-point analysis at 1 kHz. The
spectrum is written to `noise.txt`, and `scripts/datasheet_plots.py` draws it at the three corners.

| row | figure | limit |
|---|---|---|
| noise_operating_point | noise.vref_dc_v (V) | 0.588 to 0.612 |
| noise_spot | noise.noise_1k_nv (nV/rtHz) | none (stretch) |
| noise_low_frequency | noise.noise_lf_uv, 0.1 to 10 Hz (uV rms) | none (stretch) |
| noise_band | noise.noise_band_uv, 10 Hz to 100 kHz (uV rms) | none (stretch) |

The specification sets no noise limit, so the three noise rows are printed without one.

## Figures

From `signoff sim signoff/bandgap.toml noise --corner tt` and `signoff sim signoff/bandgap.toml
noise --corner ss_cold,ff_hot` at commit f782624, every block simulated from its extraction. The
bodies of res_xhigh_po make no noise in these figures (next section).

| corner | vref at the operating point (V) | 1 kHz (nV/rtHz) | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|
| tt | 0.60159 | 1116 | 65.6 | 123.7 |
| ss_cold | 0.60143 | 1113 | 66.5 | 117.1 |
| ff_hot | 0.59925 | 1106 | 62.1 | 129.2 |

The run at tt took 112 s of wall time, and the ss_cold and ff_hot runs together 66 s. At tt each of
the five operating points (the check and one for each noise analysis) falls back to gmin stepping
under the sparse solver. The density follows 1/f from 0.1 Hz (96 uV/rtHz at tt) to about 1 kHz,
flattens above it (0.55 uV/rtHz at 10 kHz), and falls past 50 kHz to 70 nV/rtHz at 100 kHz. Noise above 100 kHz adds almost nothing (124.5 uV rms from 10 Hz to 1 MHz at
tt).

## Resistor bodies

signoff's model set makes the body of res_xhigh_po a resistor whose value depends on its own
voltage, and ngspice gives such a resistor no thermal noise, so only the two heads of each unit make
noise. `scripts/noise_budget.py` (`make noise-budget CORNER=...`) runs the bench's deck from its run
folder twice, first as signed off and then with the kit's resistor models edited so that the body
is a plain resistor of its nominal value. The voltage terms of the body move it by less than 0.1%
at the operating point, and vref moves by 0.03 to 0.07 mV. The figures below come from that script
at commit b5cb690 on copies of the three run folders above.

| corner | bodies alone, 1 kHz (nV/rtHz) | bodies alone, 0.1 to 10 Hz (uV rms) | bodies alone, 10 Hz to 100 kHz (uV rms) | total at 1 kHz with bodies | total 0.1 to 10 Hz with bodies | total 10 Hz to 100 kHz with bodies |
|---|---|---|---|---|---|---|
| tt | 214 | 0.68 | 35.4 | 1137 | 65.6 | 128.7 |
| ss_cold | 211 | 0.66 | 32.7 | 1133 | 66.5 | 121.6 |
| ff_hot | 221 | 0.69 | 37.2 | 1128 | 62.1 | 134.5 |

Counted once, the bodies add about 2% to the 1 kHz density, nothing measurable from 0.1 to 10 Hz,
and about 4% (5 uV rms) from 10 Hz to 100 kHz.

## Dominant devices

Shares of the output noise power at tt with the bodies counted, from the same script. Extraction
names the devices anonymously, so the script groups them by kind and nets. The names below are
those of the schematic.

| devices | 1 kHz | 0.1 to 10 Hz | 10 Hz to 100 kHz |
|---|---|---|---|
| Q1, the unit pnp | 47.4% | 64.7% | 29.3% |
| Q2a to Q2h, the array of eight | 24.0% | 32.4% | 15.2% |
| Mina and Minb, the amplifier's input pair | 17.2% | 2.6% | 28.2% |
| res_xhigh_po bodies of the core | 3.6% | 0.0% | 7.6% |
| Mmirb1 and Mmirb2, mirror of branch b | 3.7% | 0.1% | 7.5% |
| Mmiro1, mirror of the output branch | 1.0% | 0.0% | 2.0% |
| Mnb, the vnb diode | 0.1% | 0.0% | 2.5% |

The pnps' share is base-current flicker noise, over 90% of it in every band and all of it from 0.1
to 10 Hz. Q1 carries the same
current as the eight Q2 devices together, and its noise power is twice theirs, as n^-0.3 with n = 8
predicts. The input pair's noise at 1 kHz is two thirds thermal, because its tail (Mtail1 and
Mtail2, W = 1 um, L = 4 um) gives it little current. The other two corners rank the devices the
same way. At ff_hot the pair rises to 23% of the power at 1 kHz and at ss_cold it falls to 14%.

## Lowering the noise

Each change below was made by hand in the schematic netlist of a run folder of `signoff sim
signoff/bandgap.toml noise --corner tt --schematic` at commit f782624, and run through
`scripts/noise_budget.py`. The figures count the bodies. None of these runs checked drift, the loop
or the start-up.

| change | vref (V) | 1 kHz (nV/rtHz) | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) | cost |
|---|---|---|---|---|---|
| as drawn | 0.6016 | 1134 | 65.4 | 129.6 | |
| Q1 as 4 units and Q2 as 32 | 0.5843 | 1018 | 55.8 | 121.7 | 27 more pnps, and r_out retuned for the lower VBE |
| emitter ratio 1:24, r_ptat 15.3 units | 0.6019 | 774 | 42.8 | 98.0 | 16 more pnps and about 5 more r_ptat units |
| every core resistor halved, twice the current | 0.6103 | 875 | 51.1 | 112.0 | 14.3 uA from the supply, over the 10 uA limit |

A larger emitter ratio is the strongest of these measures. It raises VT ln N, so r_ptat grows and the
gain from the pnps and from the input pair to vref falls by ln 8 / ln 24 = 0.65. Splitting the pnps
into more devices gains only n^-0.15 in amplitude (halving the flicker noise would take about 100
times as many devices). More current gains I^-0.35, and the supply limit leaves no room for it.

A filter after vref helps only the 10 Hz to 100 kHz figure. With one more pole applied to the tt
spectrum (bodies left out), that figure falls from 123.7 to 69 uV rms with the pole at 1 kHz and to
47 uV rms at 100 Hz. The 0.1 to 10 Hz figure does not move until the pole is below 10 Hz (63 uV rms
at 10 Hz). A pole at 100 Hz needs an RC of 1.6 ms, for example 10 MOhm of res_xhigh_po and 160 pF of
MIM, which is about 0.08 mm2 at 2 fF/um2 and more than twice the core's area. Its own kT/C noise is
5 uV rms.

The input pair's thermal noise would fall with more tail current. The design note "Supply rejection
over mismatch at sf, 1.4 V, -20 C" records that twice the tail current left the loop out of
regulation with the present load mirror, so this measure goes with a change of the amplifier.
