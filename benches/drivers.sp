* drivers: disable delay and release of the mode drivers, each output loaded by the gates it drives
xdrivers vdd 0 request test_n dis dis_b en en_b mode_drivers

vsupply vdd 0 {vdd}

* the decoder's outputs: 1 ns edges through 1 kOhm, request high from 100 ns to 1.5 us, normal mode
vrequest request_drive 0 pwl(0 0 100n 0 101n {vdd} 1.5u {vdd} 1.501u 0)
rrequest request_drive request 1k
vtest test_drive 0 {vdd}
rtest test_drive test_n 1k

* dis: the core's Mdn, the start-up's Mpen and Mhold
xmdn vnb dis 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmpen pu0 dis vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmhold kick dis 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
vvnb vnb 0 0.5
vpu0 pu0 0 {vdd}

* dis_b: the core's four switches, the start-up's Mkg3 and its kick capacitor; kick leaks to vss
* through 10 MOhm, standing in for the start-up's own paths
xmdg2 vdd dis_b sw1 vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmdg1 sw1 dis_b vg vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmdc2 vdd dis_b sw2 vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmdc1 sw2 dis_b vc vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmkg3 kg2 dis_b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xckick dis_b kick sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
rkick kick 0 10meg
vvg vg 0 1.0
vvc vc 0 1.0
vkg2 kg2 0 0.3

* en: the VBE buffer's M3 and pad switch M30
xm3 vbp en ref 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xm30 out en pad 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vvbp vbp 0 0.9
vbias ref 0 0.1
vout out 0 0.6
vpad pad 0 0.6

* en_b: the buffer's rail switch M1, its six pull-downs and pad switch M31
xm1 rail en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
xm5 0 en_b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xm8 0 en_b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xm11 0 en_b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xm14 0 en_b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xm16 0 en_b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xm29 0 en_b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xm31 out en_b pad vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
rrail rail 0 100k

.control
set num_threads=1
save v(request) v(dis) v(vdd)
tran 0.2n 2u 0 1n
meas tran supply_v avg v(vdd) from=10n to=90n
let half_v = supply_v / 2
meas tran disable_s trig v(request) val=$&half_v rise=1 targ v(dis) val=$&half_v rise=1
meas tran release_s trig v(request) val=$&half_v fall=1 targ v(dis) val=$&half_v fall=1
let disable_delay_ns = 1e9 * disable_s
let release_ns = 1e9 * release_s
echo "disable_delay_ns = $&disable_delay_ns"
echo "release_ns = $&release_ns"
.endc
.end
