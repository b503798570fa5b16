# Metal3 area of a short drop in the drivers layout

The first drivers layout dropped vdd from the top right corner of the n-tap ring onto the vdd bus,
which lay 0.13 um below it. The drop and its two via pads left a metal3 shape of 0.38 by 0.51 um,
0.19 um2, under the minimum area of 0.24 um2 (met3.6). Magic reported it four times and KLayout
once (m3.6) in `signoff run signoff/mode_drivers.toml`.

Fix: the vdd drop leaves from the ring's bottom right corner and runs the height of the PMOS to
its bus. A drop must be long enough, or its pads far enough apart, to hold 0.24 um2 of metal3.
