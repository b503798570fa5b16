# Short resistor units in the start-up slowed every operating point

The first layout of the start-up drew Rkick (L 45 um) as six units of L 7.5 um. With it extracted,
operating points of the whole macro fell back to gmin and source stepping, and ngspice named the
nets between those units as singular ("check node xdut.xstartup.net_..."). The drift deck took
1223 to 1446 s a corner, and the model bench's supply sweep stopped on an overflow in the
resistor's model at a false point ("4.1e+230, 2 out of range for ^").

Fix: Rkick is two units of L 22.5 um, which costs about 1300 um2 of height beside the pnps. Three
operating points of the macro at -20, 50 and 100 C then took 58 s against 86 s.
