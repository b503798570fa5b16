# Drift bench timed out on the extracted core

With the drawn core in the macro, `signoff sim signoff/bandgap.toml drift --corner tt` stopped
after 30 minutes without a value. Each of the 655 resistor units is its own kit subcircuit, and
the leakage fixture's copy of the core had no nodeset, so every point of the temperature sweep
fell back to a long gmin stepping from a poor starting point.

Fix: the nodeset also covers the fixture core's va, vb and vref. The same run then takes about
5 minutes at tt and reads 30.6 ppm/C, against 30.3 ppm/C on the schematic.
