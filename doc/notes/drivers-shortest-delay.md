# The disable delay is shortest at the fast corner and cold

The assertion delay was expected to be shortest at ff, 1.98 V, 100 C. It is shortest at ff, 1.98 V,
-20 C, where a 10/5 um capacitor gave 134.6 ns against 203 ns at ff_hot.

Fix: the capacitor's L is 6 um, which gives 160 ns at ff, 1.98 V, -20 C (158.7 to 162.4 ns over 10
mismatch samples) and 243 ns at ff_hot.
