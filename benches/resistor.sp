* resistor: one res_xhigh_po unit of the core (w 2.85 um, l 10 um) against temperature
xunit bias 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=10
vbias bias 0 dc {vdd}

.control
set num_threads=1
dc temp -20 100 60
let ohms = -v(bias) / i(vbias)
meas dc cold_ohms find ohms at=-20
meas dc hot_ohms find ohms at=100
let cold_hot_ratio = cold_ohms / hot_ohms
echo "cold_hot_ratio = $&cold_hot_ratio"
.endc
.end
