# Disable released too slowly at ss_cold

The first delay stage (a 10/10 um MOS capacitor charged by a 2/0.5 um pull-up) took 22 ns to
release the disable at ss, 1.4 V, -20 C. Narrowing the first inverter's NMOS to 0.42 um, to raise
its threshold, made the release slower again (9.6 ns).

Fix: a 10/6 um capacitor, a 10/0.5 um pull-up and a 1 um first-inverter NMOS release dis in 5.3 ns
at ss_cold.
