v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_startup: kicks vg and vc low until the replica sees core current} -100 -90 0 0 0.4 0.4 {}
T {enable, holds the
start-up off in IDDQ} 320 70 0 0 0.2 0.2 {}
T {Mpu1 to Mpu6: six in
series give 23 to 135 nA} 320 330 0 0 0.2 0.2 {}
T {holds the kick off in IDDQ;
every fall of dis kicks again} 300 690 0 0 0.2 0.2 {}
T {one tenth of a branch} 760 70 0 0 0.2 0.2 {}
T {cascode, so the replica
sees real core current} 760 190 0 0 0.2 0.2 {}
T {3.7 MOhm tracks r_vbe,
0.66 to 0.68 V at
nominal current} 380 430 0 0 0.2 0.2 {}
T {threshold, releases at 69 to 80%
of nominal current at the
sign-off corners} 780 690 0 0 0.2 0.2 {}
T {kick of 2.9 to 7.1 uA,
above the amplifier tail} 1100 370 0 0 0.2 0.2 {}
T {stacked for leakage onto vg} 1100 450 0 0 0.2 0.2 {}
T {open in IDDQ} 1080 570 0 0 0.2 0.2 {}
T {pulls vc low so the
cascodes conduct
while the kick acts} 700 370 0 0 0.2 0.2 {}
T {stacked} 760 470 0 0 0.2 0.2 {}
N -100 0 690 0 {lab=vdd}
N -100 800 1020 800 {lab=vss}
N 220 60 220 0 {lab=vdd}
N 220 570 250 570 {lab=vdd}
N 250 570 250 0 {lab=vdd}
N 220 90 250 90 {lab=vdd}
N 220 170 250 170 {lab=vdd}
N 220 250 250 250 {lab=vdd}
N 220 330 250 330 {lab=vdd}
N 220 410 250 410 {lab=vdd}
N 220 490 250 490 {lab=vdd}
N 220 120 220 140 {lab=pu0}
N 220 200 220 220 {lab=pu1}
N 220 280 220 300 {lab=pu2}
N 220 360 220 380 {lab=pu3}
N 220 440 220 460 {lab=pu4}
N 220 520 220 540 {lab=pu5}
N 180 170 160 170 {lab=vss}
N 180 250 160 250 {lab=vss}
N 180 330 160 330 {lab=vss}
N 180 410 160 410 {lab=vss}
N 180 490 160 490 {lab=vss}
N 180 570 160 570 {lab=vss}
N 160 170 160 600 {lab=vss}
N -100 90 180 90 {lab=dis}
N 120 90 120 700 {lab=dis}
N 120 700 180 700 {lab=dis}
N 220 730 220 800 {lab=vss}
N 220 700 280 700 {lab=vss}
N 280 700 280 800 {lab=vss}
N 660 60 660 0 {lab=vdd}
N 660 90 690 90 {lab=vdd}
N 690 90 690 0 {lab=vdd}
N 620 90 600 90 {lab=vg}
N 620 210 600 210 {lab=vc}
N 660 210 690 210 {lab=vdd}
N 660 120 660 180 {lab=rc}
N 660 240 660 270 {lab=sense}
N 660 270 660 700 {lab=sense}
N 660 700 680 700 {lab=sense}
N 660 270 560 270 {lab=sense}
N 560 270 560 300 {lab=sense}
N 560 360 560 400 {lab=vss}
N 580 330 600 330 {lab=vss}
N 600 330 600 380 {lab=vss}
N 600 380 560 380 {lab=vss}
N 720 730 720 800 {lab=vss}
N 720 700 750 700 {lab=vss}
N 750 700 750 800 {lab=vss}
N 220 600 220 620 {lab=kick}
N 220 620 960 620 {lab=kick}
N 220 670 220 620 {lab=kick}
N 720 670 720 620 {lab=kick}
N 960 620 960 380 {lab=kick}
N 940 380 980 380 {lab=kick}
N 940 460 960 460 {lab=kick}
N 960 460 980 460 {lab=kick}
N 900 410 900 430 {lab=kc1}
N 1020 410 1020 430 {lab=kg1}
N 1020 490 1020 510 {lab=kg2}
N 900 490 900 800 {lab=vss}
N 1020 570 1020 800 {lab=vss}
N 900 380 870 380 {lab=vss}
N 900 460 870 460 {lab=vss}
N 1020 380 1050 380 {lab=vss}
N 1020 460 1050 460 {lab=vss}
N 1020 540 990 540 {lab=vss}
N 900 350 900 250 {lab=vc}
N 900 250 1200 250 {lab=vc}
N 1020 350 1020 330 {lab=vg}
N 1020 330 1200 330 {lab=vg}
N 1060 540 1200 540 {lab=dis_b}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 800 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 1200 330 0 0 {name=p3 lab=vg}
C {devices/iopin.sym} 1200 250 0 0 {name=p4 lab=vc}
C {devices/ipin.sym} -100 90 0 0 {name=p5 lab=dis}
C {devices/ipin.sym} 1200 540 0 1 {name=p6 lab=dis_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 90 0 0 {name=Mrep W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 210 0 0 {name=Mrepc W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 330 2 0 {name=Rsense L=1170 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=Msense W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 90 0 0 {name=Mpen W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 170 0 0 {name=Mpu1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=Mpu2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 330 0 0 {name=Mpu3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 410 0 0 {name=Mpu4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 490 0 0 {name=Mpu5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 570 0 0 {name=Mpu6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=Mhold W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=Mkg1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=Mkg2 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 1 {name=Mkg3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 380 0 1 {name=Mkc1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 460 0 1 {name=Mkc2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 220 130 0 0 {name=l1 lab=pu0}
C {devices/lab_wire.sym} 220 210 0 0 {name=l2 lab=pu1}
C {devices/lab_wire.sym} 220 290 0 0 {name=l3 lab=pu2}
C {devices/lab_wire.sym} 220 370 0 0 {name=l4 lab=pu3}
C {devices/lab_wire.sym} 220 450 0 0 {name=l5 lab=pu4}
C {devices/lab_wire.sym} 220 530 0 0 {name=l6 lab=pu5}
C {devices/lab_pin.sym} 160 600 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 600 90 0 0 {name=l8 lab=vg}
C {devices/lab_pin.sym} 600 210 0 0 {name=l9 lab=vc}
C {devices/lab_pin.sym} 690 210 0 1 {name=l10 lab=vdd}
C {devices/lab_wire.sym} 660 150 0 0 {name=l11 lab=rc}
C {devices/lab_wire.sym} 610 270 0 0 {name=l12 lab=sense}
C {devices/lab_pin.sym} 560 400 0 0 {name=l13 lab=vss}
C {devices/lab_wire.sym} 400 620 0 0 {name=l14 lab=kick}
C {devices/lab_wire.sym} 900 420 0 0 {name=l15 lab=kc1}
C {devices/lab_wire.sym} 1020 420 0 0 {name=l16 lab=kg1}
C {devices/lab_wire.sym} 1020 500 0 0 {name=l17 lab=kg2}
C {devices/lab_pin.sym} 870 380 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 870 460 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1050 380 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1050 460 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 990 540 0 0 {name=l22 lab=vss}
