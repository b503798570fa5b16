# Core bench settled at a false operating point

The first core bench closed the loop with a linear servo of gain 1e4 from vb minus va onto vg.
On the extracted core at tt the operating point came out with vg at -156 V and vref at 0.27 V:
va stood 16 mV above vb and the unbounded servo had run away to a solution that no amplifier can
reach. The schematic gave 0.600 V with the same servo.

Fix: the servo is a tanh of the same difference, bounded between 0 and the supply, with a nodeset
of vg at 1.1 V (the working point at tt is 1.14 V). The extracted core then reads 0.6002 V at tt,
0.5992 V at ss_cold and 0.5986 V at ff_hot (`signoff sim signoff/bandgap_core.toml core --corner
CORNER`).
