* peak: output peak during power-up from a 1 us and a 10 us supply ramp, and on the return after a collapse
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply ramp, then a collapse to 0 V for 20 us from 200 us and the same ramp back
.param ramp=10u
vsupply supply 0 pwl(0 0 {ramp} {vdd} 200u {vdd} {200u+ramp} 0 {220u+ramp} 0 {220u+2*ramp} {vdd})
rsupply supply vdd 1
vmode1 drive1 0 0
vmode0 drive0 0 0
rmode1 drive1 mode1 1k
rmode0 drive0 mode0 1k

cload vref 0 2p
rpad vbe_pad 0 10meg
cpad vbe_pad 0 50p

.control
set num_threads=1
save v(vref)
* every node starts at 0 V with the supply, because res_xhigh_po can give a first operating point
* far from any silicon state (seen with the start-up's sense node near -1.5 GV)
tran 0.1u 320u 0 0.1u uic
meas tran vref_peak_10us_v max v(vref) from=0 to=150u
meas tran vref_return_10us_v max v(vref) from=200u to=320u
alterparam ramp=1u
reset
tran 0.1u 320u 0 0.1u uic
meas tran vref_peak_1us_v max v(vref) from=0 to=150u
meas tran vref_return_1us_v max v(vref) from=200u to=320u
let vref_peak_v = vref_peak_1us_v
if vref_return_1us_v > vref_peak_v
  let vref_peak_v = vref_return_1us_v
end
if tran1.vref_peak_10us_v > vref_peak_v
  let vref_peak_v = tran1.vref_peak_10us_v
end
if tran1.vref_return_10us_v > vref_peak_v
  let vref_peak_v = tran1.vref_return_10us_v
end
print vref_peak_v
.endc
.end
