* buffer_offset: pad error of the VBE buffer alone in VBE mode, its input on a pnp as Q1
xbuffer vdd 0 vin vmatch pad pad vnb en en_b vbe_buffer

vsupply vdd 0 {vdd}

* vin and vmatch on pnps as Q1, each fed 1.2 uA by a PMOS copy of a reference diode
xmref gref gref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
iref gref 0 1.2u
xmin vin gref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xmmatch vmatch gref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xqin 0 0 vin sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
xqmatch 0 0 vmatch sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1

* vnb from a copy of the core's bias diode at the copy current
xmnb vnb vnb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
ibias vdd vnb 0.42u

* enable from the mode drivers' outputs at 5 us
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_drive en 1k
ven_b en_b_drive 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
ren_b en_b_drive en_b 1k

* pad load, and wiring as in bandgap_top
rpad pad 0 10meg
cpad pad 0 50p
cwire_pad pad 0 15f
cwire_vin vin 0 8f
cwire_vmatch vmatch 0 8f
cwire_vnb vnb 0 10f
cwire_en en 0 6f
cwire_en_b en_b 0 6f

.control
set num_threads=1
save v(pad) v(vin)
tran 0.1u 150u
meas tran pad_v avg v(pad) from=130u to=150u
meas tran vin_v avg v(vin) from=130u to=150u
let offset_mv = 1e3 * abs(pad_v - vin_v)
echo "offset_mv = $&offset_mv"
.endc
.end
