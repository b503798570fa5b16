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
and row verdict in `build/crossings/crossings.log`. Every run is made, and the target fails if any
run failed or missed a row. No mismatch samples are drawn, because the sample rows belong to the
sign-off corners. On the extracted core a run takes 1 to 4 minutes (drift and release the
longest), so a whole pass takes a few hours on one core.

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
| startup | startup.settle_us | at most 100 us | 42.34 | 19.72 | 27.20 | 39.72 | 38.78 | 36.14 |
| startup_peak | peak.vref_peak_v | at most 0.66 V | 0.59716 | 0.59939 | 0.59886 | 0.59729 | 0.59782 | 0.59953 |
| startup_release | release.release_pct | 65 to 90 % | 61.35 (missed) | 94.42 (missed) | 85.67 | 66.98 | 75.82 | 85.36 |
| test_pad | testpad.pad_error_mv | at most 3 mV | 0.1772 | 0.1344 | 0.1742 | 0.1437 | 0.1962 | 0.1573 |
| buffer_phase_margin | buffer_loop.phase_margin_deg | at least 45 deg | 74.25 | 71.42 | 72.10 | 74.42 | 73.51 | 70.56 |
| modes_vref_normal | modes.vref_00_v | 0.588 to 0.612 V | 0.59717 | 0.59906 | 0.59886 | 0.59729 | 0.59782 | 0.59953 |
| modes_vref_test | modes.vref_01_v | 0.588 to 0.612 V | 0.59717 | 0.59906 | 0.59886 | 0.59730 | 0.59782 | 0.59953 |
| modes_vref_other_normal | modes.vref_11_v | 0.588 to 0.612 V | 0.59717 | 0.59906 | 0.59886 | 0.59730 | 0.59782 | 0.59953 |
| modes_recovery | modes.recovery_us | at most 100 us | 33.50 | 9.48 | 18.72 | 31.10 | 30.03 | 27.03 |
| modes_skew | modes.skew_excursion_pct | at most 1 % | 0.013 | 0.012 | 0.016 | 0.009 | 0.113 | 0.057 |
| modes_disable_delay | modes.disable_delay_ns | at least 100 ns | 390.8 | 212.9 | 162.0 | 506.3 | 351.5 | 391.7 |
| iddq (stretch) | iddq.iddq_na | at most 50 nA | 6.127 | 0.163 | 0.159 | 0.634 | 0.118 | 0.110 |

The start-up release misses its window at ff_low_hot and ss_high_cold, and the drift sweep at
sf_low_cold hits a false operating point at 25 C. Both are open and have their own notes
("Start-up release outside 65 to 90% at the crossings" and "False operating point in the drift
sweep at sf, 1.4 V, 25 C"). Every other row is met at every crossing. The disable delay is
shortest at ff_high_cold, 162 ns against its 100 ns floor.

The modes bench runs with a maximum step of 0.5 us. A single run of it at ff_high_cold with a
10 ns maximum step, on the schematic core, read a disable delay of 159.4 ns against 162.4 ns at
0.5 us, so the disable delay is good to about 2% at the bench's step.
