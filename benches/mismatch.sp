* mismatch: output in normal mode, one mismatch sample a run
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply and mode pins
vsupply supply 0 pwl(0 0 10u {vdd})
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
* from 0 V with no operating point (design note on samples started from a false operating point)
tran 0.5u 120u 0 0.5u uic
meas tran vref_v avg v(vref) from=100u to=120u
.endc
.end
