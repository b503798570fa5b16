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

`make crossings` runs `signoff sim crossings/bandgap.toml BENCH --corner CORNER` for each bench
below at each crossing, one bench and one corner a run, and keeps every printed figure and row
verdict in `build/crossings/crossings.log`. Every run is made, and the target fails if any run
failed or missed a row. A whole pass takes about 12 minutes on one core, most of it in the release
bench at ss_low_hot.

| block | benches |
|---|---|
| core loop | function, loop, psrr, drift, line |
| start-up | startup, release |
| VBE buffer | testpad, buffer_loop |
| mode drivers and decoder | modes (including the disable delay), iddq |

The supply and mismatch benches and the 30-sample start-up row are left out: the specification
sets supply_current at tt alone, and the samples belong to the sign-off corners. Note that
`signoff sim` judges every row of a printed figure at the corner it runs, so vref_typical
(0.594 to 0.606 V, tt only in the specification) is also printed against each crossing. It is met
at all six.

## Results

Figures from `taskset -c 5-6 make crossings` on the schematics of commit f6581fb, each from
`signoff sim crossings/bandgap.toml BENCH --corner CORNER` with the bench and corner of its row
and column. "missed" is signoff's verdict on the row.

| row | bench.figure | limit | ff_low_hot | ss_high_cold | ff_high_cold | ss_low_hot | sf_low_cold | fs_low_cold |
|---|---|---|---|---|---|---|---|---|
| vref_corners | function.vref_v | 0.588 to 0.612 V | 0.59729 | 0.59915 | 0.59895 | 0.59742 | 0.59791 | 0.59961 |
| phase_margin | loop.phase_margin_deg | at least 45 deg | 66.951 | 52.692 | 54.779 | 65.924 | 51.752 | 56.23 |
| loop_operating_point | loop.vref_dc_v | 0.588 to 0.612 V | 0.59729 | 0.59915 | 0.59895 | 0.59742 | 0.59791 | 0.59962 |
| psrr | psrr.psrr_1k_db | at least 40 dB | 78.685 | 85.237 | 86.727 | 77.284 | 73.321 | 92.031 |
| psrr_operating_point | psrr.vref_dc_v | 0.588 to 0.612 V | 0.59729 | 0.59915 | 0.59895 | 0.59742 | 0.59791 | 0.59962 |
| drift | drift.drift_ppm | at most 80 ppm/C | 30.339 | 30.801 | 29.563 | 31.328 | 10122 (missed) | 32.264 |
| vg_leakage | drift.vg_leak_na | at most 1 nA | 0.0014794 | 0.00093244 | 0.0022336 | 0.00026066 | 0.0016624 | 0.00045099 |
| line | line.line_error_pct | at most 0.5 % | 0.0058427 | 0.0040558 | 0.0024877 | 0.0068289 | 0.0047329 | 0.0026183 |
| startup | startup.settle_us | at most 100 us | 24.841 | 19.983 | 19.614 | 26.761 | 30.036 | 26.118 |
| startup_release | release.release_pct | 65 to 90 % | 57.573 (missed) | 91.708 (missed) | 82.49 | 63.375 (missed) | 71.008 | 80.904 |
| test_pad | testpad.pad_error_mv | at most 3 mV | 0.1747 | 0.1327 | 0.171 | 0.1422 | 0.1942 | 0.1546 |
| buffer_phase_margin | buffer_loop.phase_margin_deg | at least 45 deg | 73.746 | 70.696 | 71.427 | 73.92 | 72.937 | 69.848 |
| modes_vref_normal | modes.vref_00_v | 0.588 to 0.612 V | 0.59729 | 0.59915 | 0.59895 | 0.59742 | 0.59791 | 0.59962 |
| modes_vref_test | modes.vref_01_v | 0.588 to 0.612 V | 0.59729 | 0.59915 | 0.59895 | 0.59742 | 0.59791 | 0.59962 |
| modes_vref_other_normal | modes.vref_11_v | 0.588 to 0.612 V | 0.59729 | 0.59915 | 0.59895 | 0.59742 | 0.59791 | 0.59962 |
| modes_recovery | modes.recovery_us | at most 100 us | 16.108 | 11.274 | 13.153 | 17.925 | 20.209 | 17.267 |
| modes_skew | modes.skew_excursion_pct | at most 1 % | 0.041719 | 0.038866 | 0.050268 | 0.028688 | 0.3358 | 0.15784 |
| modes_disable_delay | modes.disable_delay_ns | at least 100 ns | 389.99 | 206.5 | 162.44 | 527.74 | 365.92 | 372.57 |
| iddq (stretch) | iddq.iddq_na | at most 50 nA | 6.0604 | 0.15687 | 0.15849 | 0.63524 | 0.11386 | 0.1155 |

The start-up release misses its window at three crossings, and the drift sweep at sf_low_cold
hits a false operating point at 25 C. Both are open and have their own notes ("Start-up release
outside 65 to 90% at the crossings" and "False operating point in the drift sweep at sf, 1.4 V,
25 C"). Every other row is met at every crossing. The disable delay is shortest at ff_high_cold,
162 ns against its 100 ns floor.

The modes bench runs with a maximum step of 0.5 us. A single run of it at ff_high_cold with a
10 ns maximum step read a disable delay of 159.4 ns (162.4 ns at 0.5 us) and a recovery of
11.3 us (13.2 us), so the disable delay is good to about 2% at the bench's step.
