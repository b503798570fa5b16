# Crossings of the specification's ranges

The macro is signed off at tt, ss_cold and ff_hot. The specification's ranges of process, supply
(1.4 to 1.98 V) and temperature (-20 to 100 C) also allow the crossings below, at which the
shortest bench of each block is run once, outside CI. The configuration `crossings/bandgap.toml`
includes `signoff/bandgap.toml`, so it has the same cells, library, benches and rows, and adds only
the corners. `signoff run signoff/bandgap.toml` never reads it.

| corner | process | vdd (V) | temp (C) | res and cap | why |
|---|---|---|---|---|---|
| ff_low_hot | ff | 1.4 | 100 | high | passives against transistors |
| ss_high_cold | ss | 1.98 | -20 | low | passives against transistors |
| ff_high_cold | ff | 1.98 | -20 | nominal | shortest disable delay |
| ss_low_hot | ss | 1.4 | 100 | nominal | slow and hot at the lowest supply |
| sf_low_cold | sf | 1.4 | -20 | nominal | skewed process, cold, lowest supply |
| fs_low_cold | fs | 1.4 | -20 | nominal | skewed process, cold, lowest supply |

## Running

`make crossings` runs `signoff sim crossings/bandgap.toml BENCH --corner CORNER --samples 0` for
each bench below at each crossing, one bench and one corner a run, and keeps every printed figure
and row verdict in `build/crossings/crossings.log`. It then runs the release and startup benches
over 30 mismatch samples at ss_high_cold, where the release sits nearest its upper limit, into the
same log. Every run is made, and the target fails if any run failed or missed a row.
`make crossings CROSSING_FLAGS=--schematic` makes every run on the schematic core. On the
extracted core a run takes 1 to 4 minutes (drift and release the longest), so a whole pass takes
a few hours on one core. On the schematic core a run of one corner takes 1 to 8 s and a
30-sample run about 20 s.

| block | benches |
|---|---|
| core loop | function, loop, psrr, drift, line |
| start-up | startup, peak, release |
| VBE buffer | testpad, buffer_loop |
| mode drivers and decoder | modes (including the disable delay), iddq |

The supply and mismatch benches are left out, because the specification sets supply_current at tt
alone. Note that `signoff sim` judges every row of a printed figure at the corner it runs, so
vref_typical (0.594 to 0.606 V, tt only in the specification) is also printed against each
crossing. It is met at all six.

## Results

Every figure except drift comes from the commands above, run with the core extracted and the
other blocks from their schematics, as in the README's CI run. The drift figures come from an
earlier pass on the schematic core, before the output filter capacitor, which a DC sweep does not
see. "missed" is signoff's verdict on the row.

| row | bench.figure | limit | ff_low_hot | ss_high_cold | ff_high_cold | ss_low_hot | sf_low_cold | fs_low_cold |
|---|---|---|---|---|---|---|---|---|
| vref_corners | function.vref_v | 0.588 to 0.612 V | 0.59717 | 0.59906 | 0.59886 | 0.59729 | 0.59782 | 0.59953 |
| phase_margin | loop.phase_margin_deg | at least 45 deg | 65.76 | 50.35 | 52.75 | 64.57 | 49.23 | 54.35 |
| loop_operating_point | loop.vref_dc_v | 0.588 to 0.612 V | 0.59717 | 0.59906 | 0.59886 | 0.59730 | 0.59782 | 0.59953 |
| psrr | psrr.psrr_1k_db | at least 40 dB | 76.57 | 83.60 | 84.19 | 75.91 | 73.56 | 85.42 |
| psrr_operating_point | psrr.vref_dc_v | 0.588 to 0.612 V | 0.59717 | 0.59906 | 0.59886 | 0.59730 | 0.59782 | 0.59953 |
| drift (schematic core) | drift.drift_ppm | at most 80 ppm/C | 30.339 | 30.801 | 29.563 | 31.328 | 10122 (missed) | 32.264 |
| vg_leakage (schematic core) | drift.vg_leak_na | at most 1 nA | 0.0014794 | 0.00093244 | 0.0022336 | 0.00026066 | 0.0016624 | 0.00045099 |
| line | line.line_error_pct | at most 0.5 % | 0.0058 | 0.0041 | 0.0025 | 0.0068 | 0.0047 | 0.0026 |
| startup (former start-up) | startup.settle_us | at most 100 us | 42.34 | 19.72 | 27.20 | 39.72 | 38.78 | 36.14 |
| startup_peak (former start-up) | peak.vref_peak_v | at most 0.66 V | 0.59716 | 0.59939 | 0.59886 | 0.59729 | 0.59782 | 0.59953 |
| startup_release (former start-up) | release.release_pct | 65 to 90 % | 61.35 (missed) | 94.42 (missed) | 85.67 | 66.98 | 75.82 | 85.36 |
| test_pad | testpad.pad_error_mv | at most 3 mV | 0.1772 | 0.1344 | 0.1742 | 0.1437 | 0.1962 | 0.1573 |
| buffer_phase_margin | buffer_loop.phase_margin_deg | at least 45 deg | 74.25 | 71.42 | 72.10 | 74.42 | 73.51 | 70.56 |
| modes_vref_normal | modes.vref_00_v | 0.588 to 0.612 V | 0.59717 | 0.59906 | 0.59886 | 0.59729 | 0.59782 | 0.59953 |
| modes_vref_test | modes.vref_01_v | 0.588 to 0.612 V | 0.59717 | 0.59906 | 0.59886 | 0.59730 | 0.59782 | 0.59953 |
| modes_vref_other_normal | modes.vref_11_v | 0.588 to 0.612 V | 0.59717 | 0.59906 | 0.59886 | 0.59730 | 0.59782 | 0.59953 |
| modes_recovery (former start-up) | modes.recovery_us | at most 100 us | 33.50 | 9.48 | 18.72 | 31.10 | 30.03 | 27.03 |
| modes_skew (former start-up) | modes.skew_excursion_pct | at most 1 % | 0.013 | 0.012 | 0.016 | 0.009 | 0.113 | 0.057 |
| modes_disable_delay (former start-up) | modes.disable_delay_ns | at least 100 ns | 390.8 | 212.9 | 162.0 | 506.3 | 351.5 | 391.7 |
| iddq (stretch, former start-up) | iddq.iddq_na | at most 50 nA | 6.127 | 0.163 | 0.159 | 0.634 | 0.118 | 0.110 |

