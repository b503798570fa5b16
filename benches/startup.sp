* startup: output settling after a 10 us supply ramp that starts at 1 us, because a run from uic records no point at 0 s
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply and mode pins
vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
rsupply supply vdd 1
vmode1 drive1 0 0
vmode0 drive0 0 0
rmode1 drive1 mode1 1k
rmode0 drive0 mode0 1k

* loads
cload vref 0 2p
rpad vbe_pad 0 10meg
cpad vbe_pad 0 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* from 0 V with no operating point (design note on samples started from a false operating point)
tran 0.1u 150u 0 0.2u uic
wrdata startup.txt v(vref)
meas tran vref_peak_v max v(vref)
.endc
.end
