# pfet_01v8 has no headroom at 1.4 V

Under the sign-off model set a long pfet_01v8 has a threshold of about 1.06 V at tt and 1.14 V at
ss, -20 C. A diode-connected W = 10 um, L = 4 um device at 2 uA reads a source-gate voltage of
1.18 V at tt, 1.25 V at ss_cold and 1.06 V at ff_hot. A strong-inversion mirror in pfet_01v8 at
1.6 uA would put vg near 0 to 0.2 V at 1.4 V, below what the NMOS-input amplifier can reach (about
0.45 V), and its cascode gate below ground. In the first cut of the VBE buffer the pfet_01v8 bias
diode starved the vnb copy, whose drain sat at 0.086 V in triode.

Fix: the core mirror, its cascodes, the bias copy, the cascode bias diode, the amplifier load, the
start-up replica and every PMOS in the buffer's bias and signal paths are pfet_01v8_lvt (threshold
0.46 V at tt, 0.64 V at ss_cold). vg sat at 0.60 V at ss_cold with single mirror devices, and sits
at 0.534 V with the mirrors and the amplifier load built as stacks of two L = 20 um devices.
pfet_01v8 stays in the switches, where its lower leakage counts. The specification names pfet_01v8
for the mirrors, so this is a departure from its text. Note that pfet_01v8_lvt has a threshold
mismatch coefficient of 10.89 mV um against 5.86 mV um for pfet_01v8, which the stacks pay for in
length (design note "Mismatch stretch row").
