* modes: the VBE test code entered and left from 00 and from 11, IDDQ and its recovery, then changes between 00 and 11 in both pin orders with 5 ns of skew
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* mode pins: 01 at 150 us, 00 at 250 us, 10 at 330 us, 00 at 430 us, 11 at 530 us (mode1 first),
* 01 at 630 us, 11 at 730 us, 00 at 830 us (mode0 first), 11 at 930 us (mode0 first) and 00 at
* 1030 us (mode1 first)
vmode1 drive1 0 pwl(0 0 330u 0 330.001u {vdd} 430u {vdd} 430.001u 0 530u 0 530.001u {vdd} 630u {vdd} 630.001u 0
+ 730u 0 730.001u {vdd} 830.005u {vdd} 830.006u 0 930.005u 0 930.006u {vdd} 1030u {vdd} 1030.001u 0)
vmode0 drive0 0 pwl(0 0 150u 0 150.001u {vdd} 250u {vdd} 250.001u 0 530.005u 0 530.006u {vdd} 830u {vdd} 830.001u 0
+ 930u 0 930.001u {vdd} 1030.005u {vdd} 1030.006u 0)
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
tran 0.2u 1130u 0 0.5u uic
wrdata modes.txt v(vref)

* supply current in each code
meas tran normal_a avg i(vsupply) from=100u to=150u
meas tran test_a avg i(vsupply) from=230u to=250u
meas tran iddq_a avg i(vsupply) from=410u to=430u
meas tran other_normal_a avg i(vsupply) from=610u to=630u
let supply_00_ua = -1e6 * normal_a
let supply_01_ua = -1e6 * test_a
let supply_10_na = -1e9 * iddq_a
let supply_11_ua = -1e6 * other_normal_a
echo "supply_00_ua = $&supply_00_ua"
echo "supply_01_ua = $&supply_01_ua"
echo "supply_10_na = $&supply_10_na"
echo "supply_11_ua = $&supply_11_ua"

meas tran supply_v avg v(vdd) from=320u to=330u
let half_v = supply_v / 2
meas tran disable_s trig v(mode1) val=$&half_v rise=1 td=320u targ v(xdut.dis) val=$&half_v rise=1 td=320u
let disable_delay_ns = 1e9 * disable_s
echo "disable_delay_ns = $&disable_delay_ns"
.endc
.end
