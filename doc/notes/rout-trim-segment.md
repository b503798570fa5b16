# A half-unit trim segment in r_out broke Newton

r_out was first set to 0.5% with a 2.5 um series segment beside whole units. At some points the
kit's resistor expression overflowed ("out of range for ^"), and any ngspice error voids a sign-off
run.

Fix: a 4 um unit with counts of 25 (r_ptat), 253 (each r_vbe) and 124 (r_out). vref sits 0.1%
below 0.600 V at tt with no short segment.
