# Decks slowed by the extracted core

With the drawn core in the macro, `signoff sim signoff/bandgap.toml drift --corner tt` stopped
after 30 minutes without a value. Each of the 655 resistor units is its own kit subcircuit, and
the leakage fixture's copy of the core had no nodeset, so every point of the temperature sweep
fell back to a long gmin stepping from a poor starting point. A nodeset on the fixture core's va,
vb and vref brought the run to about 5 minutes. The release bench's DC sweep of an open copy of the
core then ran past 6 minutes at 10 mV steps, with gmin stepping at nearly every point, and the
power-up decks took 50 to 160 s a run, against 3 to 7 s on the schematic.

Fix: every deck runs with KLU (`[spice] options` in `signoff/bandgap.toml`), which cut the matrix
factor time of the function deck from 16.6 to 3.8 s of its 67 s. The release bench ramps the open
copy's mirror gates at 1 mV/us in a transient instead of a DC sweep, and reads the share on the
replica's sense resistor, which lags the ramp by well under 1 us (81.2% at tt, against 79.9% from
the same deck on the schematic and 77.9% from the DC sweep of vref on the schematic). The
start-up, peak and mismatch decks end once the output has settled at every corner. Drift then
takes 144 s at tt, the release bench 116 s, and the whole CI run 1778 s on 8 cores.
