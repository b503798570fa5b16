* modes: the mode sequence 00 01 10 00, then changes between 00 and 11 in both pin orders with 5 ns of skew
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* mode pins: 01 at 150 us, 10 at 300 us, 00 at 400 us, then 11 at 500 us (mode1 first), 00 at 600 us
* (mode0 first), 11 at 700 us (mode0 first) and 00 at 800 us (mode1 first)
vmode1 drive1 0 pwl(0 0 300u 0 300.001u {vdd} 400u {vdd} 400.001u 0 500u 0 500.001u {vdd} 600.005u {vdd} 600.006u 0
+ 700.005u 0 700.006u {vdd} 800u {vdd} 800.001u 0)
vmode0 drive0 0 pwl(0 0 150u 0 150.001u {vdd} 300u {vdd} 300.001u 0 500.005u 0 500.006u {vdd} 600u {vdd} 600.001u 0
+ 700u 0 700.001u {vdd} 800.005u {vdd} 800.006u 0)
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
tran 0.2u 900u 0 0.5u uic
wrdata modes.txt v(vref)

* supply current in each code
meas tran normal_a avg i(vsupply) from=100u to=150u
meas tran test_a avg i(vsupply) from=250u to=300u
meas tran iddq_a avg i(vsupply) from=380u to=400u
meas tran other_normal_a avg i(vsupply) from=580u to=600u
let supply_00_ua = -1e6 * normal_a
let supply_01_ua = -1e6 * test_a
let supply_10_na = -1e9 * iddq_a
let supply_11_ua = -1e6 * other_normal_a
echo "supply_00_ua = $&supply_00_ua"
echo "supply_01_ua = $&supply_01_ua"
echo "supply_10_na = $&supply_10_na"
echo "supply_11_ua = $&supply_11_ua"

meas tran supply_v avg v(vdd) from=290u to=300u
let half_v = supply_v / 2
meas tran disable_s trig v(mode1) val=$&half_v rise=1 td=290u targ v(xdut.dis) val=$&half_v rise=1 td=290u
let disable_delay_ns = 1e9 * disable_s
echo "disable_delay_ns = $&disable_delay_ns"
.endc
.end
