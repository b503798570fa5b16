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

`make crossings` runs `signoff sim crossings/bandgap.toml BENCHES --corner CROSSINGS --samples 0`
once, over every bench below and every crossing, and keeps every printed figure and row verdict
in `build/crossings/crossings.log`. It then runs the release, the power-up peak and psrr over 30
mismatch samples at ss_high_cold, where the release sits nearest its upper limit and the peak is
highest, and the peak and psrr over 30 samples at sf_low_cold, where the amplifier's input device
is nearest triode, into the same log. Every run is made, and the target fails if any run failed or
missed a row. `make crossings CROSSING_FLAGS=--schematic` makes every run on the schematics. With
every block but the amplifier extracted, the whole pass took 50 min on 8 cores; on the schematics
a run of one corner takes 1 to 8 s and a 30-sample run about 5 to 20 s.

| block | benches |
|---|---|
| core loop | function, loop, psrr, drift, vg_leakage, line |
| start-up | startup, peak, release |
| VBE buffer | testpad, buffer_loop |
| mode drivers and decoder | modes (including the disable delay), iddq |

The supply and mismatch benches are left out, because the specification sets supply_current at tt
alone. Note that `signoff sim` judges every row of a printed figure at the corner it runs, so
vref_typical (0.594 to 0.606 V, tt only in the specification) is also printed against each
crossing. It is met at every crossing.

## With every block drawn

