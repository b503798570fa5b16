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

* the first point has the supply at 0 V; without a hint, res_xhigh_po let one sample start with vb near -2.8 kV
.nodeset v(xdut.va)=0 v(xdut.vb)=0 v(vref)=0

.control
set num_threads=1
tran 0.2u 200u
meas tran vref_v avg v(vref) from=160u to=200u
.endc
.end
