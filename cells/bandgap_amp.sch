v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_amp: error amplifier, holds va at vb through vg} 60 -620 0 0 0.4 0.4 {}
T {two L 20 in series,
as the models end
at 20 um; density of
the core mirror, so
nd sits at vg} 60 -470 0 0 0.2 0.2 {}
T {equal Mload1, Mload2} 540 -420 0 0 0.2 0.2 {}
T {standard VT: its larger VGS
lifts Mina's drain-source from
0.11 to 0.22 V at sf, 1.4 V,
-20 C; 1040 um2 keeps the
150-sample sigma} 60 -180 0 0 0.2 0.2 {}
T {equals Minb; leaves 0.14 V
on the tail at ss, 1.4 V, 100 C} 540 -180 0 0 0.2 0.2 {}
T {3.6 pF on vg, to vdd for supply
rejection; more slows the slew
after the kick and lifts the
power-up peak at ff_hot} 680 -230 0 0 0.2 0.2 {}
T {0.42 uA, copy of the core's
bias diode} 60 -60 0 0 0.2 0.2 {}
T {second copy, 0.84 uA in all} 540 -70 0 0 0.2 0.2 {}
N 60 -480 760 -480 {lab=vdd}
N 280 -450 280 -480 {lab=vdd}
N 280 -420 250 -420 {lab=vdd}
N 280 -330 250 -330 {lab=vdd}
N 250 -330 250 -420 {lab=vdd}
N 250 -420 250 -480 {lab=vdd}
N 280 -390 280 -360 {lab=nd_mid}
N 480 -450 480 -480 {lab=vdd}
N 480 -420 510 -420 {lab=vdd}
N 480 -330 510 -330 {lab=vdd}
N 510 -330 510 -420 {lab=vdd}
N 510 -420 510 -480 {lab=vdd}
N 480 -390 480 -360 {lab=vg_mid}
N 320 -420 440 -420 {lab=nd}
N 320 -330 440 -330 {lab=nd}
N 380 -420 380 -330 {lab=nd}
N 380 -330 380 -260 {lab=nd}
N 380 -260 280 -260 {lab=nd}
N 280 -300 280 -230 {lab=nd}
N 480 -300 480 -230 {lab=vg}
N 60 -200 240 -200 {lab=vb}
N 520 -200 640 -200 {lab=va}
N 280 -200 310 -200 {lab=vss}
N 480 -200 450 -200 {lab=vss}
N 280 -170 280 -150 {lab=tail}
N 280 -150 480 -150 {lab=tail}
N 480 -150 480 -170 {lab=tail}
N 760 -340 760 -480 {lab=vdd}
N 480 -250 860 -250 {lab=vg}
N 760 -280 760 -250 {lab=vg}
N 320 -110 320 -150 {lab=tail}
N 460 -110 460 -150 {lab=tail}
N 60 -10 490 -10 {lab=vss}
N 320 -50 320 -10 {lab=vss}
N 460 -50 460 -10 {lab=vss}
N 320 -80 350 -80 {lab=vss}
N 460 -80 490 -80 {lab=vss}
N 490 -80 490 -10 {lab=vss}
N 60 -80 280 -80 {lab=vnb}
N 220 -80 220 -40 {lab=vnb}
N 220 -40 380 -40 {lab=vnb}
N 380 -40 380 -80 {lab=vnb}
N 380 -80 420 -80 {lab=vnb}
C {devices/iopin.sym} 60 -480 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 -10 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -200 0 0 {name=p3 lab=vb}
C {devices/ipin.sym} 640 -200 0 1 {name=p4 lab=va}
C {devices/opin.sym} 860 -250 0 0 {name=p5 lab=vg}
C {devices/ipin.sym} 60 -80 0 0 {name=p6 lab=vnb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -420 0 1 {name=Mload1 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -330 0 1 {name=Mload2 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -420 0 0 {name=Mout1 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -330 0 0 {name=Mout2 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -200 0 0 {name=Minb W=160 L=6.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 1 {name=Mina W=160 L=6.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=Mtail1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 -80 0 0 {name=Mtail2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -310 2 0 {name=Cc model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_wire.sym} 340 -260 0 0 {name=l1 lab=nd}
C {devices/lab_pin.sym} 310 -200 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 450 -200 0 0 {name=l3 lab=vss}
C {devices/lab_wire.sym} 380 -150 0 0 {name=l4 lab=tail}
C {devices/lab_pin.sym} 350 -80 0 1 {name=l5 lab=vss}
C {devices/lab_wire.sym} 280 -375 0 0 {name=l6 lab=nd_mid}
C {devices/lab_wire.sym} 480 -375 0 0 {name=l7 lab=vg_mid}
