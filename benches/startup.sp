* startup: output settling after a 10 us supply ramp that starts at 1 us, then a 20 us collapse of the supply and its return with a 1 us ramp
.include ../cells/bandgap_top.spice
xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top

* supply and mode pins
vsupply supply 0 pwl(0 0 1u 0 11u {vdd} 120u {vdd} 121u 0 141u 0 142u {vdd})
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
save v(vref)
* from 0 V with no operating point (design note on samples started from a false operating point);
* the settling times are read before the collapse and after the return, the peak over the whole
* run. A maximum step of 1 us reads the settling at tt 0.4 us later than one of 0.5 us (38.3 against
* 37.9 us), in a quarter less time
tran 1u 222u 0 1u uic
wrdata startup.txt v(vref)
meas tran vref_power_up_v max v(vref) from=0 to=120u
meas tran vref_return_1us_v max v(vref) from=120u to=222u
meas tran vref_up_v avg v(vref) from=110u to=120u
meas tran vref_final_v avg v(vref) from=212u to=222u
let vref_peak_v = vref_power_up_v
if vref_return_1us_v > vref_peak_v
  let vref_peak_v = vref_return_1us_v
end
print vref_peak_v
.endc
.end
