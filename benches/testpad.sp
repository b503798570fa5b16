* testpad: test pad in VBE mode against the unit device's VBE in normal mode
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply, normal mode then code 01 from 200 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vmode1 drive1 0 0
vmode0 drive0 0 pwl(0 0 200u 0 200.001u {vdd})
rmode1 drive1 mode1 1k
rmode0 drive0 mode0 1k

* loads
cload vref 0 2p
rpad vbe_pad 0 10meg
cpad vbe_pad 0 50p

.control
set num_threads=1
* from 0 V with no operating point (design note on samples started from a false operating point)
set wr_singlescale
set wr_vecnames
tran 0.2u 400u 0 0.2u uic
wrdata testpad.txt v(vbe_pad)
meas tran vbe_normal_v avg v(xdut.va) from=160u to=200u
meas tran pad_v avg v(vbe_pad) from=360u to=400u
meas tran vref_test_v avg v(vref) from=360u to=400u
let pad_error_mv = 1e3 * abs(pad_v - vbe_normal_v)
echo "pad_error_mv = $&pad_error_mv"
.endc
.end
