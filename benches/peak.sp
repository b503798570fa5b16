* peak: output peak during power-up from a 1 us supply ramp, and on the return with a 10 us ramp after a 20 us collapse
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

vsupply supply 0 pwl(0 0 1u {vdd} 80u {vdd} 81u 0 101u 0 111u {vdd})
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
* from 0 V with no operating point (design note on samples started from a false operating point)
tran 0.2u 180u 0 0.2u uic
meas tran vref_peak_1us_v max v(vref) from=0 to=80u
meas tran vref_return_10us_v max v(vref) from=80u to=180u
meas tran vref_final_v avg v(vref) from=170u to=180u
let vref_peak_v = vref_peak_1us_v
if vref_return_10us_v > vref_peak_v
  let vref_peak_v = vref_return_10us_v
end
print vref_peak_v
.endc
.end
