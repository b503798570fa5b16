* supply: supply current in normal mode, settled, then output and current on a slow supply ramp
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply and mode pins
* 1 mV/us from 2.0 V down to 1.2 V after 300 us, slow beside the 4 us output filter
vsupply supply 0 pwl(0 0 10u {vdd} 250u {vdd} 270u 2.0 300u 2.0 1100u 1.2)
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
set wr_singlescale
set wr_vecnames
tran 0.2u 1100u 0 0.5u uic
meas tran supply_a avg i(vsupply) from=200u to=250u
let idd_ua = -1e6 * supply_a
echo "idd_ua = $&idd_ua"
wrdata supply_sweep.txt v(vdd) v(vref) i(vsupply)
.endc
.end
