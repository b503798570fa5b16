# Core bench settled at false operating points

The first core bench closed the loop with a linear servo of gain 1e4 from vb minus va onto vg.
On the extracted core at tt the operating point came out with vg at -156 V and vref at 0.27 V:
va stood 16 mV above vb and the unbounded servo had run away to a solution that no amplifier can
reach. A servo bounded between the rails then found the core's second state at ss_cold, on the
schematic and on the extraction alike: the pnps off, va equal to vb at 0.463 V and the output at
0.227 V. In the macro the start-up keeps the core out of that state.

Fix: the servo is a tanh of vb minus va, bounded between 0 and the supply, and it also stands in
for the start-up, letting vg fall to ground while the output is below 0.45 V. At the working point
that factor is 1 within 1e-5. The extracted core then reads 0.6002 V at tt, 0.5992 V at ss_cold
and 0.5986 V at ff_hot (`signoff sim signoff/bandgap_core.toml core --corner CORNER`).
