* line: output at 1.4 V against 1.8 V
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply steps from 1.8 V to 1.4 V once settled
vsupply supply 0 pwl(0 0 10u 1.8 200u 1.8 210u 1.4)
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
tran 0.2u 400u 0 0.2u uic
meas tran vref_high_v avg v(vref) from=160u to=200u
meas tran vref_low_v avg v(vref) from=360u to=400u
let line_error_pct = 100 * abs(vref_low_v - vref_high_v) / vref_high_v
echo "line_error_pct = $&line_error_pct"
.endc
.end
