# Start-up release outside 65 to 90% at the crossings

The release bench reads 61.4% at ff, 1.4 V, 100 C with res and cap high and 94.4% at ss, 1.98 V,
-20 C with res and cap low, against the startup_release window of 65 to 90% (`make crossings`,
core extracted, share read on the start-up's replica). The sign-off corners read 72.2 to 83.9%,
and the startup bench settles in 19.7 to 42.3 us at every crossing, so the part starts, but the
margin that the row sets is lost. An earlier pass on the schematic core, with the share read on
vref in a DC sweep, read 57.6%, 91.7% and 63.4% (ss, 1.4 V, 100 C).

The sense node sits at 0.66 to 0.68 V at nominal current at every one of these corners (operating
point of the release deck), so the resistor tracks r_vbe as intended. The spread comes from the
sense device's gate voltage at release (share times sense voltage), about 0.39 V at ff, 100 C and 0.61 V at ss, -20 C, 1.98 V.
At a given process and temperature it moves with the supply: 0.54 V at ss_cold against 0.61 V at
ss, 1.98 V, -20 C. The weak pull-up is six pfet_01v8 devices with their gates on vss, whose
threshold is about 1.1 V at ss, -20 C, so their current follows the supply closely. With a 0 V
probe in series with the stack, an operating point of a copy of the release deck reads 23 nA at ss_cold against
123 nA at ss, 1.98 V, -20 C, and 36 nA at ff, 1.4 V, 100 C against 135 nA at ff_hot, and the sense
device must sink that current before the kick lets go.

Fix not yet made, since the start-up is being resized: a pull-up whose current does not follow the
supply (for example a pfet_01v8 with its source-gate voltage set by a diode rather than by vdd),
and a release threshold that follows VBE rather than an NMOS threshold (a pnp against the sense
resistor), so that the release tracks the dead zone, which VBE1 sets, over process and temperature.