With the former start-up the release missed its window at ff_low_hot and ss_high_cold, and the
drift sweep at sf_low_cold hit a false operating point at 25 C (design notes "Start-up release
outside 65 to 90% at the crossings" and "False operating point in the drift sweep at sf, 1.4 V,
25 C"). Every other row was met at every crossing. The disable delay is shortest at ff_high_cold,
162 ns against its 100 ns floor.

## Start-up rows with the present start-up

The start-up now copies the core current into its pull-up (design note "Start-up release outside
65 to 90% at the crossings"), and the core mirrors are stacks of two L = 20 um devices. The
extraction in build/layout is still of the former core, so these figures come from the schematic
core, with every other block from its schematic (`signoff sim crossings/bandgap.toml BENCH --corner
CORNER --samples 0 --schematic -j 2`; drift from `signoff/bandgap.toml` at the sign-off corners).

| row | bench.figure | limit | tt | ss_cold | ff_hot | ff_low_hot | ss_high_cold | ff_high_cold | ss_low_hot | sf_low_cold | fs_low_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| startup_release | release.release_pct | 65 to 90 % | 77.07 | 80.79 | 77.75 | 67.21 | 88.13 | 77.16 | 82.85 | 73.41 | 80.22 |
| startup | startup.settle_us | at most 100 us | 25.57 | 48.42 | 34.40 | 39.58 | 28.92 | 21.56 | 47.35 | 39.54 | 35.07 |
| startup_peak | peak.vref_peak_v | at most 0.66 V | 0.6010 | 0.5963 | 0.6159 | 0.5936 | 0.6208 | 0.5997 | 0.6031 | 0.5938 | 0.5960 |
| modes_recovery | modes.recovery_us | at most 100 us | 19.01 | 40.94 | 27.61 | 31.89 | 20.76 | 16.39 | 39.23 | 33.33 | 27.95 |
| modes_skew | modes.skew_excursion_pct | at most 1 % | 0.007 | 0.036 | 0.005 | 0.009 | 0.007 | 0.011 | 0.005 | 0.076 | 0.038 |
| modes_disable_delay | modes.disable_delay_ns | at least 100 ns | 253.2 | 434.5 | 249.9 | 399.2 | 203.9 | 158.5 | 514.2 | 359.2 | 367.5 |
| vref_corners | function.vref_v | 0.588 to 0.612 V | 0.59613 | 0.59633 | 0.59285 | 0.59330 | 0.59605 | 0.59578 | 0.59365 | 0.59380 | 0.59601 |
| iddq (stretch) | iddq.iddq_na | at most 50 nA | | | 4.023 | 3.809 | 0.150 | 0.152 | 0.573 | 0.110 | 0.111 |
| supply_current | supply.idd_ua | at most 10 uA | 6.972 | 6.015 | 8.161 | | | | | | |
| drift | drift.drift_ppm | at most 80 ppm/C | 37.67 | 36.48 | 38.43 | 38.19 | 37.97 | 38.69 | 36.12 | 30.06 | 43.32 |
| vg_leakage | drift.vg_leak_na | at most 1 nA | 0.0035 | 0.0020 | 0.0050 | 0.0036 | 0.0035 | 0.0047 | 0.0021 | 0.0040 | 0.0021 |

On the schematic core the function bench reads 0.5929 to 0.5936 V at ff_hot, ff_low_hot and
ss_low_hot, below the vref_typical window of 0.594 to 0.606 V, which the specification sets at tt
alone. The drift point at 25 C of sf_low_cold is not false on this netlist.

A whole pass of `make crossings CROSSING_FLAGS="--schematic -j 2"` took 3 min 16 s. Besides
vref_typical it missed one row: psrr at sf_low_cold reads 34.2 dB against at least 40 dB (73.6 dB on
the former extracted core). The former start-up on the same stacked schematic core reads the same
34.2 dB there, so the loss comes with the stacked core and not with the start-up. The other five
crossings read 61.0 to 65.6 dB.

Over 30 mismatch samples at ss_high_cold (`signoff sim crossings/bandgap.toml release --corner
ss_high_cold --samples 30 --schematic -j 2`, and the same for startup), the worst release share is
89.81% (86.80 to 89.81%, sigma 0.68%) and the worst settling time is 30.55 us (27.41 to 30.55 us).
At ff_low_hot the release reads 65.68 to 68.50% over the same samples. The startup_mismatch row
reads at most 34.24, 49.56 and 35.67 us at tt, ss_cold and ff_hot (`signoff sim
signoff/bandgap.toml startup --corner CORNER --schematic -j 2`).

The modes bench runs with a maximum step of 0.5 us. A single run of it at ff_high_cold with a
10 ns maximum step, on the schematic core, read a disable delay of 159.4 ns against 162.4 ns at
0.5 us, so the disable delay is good to about 2% at the bench's step.