`make crossings` makes its runs in one call of `signoff sim` over every bench and every crossing,
then its mismatch runs, and has the crossing sf_high_cold (sf, 1.98 V, -20 C, res and cap low),
where the release sits latest. It ran at commit ceb5cd5 (50 min of wall time on 8 cores), with
every block but the amplifier simulated from its extraction, as in sign-off, and with the core's
resistors still in 4 um units; the section below has the run on the core in 10 um units. Two of its runs
failed, and were made again after their decks were mended:
- the loop deck at ss_low_hot and sf_low_cold: its first Newton steps overflowed res_xhigh_po's
  model. With the drift deck's nodesets (commit 9b6499e) both met their rows (`signoff sim
  crossings/bandgap.toml loop buffer_loop --corner ss_low_hot,sf_low_cold`); the loop and buffer
  loop at tt, ss_cold and ff_hot read as before to the digits printed;
- 3 of the 30 psrr samples at ss_high_cold, for the same reason. With the same nodesets in the
  psrr deck (commit 2783f51) every sample ran (`signoff sim crossings/bandgap.toml psrr --corner
  ss_high_cold,sf_low_cold --samples 30`); sf_low_cold read as in the first run, and psrr at tt,
  ss_cold and ff_hot as before.

Every row is met at every crossing, nominal:

| row | bench.figure | limit | ff_low_hot | ss_high_cold | ff_high_cold | ss_low_hot | sf_low_cold | fs_low_cold | sf_high_cold |
|---|---|---|---|---|---|---|---|---|---|
| vref_corners | function.vref_v | 0.588 to 0.612 V | 0.59718 | 0.59899 | 0.59879 | 0.59733 | 0.59764 | 0.59945 | 0.59754 |
| phase_margin | loop.phase_margin_deg | at least 45 deg | 66.57 | 55.25 | 56.75 | 65.66 | 53.49 | 57.89 | 54.67 |
| loop_operating_point | loop.vref_dc_v | 0.588 to 0.612 V | 0.59718 | 0.59899 | 0.59879 | 0.59733 | 0.59764 | 0.59945 | 0.59754 |
| psrr | psrr.psrr_1k_db | at least 40 dB | 72.32 | 85.51 | 85.99 | 71.58 | 48.94 | 76.62 | 85.29 |
| psrr_operating_point | psrr.vref_dc_v | 0.588 to 0.612 V | 0.59718 | 0.59899 | 0.59879 | 0.59733 | 0.59764 | 0.59945 | 0.59754 |
| drift | drift.drift_ppm | at most 80 ppm/C | 29.74 | 29.94 | 29.15 | 30.39 | 27.18 | 31.23 | 26.99 |
| points solved again | drift.retried_points |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| vg_leakage (at 100 C) | vg_leakage.vg_leak_na | at most 1 nA | 0.0039 | 0.0061 | 0.0051 | 0.0025 | 0.0043 | 0.0027 | 0.0061 |
| line | line.line_error_pct | at most 0.5 % | 0.0044 | 0.0086 | 0.0032 | 0.0056 | 0.0222 | 0.0030 | 0.0372 |
| startup | startup.settle_us | at most 100 us | 53.41 | 23.19 | 33.35 | 43.55 | 47.92 | 46.89 | 25.72 |
| startup_level | startup.vref_up_v | 0.588 to 0.612 V | 0.59717 | 0.59899 | 0.59879 | 0.59733 | 0.59764 | 0.59945 | 0.59754 |
| startup_return_level | startup.vref_final_v | 0.588 to 0.612 V | 0.59685 | 0.59899 | 0.59876 | 0.59728 | 0.59748 | 0.59941 | 0.59754 |
| startup_return | startup.return_settle_us | at most 100 us | 46.47 | 26.07 | 34.14 | 39.68 | 47.47 | 37.54 | 26.49 |
| startup_peak | peak.vref_peak_v | at most 0.66 V | 0.5970 | 0.6482 | 0.6008 | 0.5974 | 0.5976 | 0.5994 | 0.6407 |
| startup bench peak | startup.vref_peak_v | at most 0.66 V | 0.5972 | 0.6396 | 0.5988 | 0.5974 | 0.5976 | 0.5995 | 0.6371 |
| startup_release | release.release_pct | 65 to 90 % | 67.67 | 87.28 | 76.36 | 86.94 | 71.99 | 79.47 | 78.42 |
| test_pad | testpad.pad_error_mv | at most 3 mV | 0.1774 | 0.1494 | 0.1710 | 0.1590 | 0.1843 | 0.1857 | 0.1475 |
| buffer_phase_margin | buffer_loop.phase_margin_deg | at least 45 deg | 75.16 | 74.05 | 73.46 | 76.11 | 74.35 | 73.80 | 73.80 |
| buffer_loop_pad | buffer_loop.pad_offset_mv | at most 3 mV | 0.1774 | 0.1494 | 0.1710 | 0.1590 | 0.1843 | 0.1857 | 0.1475 |
| modes_vref_normal | modes.vref_00_v | 0.588 to 0.612 V | 0.59717 | 0.59899 | 0.59879 | 0.59733 | 0.59764 | 0.59945 | 0.59754 |
| modes_vref_test | modes.vref_01_v | 0.588 to 0.612 V | 0.59718 | 0.59899 | 0.59879 | 0.59733 | 0.59764 | 0.59945 | 0.59754 |
| modes_vref_other_normal | modes.vref_11_v | 0.588 to 0.612 V | 0.59718 | 0.59900 | 0.59879 | 0.59733 | 0.59765 | 0.59946 | 0.59755 |
| modes_recovery | modes.recovery_us | at most 100 us | 46.95 | 23.31 | 29.98 | 38.96 | 43.70 | 41.87 | 23.59 |
| modes_skew | modes.skew_excursion_pct | at most 1 % | 0.075 | 0.149 | 0.194 | 0.001 | 0.002 | 0.001 | 0.221 |
| modes_test_excursion | modes.test_excursion_pct | at most 1 % | 0.437 | 0.669 | 0.544 | 0.559 | 0.587 | 0.576 | 0.585 |
| modes_disable_delay | modes.disable_delay_ns | at least 100 ns | 419.8 | 240.6 | 168.3 | 587.6 | 395.0 | 383.1 | 201.3 |
| iddq (stretch) | iddq.iddq_na | at most 50 nA | 6.038 | 0.759 | 0.779 | 2.488 | 0.533 | 0.701 | 0.667 |

The phase margins at ss_low_hot and sf_low_cold come from the second run named above, the rest
from the first. vg_leakage runs at 100 C at every crossing, as its row asks.

Over 30 fixed-seed mismatch samples:

| crossing | bench.figure | limit | least | greatest | sigma |
|---|---|---|---|---|---|
| ss_high_cold | release.release_pct | 65 to 90 % | 86.16 | 89.13 | 0.73 |
| ss_high_cold | peak.vref_peak_v | at most 0.66 V | 0.6415 | 0.6582 | 0.0045 |
| ss_high_cold | psrr.psrr_1k_db | at least 40 dB | 78.40 | 92.20 | 3.68 |
| sf_low_cold | peak.vref_peak_v | at most 0.66 V | 0.5889 | 0.6062 | 0.0036 |
| sf_low_cold | psrr.psrr_1k_db | at least 40 dB | **35.74** | 63.33 | 7.60 |

The release stays inside its window in every sample at ss_high_cold, 0.87 points under its top.
The power-up peak from a 1 us ramp reaches 0.6582 V there, 1.8 mV under the limit. psrr at
sf_low_cold is not met: 13 of the 30 samples fall under 45 dB and 3 under the specification's 40
dB. The design note "Supply rejection over mismatch at sf, 1.4 V, -20 C" gives its cause and the
first attempt, and `signoff/pending` lists it as `psrr_mismatch_sf_low_cold`.

## With the core in 10 um units

`make crossings` ran again at commit 3c10017, with the core's resistors in 10 um units (30 min of
wall time on 8 cores). Every run ran, and every row is met at every crossing, nominal:

| row | bench.figure | limit | ff_low_hot | ss_high_cold | ff_high_cold | ss_low_hot | sf_low_cold | fs_low_cold | sf_high_cold |
|---|---|---|---|---|---|---|---|---|---|
| vref_corners | function.vref_v | 0.588 to 0.612 V | 0.60005 | 0.60099 | 0.60078 | 0.60020 | 0.59964 | 0.60145 | 0.59954 |
| phase_margin | loop.phase_margin_deg | at least 45 deg | 67.06 | 56.21 | 57.67 | 66.17 | 54.51 | 58.74 | 55.67 |
| loop_operating_point | loop.vref_dc_v | 0.588 to 0.612 V | 0.60005 | 0.60099 | 0.60078 | 0.60020 | 0.59964 | 0.60145 | 0.59954 |
| psrr | psrr.psrr_1k_db | at least 40 dB | 72.19 | 85.47 | 86.01 | 71.46 | 48.65 | 76.49 | 85.28 |
| psrr_operating_point | psrr.vref_dc_v | 0.588 to 0.612 V | 0.60005 | 0.60099 | 0.60078 | 0.60020 | 0.59964 | 0.60145 | 0.59954 |
| drift | drift.drift_ppm | at most 80 ppm/C | 21.53 | 21.70 | 21.01 | 22.09 | 19.44 | 22.78 | 19.19 |
| points solved again | drift.retried_points |  | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| vg_leakage (at 100 C) | vg_leakage.vg_leak_na | at most 1 nA | 0.0039 | 0.0057 | 0.0051 | 0.0025 | 0.0043 | 0.0027 | 0.0060 |
| line | line.line_error_pct | at most 0.5 % | 0.0044 | 0.0088 | 0.0032 | 0.0057 | 0.0227 | 0.0030 | 0.0382 |
| startup | startup.settle_us | at most 100 us | 53.01 | 27.15 | 34.45 | 43.07 | 49.09 | 47.22 | 26.93 |
| startup_level | startup.vref_up_v | 0.588 to 0.612 V | 0.60004 | 0.60099 | 0.60078 | 0.60020 | 0.59963 | 0.60145 | 0.59955 |
| startup_return_level | startup.vref_final_v | 0.588 to 0.612 V | 0.59975 | 0.60099 | 0.60076 | 0.60017 | 0.59947 | 0.60141 | 0.59954 |
| startup_return | startup.return_settle_us | at most 100 us | 46.05 | 25.60 | 33.88 | 39.11 | 47.98 | 37.43 | 26.30 |
| startup_peak | peak.vref_peak_v | at most 0.66 V | 0.5999 | 0.6356 | 0.6008 | 0.6003 | 0.5996 | 0.6014 | 0.6254 |
| startup bench peak | startup.vref_peak_v | at most 0.66 V | 0.6000 | 0.6264 | 0.6008 | 0.6003 | 0.5996 | 0.6015 | 0.6235 |
| startup_release | release.release_pct | 65 to 90 % | 67.39 | 86.80 | 75.98 | 86.54 | 71.64 | 79.08 | 77.99 |
| test_pad | testpad.pad_error_mv | at most 3 mV | 0.1768 | 0.1487 | 0.1704 | 0.1584 | 0.1835 | 0.1851 | 0.1468 |
| buffer_phase_margin | buffer_loop.phase_margin_deg | at least 45 deg | 75.03 | 73.90 | 73.33 | 75.98 | 74.22 | 73.66 | 73.65 |
| buffer_loop_pad | buffer_loop.pad_offset_mv | at most 3 mV | 0.1767 | 0.1488 | 0.1703 | 0.1583 | 0.1835 | 0.1850 | 0.1468 |
| modes_vref_normal | modes.vref_00_v | 0.588 to 0.612 V | 0.60004 | 0.60099 | 0.60078 | 0.60020 | 0.59964 | 0.60145 | 0.59954 |
| modes_vref_test | modes.vref_01_v | 0.588 to 0.612 V | 0.60005 | 0.60099 | 0.60078 | 0.60020 | 0.59964 | 0.60145 | 0.59954 |
| modes_vref_other_normal | modes.vref_11_v | 0.588 to 0.612 V | 0.60005 | 0.60100 | 0.60079 | 0.60021 | 0.59964 | 0.60146 | 0.59955 |
| modes_recovery | modes.recovery_us | at most 100 us | 46.60 | 23.97 | 31.10 | 38.37 | 44.42 | 41.99 | 24.66 |
| modes_skew | modes.skew_excursion_pct | at most 1 % | 0.075 | 0.148 | 0.192 | 0.001 | 0.002 | 0.001 | 0.220 |
| modes_test_excursion | modes.test_excursion_pct | at most 1 % | 0.435 | 0.666 | 0.548 | 0.557 | 0.582 | 0.573 | 0.587 |
| modes_disable_delay | modes.disable_delay_ns | at least 100 ns | 419.8 | 240.6 | 168.3 | 557.5 | 395.0 | 383.1 | 201.3 |
| iddq (stretch) | iddq.iddq_na | at most 50 nA | 6.039 | 0.759 | 0.779 | 2.488 | 0.533 | 0.701 | 0.667 |

Over 30 fixed-seed mismatch samples:

| crossing | bench.figure | limit | least | greatest | sigma |
|---|---|---|---|---|---|
| ss_high_cold | release.release_pct | 65 to 90 % | 85.09 | 87.86 | 0.62 |
| ss_high_cold | peak.vref_peak_v | at most 0.66 V | 0.6221 | 0.6464 | 0.0054 |
| ss_high_cold | psrr.psrr_1k_db | at least 40 dB | 78.51 | 91.22 | 3.97 |
| sf_low_cold | peak.vref_peak_v | at most 0.66 V | 0.5925 | 0.6045 | 0.0034 |
| sf_low_cold | psrr.psrr_1k_db | at least 40 dB | **-0.92** | 63.84 | 11.9 |

At ss_high_cold the release keeps 2.1 points under its top and the power-up peak 13.6 mV under
its limit, both with more room than on the core in 4 um units. At sf_low_cold psrr is still not
met: 11 of the 30 samples fall under 45 dB and 7 under 40 dB. One of them, sample 1, is no
figure of the design: the psrr deck's operating point solved to a false state with vref at 1.287
V, and the deck, unlike the drift deck, has no check of its point; the lowest sample at the
working point reads 36.4 dB. Both stand in `signoff/pending`.

## With the amplifier's input pair of standard threshold

`make crossings` ran again at commit bf5ea06 (32 min of wall time on 8 cores, with two other
workers on the machine), with every block simulated from its extraction, the amplifier included,
and the amplifier's input pair of standard threshold (design note on supply rejection over
mismatch at sf, 1.4 V, -20 C). Every nominal run ran, and every row is met at every crossing:

| row | bench.figure | limit | ff_low_hot | ss_high_cold | ff_high_cold | ss_low_hot | sf_low_cold | fs_low_cold | sf_high_cold |
|---|---|---|---|---|---|---|---|---|---|
| vref_corners | function.vref_v | 0.588 to 0.612 V | 0.59994 | 0.60097 | 0.60076 | 0.59996 | 0.59973 | 0.60144 | 0.59953 |
| phase_margin | loop.phase_margin_deg | at least 45 deg | 65.63 | 54.72 | 55.71 | 65.79 | 53.09 | 56.84 | 54.01 |
| loop gain | loop.loop_gain_db |  | 42.01 | 45.00 | 44.85 | 42.38 | 43.48 | 43.81 | 45.12 |
| loop_operating_point | loop.vref_dc_v | 0.588 to 0.612 V | 0.59994 | 0.60097 | 0.60076 | 0.59996 | 0.59973 | 0.60144 | 0.59953 |
| psrr | psrr.psrr_1k_db | at least 40 dB | 69.92 | 86.85 | 86.02 | 68.40 | 71.22 | 74.54 | 86.19 |
| psrr_operating_point | psrr.vref_dc_v | 0.588 to 0.612 V | 0.59994 | 0.60097 | 0.60076 | 0.59996 | 0.59973 | 0.60144 | 0.59953 |
| drift | drift.drift_ppm | at most 80 ppm/C | 22.65 | 25.67 | 22.46 | 25.09 | 20.75 | 27.08 | 20.82 |
| points solved again | drift.retried_points |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| vg_leakage (at 100 C) | vg_leakage.vg_leak_na | at most 1 nA | 0.0039 | 0.0057 | 0.0051 | 0.0025 | 0.0043 | 0.0027 | 0.0060 |
| line | line.line_error_pct | at most 0.5 % | 0.0046 | 0.0039 | 0.0018 | 0.0076 | 0.0050 | 0.0017 | 0.0061 |
| startup | startup.settle_us | at most 100 us | 50.36 | 27.32 | 36.01 | 37.28 | 48.67 | 45.56 | 27.17 |
| startup_level | startup.vref_up_v | 0.588 to 0.612 V | 0.59993 | 0.60097 | 0.60076 | 0.59996 | 0.59973 | 0.60144 | 0.59953 |
| startup_return_level | startup.vref_final_v | 0.588 to 0.612 V | 0.59969 | 0.60097 | 0.60074 | 0.59993 | 0.59958 | 0.60139 | 0.59953 |
| startup_return | startup.return_settle_us | at most 100 us | 44.74 | 25.97 | 33.66 | 36.62 | 47.27 | 38.08 | 26.09 |
| startup_peak | peak.vref_peak_v | at most 0.66 V | 0.5998 | 0.6176 | 0.6008 | 0.6001 | 0.5997 | 0.6014 | 0.6110 |
| startup bench peak | startup.vref_peak_v | at most 0.66 V | 0.5999 | 0.6142 | 0.6008 | 0.6001 | 0.5997 | 0.6014 | 0.6075 |
| startup_release | release.release_pct | 65 to 90 % | 67.40 | 86.84 | 75.98 | 86.58 | 71.63 | 79.08 | 77.99 |
| test_pad | testpad.pad_error_mv | at most 3 mV | 0.1768 | 0.1488 | 0.1703 | 0.1585 | 0.1835 | 0.1850 | 0.1464 |
| buffer_phase_margin | buffer_loop.phase_margin_deg | at least 45 deg | 74.38 | 73.07 | 72.51 | 75.40 | 73.24 | 72.85 | 72.81 |
| buffer_loop_pad | buffer_loop.pad_offset_mv | at most 3 mV | 0.1768 | 0.1488 | 0.1703 | 0.1584 | 0.1835 | 0.1850 | 0.1468 |
| modes_vref_normal | modes.vref_00_v | 0.588 to 0.612 V | 0.59994 | 0.60097 | 0.60076 | 0.59996 | 0.59973 | 0.60144 | 0.59953 |
| modes_vref_test | modes.vref_01_v | 0.588 to 0.612 V | 0.59994 | 0.60097 | 0.60076 | 0.59996 | 0.59973 | 0.60144 | 0.59953 |
| modes_vref_other_normal | modes.vref_11_v | 0.588 to 0.612 V | 0.59995 | 0.60098 | 0.60077 | 0.59996 | 0.59974 | 0.60145 | 0.59953 |
| modes_recovery | modes.recovery_us | at most 100 us | 44.28 | 24.16 | 31.87 | 35.03 | 42.82 | 39.99 | 25.93 |
| modes_skew | modes.skew_excursion_pct | at most 1 % | 0.077 | 0.157 | 0.206 | 0.001 | 0.002 | 0.002 | 0.232 |
| modes_test_excursion | modes.test_excursion_pct | at most 1 % | 0.451 | 0.694 | 0.619 | 0.557 | 0.637 | 0.604 | 0.648 |
| modes_disable_delay | modes.disable_delay_ns | at least 100 ns | 419.8 | 240.6 | 168.3 | 587.7 | 395.0 | 383.1 | 201.2 |
| iddq (stretch) | iddq.iddq_na | at most 50 nA | 6.011 | 0.813 | 0.826 | 2.437 | 0.559 | 0.742 | 0.709 |

The loop gain is 42.0 to 45.1 dB at every crossing, against 34.9 dB at sf_low_cold with the
former pair. Over 30 fixed-seed mismatch samples:

| crossing | bench.figure | limit | least | greatest | sigma |
|---|---|---|---|---|---|
| ss_high_cold | release.release_pct | 65 to 90 % | 85.52 | 88.01 | 0.65 |
| ss_high_cold | peak.vref_peak_v | at most 0.66 V | 0.6080 | 0.6334 | 0.0059 |
| ss_high_cold | psrr.psrr_1k_db | at least 40 dB | 82.69 | 89.36 | 1.59 |
| sf_low_cold | peak.vref_peak_v | at most 0.66 V | 0.5929 | 0.6047 | 0.0029 |
| sf_low_cold | psrr.psrr_1k_db | at least 40 dB | 57.98 | 84.93 | 8.09 |

The release keeps 2.0 points under its top at ss_high_cold, and the power-up peak 26.6 mV under its
limit. At sf_low_cold every sample's supply rejection is now above 45 dB, 18 dB above the former
pair's worst. In `make crossings` one of the 30 psrr samples at sf_low_cold (sample 1) voided its
run: its gmin stepping failed, and the source stepping after it overflowed res_xhigh_po's model
(an ngspice error, which voids a run), before the deck's check solved the point again from a
transient (64.0 dB). The psrr deck now leaves source stepping out, and the
30 samples at sf_low_cold were run again alone (`signoff sim crossings/bandgap.toml psrr --corner
sf_low_cold --samples 30`, 3 min): every run ran, and the figures above are from that run. Its
nominal point, where gmin stepping also fails, is now solved from a 150 us power-up transient and
reads 70.97 dB, against 71.22 dB from source stepping; at tt, ss_cold and ff_hot gmin stepping
solves the point, as in the CI run at 5e33b68.

## Results before the blocks were drawn

Every figure comes from the extracted core, with the other blocks from their schematics, as in
the README's CI run, from `signoff sim crossings/bandgap.toml function loop psrr drift line startup
peak release testpad buffer_loop modes iddq --corner ff_low_hot,ss_high_cold,ff_high_cold,ss_low_hot,sf_low_cold,fs_low_cold
--samples 0` at commit f5d6019. Every row is met at every crossing.

| row | bench.figure | limit | ff_low_hot | ss_high_cold | ff_high_cold | ss_low_hot | sf_low_cold | fs_low_cold |
|---|---|---|---|---|---|---|---|---|
| vref_corners | function.vref_v | 0.588 to 0.612 V | 0.59717 | 0.59899 | 0.59879 | 0.59732 | 0.59765 | 0.59945 |
| phase_margin | loop.phase_margin_deg | at least 45 deg | 66.39 | 53.96 | 55.48 | 65.54 | 52.24 | 56.91 |
| loop_operating_point | loop.vref_dc_v | 0.588 to 0.612 V | 0.59717 | 0.59899 | 0.59879 | 0.59732 | 0.59765 | 0.59945 |
| psrr | psrr.psrr_1k_db | at least 40 dB | 69.70 | 84.24 | 85.56 | 69.82 | 50.26 | 73.42 |
| psrr_operating_point | psrr.vref_dc_v | 0.588 to 0.612 V | 0.59717 | 0.59899 | 0.59879 | 0.59732 | 0.59765 | 0.59945 |
| drift | drift.drift_ppm | at most 80 ppm/C | 29.78 | 29.50 | 29.17 | 30.49 | 27.25 | 31.34 |
| sweep's output at 27 C | drift.vref_27_v | function's within 1 mV | 0.59925 | 0.59925 | 0.59908 | 0.59944 | 0.59811 | 0.59966 |
| points solved again | drift.retried_points |  | 0 | 0 | 0 | 0 | 0 | 0 |
| vg_leakage | drift.vg_leak_na | at most 1 nA | 0.0038 | 0.0792 | 0.0075 | 0.0021 | 0.0040 | 0.0022 |
| line | line.line_error_pct | at most 0.5 % | 0.0046 | 0.0084 | 0.0032 | 0.0059 | 0.0203 | 0.0031 |
| startup | startup.settle_us | at most 100 us | 56.45 | 29.16 | 35.77 | 48.75 | 46.88 | 48.45 |
| startup_peak | peak.vref_peak_v | at most 0.66 V | 0.5969 | 0.6453 | 0.6030 | 0.5973 | 0.5980 | 0.5994 |
| startup bench peak | startup.vref_peak_v |  | 0.5972 | 0.6412 | 0.5988 | 0.5973 | 0.5977 | 0.5995 |
| startup_release | release.release_pct | 65 to 90 % | 68.13 | 88.25 | 79.06 | 81.63 | 70.18 | 77.62 |
| test_pad | testpad.pad_error_mv | at most 3 mV | 0.1788 | 0.1358 | 0.1768 | 0.1448 | 0.1988 | 0.1586 |
| buffer_phase_margin | buffer_loop.phase_margin_deg | at least 45 deg | 76.06 | 74.38 | 74.72 | 76.33 | 75.96 | 73.53 |
| modes_vref_normal | modes.vref_00_v | 0.588 to 0.612 V | 0.59716 | 0.59899 | 0.59879 | 0.59732 | 0.59765 | 0.59945 |
| modes_vref_test | modes.vref_01_v | 0.588 to 0.612 V | 0.59717 | 0.59899 | 0.59879 | 0.59732 | 0.59765 | 0.59945 |
| modes_vref_other_normal | modes.vref_11_v | 0.588 to 0.612 V | 0.59717 | 0.59899 | 0.59879 | 0.59732 | 0.59765 | 0.59945 |
| modes_recovery | modes.recovery_us | at most 100 us | 48.21 | 23.16 | 28.88 | 41.34 | 41.76 | 40.55 |
| modes_skew | modes.skew_excursion_pct | at most 1 % | 0.006 | 0.003 | 0.005 | 0.003 | 0.037 | 0.018 |
| modes_disable_delay | modes.disable_delay_ns | at least 100 ns | 392.0 | 206.1 | 159.9 | 540.5 | 345.9 | 398.1 |
| iddq (stretch) | iddq.iddq_na | at most 50 nA | 4.282 | 0.169 | 0.170 | 0.913 | 0.128 | 0.110 |

The drift sweep solved no point again at any crossing, and its point at each crossing's own
temperature equals the function bench's output there within 5 uV. The sweep's point at 27 C
(vref_27_v) is printed beside it; it differs from the function bench's output by the drift between
27 C and the crossing's temperature (at most 2.1 mV at the hot crossings). The former netlist's
false point at sf_low_cold is described in the design note "False operating point in the drift
sweep at sf, 1.4 V, 25 C".

The input pair was widened from W = 200 to 240 um after this pass (commit a0cd9ce). On the
schematic core the loop then reads 51.2, 53.1 and 54.6 degrees of phase margin and psrr reads
48.6, 77.7 and 76.3 dB at sf_low_cold, ss_high_cold and ff_high_cold (`signoff sim
crossings/bandgap.toml loop psrr --corner sf_low_cold,ss_high_cold,ff_high_cold --schematic
--samples 0`).

The disable delay is shortest at ff_high_cold, 160 ns against its 100 ns floor. psrr is lowest at
sf_low_cold (50.3 dB), where the amplifier's input pair has the least drain voltage (design note
"Amplifier headroom at sf, 1.4 V, -20 C"). The start-up's release spans 68.1% (ff_low_hot) to
88.3% (ss_high_cold) of nominal current.

## Mismatch at ss, 1.98 V, -20 C

Over 30 mismatch samples at ss_high_cold on the extracted core (`signoff sim crossings/bandgap.toml
release startup --corner ss_high_cold --samples 30`), the worst release share is 89.75% (87.20 to
89.75%, sigma 0.64%), the worst settling time is 29.69 us (28.73 to 29.69 us) and the largest
output of the startup bench is 0.6469 V (0.6307 to 0.6469 V). The release stays inside its window
in every sample, with 0.25 points to spare at the top.

The modes bench runs with a maximum step of 0.5 us. A single run of it at ff_high_cold with a
10 ns maximum step, on the schematic core, read a disable delay of 159.4 ns against 162.4 ns at
0.5 us, so the disable delay is good to about 2% at the bench's step.
