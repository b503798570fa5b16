v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_startup: kicks vg and vc low until the replica sees core current} -100 -90 0 0 0.4 0.4 {}
T {enable, holds the
start-up off in IDDQ} 300 70 0 0 0.2 0.2 {}
T {Mup1, Mup2: pull-up as a copy
of core current, half the replica,
so it does not follow vdd} 280 170 0 0 0.2 0.2 {}
T {Ckick: the rise of dis_b
arms the kick at power-up
and after IDDQ} -80 520 0 0 0.2 0.2 {}
T {holds the kick off in IDDQ} 240 720 0 0 0.2 0.2 {}
T {one tenth of a branch, two
in series like the mirrors} 760 60 0 0 0.2 0.2 {}
T {cascode, so the replica
sees real core current} 760 240 0 0 0.2 0.2 {}
T {3.7 MOhm tracks r_vbe} 600 380 0 0 0.2 0.2 {}
T {2.0 MOhm and four pnps, conduct
once VBE falls below the threshold,
so the hot release is later} 330 640 0 0 0.2 0.2 {}
T {threshold, moderate inversion at
the pull-up current; short, so its
gate adds little lag to sense} 780 690 0 0 0.2 0.2 {}
T {kick of 2.0 to 5.0 uA, above
the amplifier tail; Rkick slows
its rise with vdd} 1100 370 0 0 0.2 0.2 {}
T {stacked for leakage onto vg} 1100 450 0 0 0.2 0.2 {}
T {open in IDDQ} 1080 570 0 0 0.2 0.2 {}
T {pulls vc low so the
cascodes conduct
while the kick acts} 700 420 0 0 0.2 0.2 {}
T {stacked} 760 500 0 0 0.2 0.2 {}
T {Mtr1 to Mtr6: weak pull-up that
arms the kick whenever the core
is off, after a brownout too;
L 16, since W 0.42 at L 20
fails the ss model check} -90 500 0 0 0.2 0.2 {}
N -100 0 690 0 {lab=vdd}
N -400 0 -250 0 {lab=vdd}
N -250 0 -150 0 {lab=vdd}
N -150 0 -100 0 {lab=vdd}
N -100 800 -10 800 {lab=vss}
N -400 800 -340 800 {lab=vss}
N -340 800 -260 800 {lab=vss}
N -260 800 -180 800 {lab=vss}
N -180 800 -140 800 {lab=vss}
N -140 800 -100 800 {lab=vss}
N -10 800 1020 800 {lab=vss}
N 220 60 220 0 {lab=vdd}
N 220 90 250 90 {lab=vdd}
N 250 410 250 0 {lab=vdd}
N 220 170 250 170 {lab=vdd}
N 220 250 250 250 {lab=vdd}
N 220 120 220 130 {lab=pu0}
N 220 130 220 140 {lab=pu0}
N 220 200 220 220 {lab=um}
N 180 170 140 170 {lab=vg}
N 180 250 140 250 {lab=vg}
N 140 170 140 250 {lab=vg}
N -100 90 180 90 {lab=dis}
N 120 90 120 700 {lab=dis}
N 120 700 180 700 {lab=dis}
N 220 280 220 290 {lab=ud}
N 220 290 220 300 {lab=ud}
N 220 360 220 380 {lab=lim1}
N 220 440 220 620 {lab=kick}
N 220 330 250 330 {lab=vdd}
N 220 410 250 410 {lab=vdd}
N 180 330 160 330 {lab=vss}
N 180 410 160 410 {lab=vss}
N 160 330 160 430 {lab=vss}
N 220 670 220 620 {lab=kick}
N 220 620 960 620 {lab=kick}
N 220 730 220 800 {lab=vss}
N 220 700 280 700 {lab=vss}
N 280 700 280 800 {lab=vss}
N 280 570 280 620 {lab=kick}
N 280 510 280 490 {lab=dis_b}
N 660 60 660 0 {lab=vdd}
N 660 90 690 90 {lab=vdd}
N 660 170 690 170 {lab=vdd}
N 660 250 690 250 {lab=vdd}
N 690 250 690 0 {lab=vdd}
N 620 90 600 90 {lab=vg}
N 620 170 600 170 {lab=vg}
N 600 90 600 170 {lab=vg}
N 620 250 600 250 {lab=vc}
N 660 120 660 140 {lab=rm}
N 660 200 660 220 {lab=rc}
N 660 280 660 700 {lab=sense}
N 660 700 680 700 {lab=sense}
N 660 320 440 320 {lab=sense}
N 560 320 560 370 {lab=sense}
N 440 320 440 370 {lab=sense}
N 560 430 560 800 {lab=vss}
N 580 400 600 400 {lab=vss}
N 600 400 600 460 {lab=vss}
N 600 460 560 460 {lab=vss}
N 460 400 480 400 {lab=vss}
N 440 430 440 460 {lab=sh}
N 360 460 540 460 {lab=sh}
N 320 580 540 580 {lab=vss}
N 360 460 360 490 {lab=sh}
N 360 550 360 580 {lab=vss}
N 320 520 320 580 {lab=vss}
N 420 460 420 490 {lab=sh}
N 420 550 420 580 {lab=vss}
N 380 520 380 580 {lab=vss}
N 480 460 480 490 {lab=sh}
N 480 550 480 580 {lab=vss}
N 440 520 440 580 {lab=vss}
N 540 460 540 490 {lab=sh}
N 540 550 540 580 {lab=vss}
N 500 520 500 580 {lab=vss}
N 720 670 720 620 {lab=kick}
N 720 730 720 800 {lab=vss}
N 720 700 750 700 {lab=vss}
N 750 700 750 800 {lab=vss}
N 900 410 900 430 {lab=kc1}
N 1020 410 1020 430 {lab=kg1}
N 1020 490 1020 510 {lab=kg2}
N 960 620 960 380 {lab=kick}
N 940 380 980 380 {lab=kick}
N 940 460 960 460 {lab=kick}
N 960 460 980 460 {lab=kick}
N 900 490 900 800 {lab=vss}
N 1020 570 1020 600 {lab=kg3}
N 1020 660 1020 800 {lab=vss}
N 1000 630 980 630 {lab=vss}
N 980 630 980 800 {lab=vss}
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
N 40 130 220 130 {lab=pu0}
N 40 550 100 550 {lab=ud}
N 100 550 100 290 {lab=ud}
N 40 520 70 520 {lab=vdd}
N 70 520 70 460 {lab=vdd}
N 100 290 220 290 {lab=ud}
N 40 160 70 160 {lab=vdd}
N 0 160 -10 160 {lab=vss}
N 40 220 70 220 {lab=vdd}
N 0 220 -10 220 {lab=vss}
N 40 280 70 280 {lab=vdd}
N 0 280 -10 280 {lab=vss}
N 40 340 70 340 {lab=vdd}
N 0 340 -10 340 {lab=vss}
N 40 400 70 400 {lab=vdd}
N 0 400 -10 400 {lab=vss}
N 40 460 70 460 {lab=vdd}
N 0 460 -10 460 {lab=vss}
N 70 220 70 160 {lab=vdd}
N -10 160 -10 220 {lab=vss}
N 70 280 70 220 {lab=vdd}
N -10 220 -10 280 {lab=vss}
N 70 340 70 280 {lab=vdd}
N -10 280 -10 340 {lab=vss}
N 70 400 70 340 {lab=vdd}
N -10 340 -10 400 {lab=vss}
N 70 460 70 400 {lab=vdd}
N -10 400 -10 460 {lab=vss}
N 70 160 70 0 {lab=vdd}
N -10 460 -10 800 {lab=vss}
N -280 130 -280 110 {lab=pu0}
N -280 160 -250 160 {lab=vdd}
N -320 160 -340 160 {lab=vss}
N -280 220 -250 220 {lab=vdd}
N -320 220 -340 220 {lab=vss}
N -280 280 -250 280 {lab=vdd}
N -320 280 -340 280 {lab=vss}
N -280 340 -250 340 {lab=vdd}
N -320 340 -340 340 {lab=vss}
N -280 400 -250 400 {lab=vdd}
N -320 400 -340 400 {lab=vss}
N -280 460 -250 460 {lab=vdd}
N -320 460 -340 460 {lab=vss}
N -250 220 -250 160 {lab=vdd}
N -340 160 -340 220 {lab=vss}
N -250 280 -250 220 {lab=vdd}
N -340 220 -340 280 {lab=vss}
N -250 340 -250 280 {lab=vdd}
N -340 280 -340 340 {lab=vss}
N -250 400 -250 340 {lab=vdd}
N -340 340 -340 400 {lab=vss}
N -250 460 -250 400 {lab=vdd}
N -340 400 -340 460 {lab=vss}
N -250 160 -250 0 {lab=vdd}
N -340 460 -340 800 {lab=vss}
N -280 490 -280 580 {lab=det}
N -280 580 -280 670 {lab=det}
N -280 580 -220 580 {lab=det}
N -280 730 -280 800 {lab=vss}
N -280 700 -260 700 {lab=vss}
N -260 700 -260 800 {lab=vss}
N -220 560 -220 580 {lab=det}
N -220 580 -220 660 {lab=det}
N -180 590 -180 610 {lab=sw}
N -180 610 -180 630 {lab=sw}
N -180 610 -120 610 {lab=sw}
N -180 530 -180 510 {lab=pu0}
N -180 560 -150 560 {lab=vdd}
N -150 560 -150 0 {lab=vdd}
N -180 660 -140 660 {lab=vss}
N -140 660 -140 800 {lab=vss}
N -180 690 -180 800 {lab=vss}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 800 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 1200 330 0 0 {name=p3 lab=vg}
C {devices/iopin.sym} 1200 250 0 0 {name=p4 lab=vc}
C {devices/ipin.sym} -100 90 0 0 {name=p5 lab=dis}
C {devices/ipin.sym} 1200 540 0 1 {name=p6 lab=dis_b}
C {sky130_fd_pr/pfet_01v8.sym} 200 90 0 0 {name=Mpen W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=Mhold W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=Mkg1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=Mkg2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 1 {name=Mkg3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 380 0 1 {name=Mkc1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 460 0 1 {name=Mkc2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 900 420 0 0 {name=l15 lab=kc1}
C {devices/lab_wire.sym} 1020 420 0 0 {name=l16 lab=kg1}
C {devices/lab_wire.sym} 1020 500 0 0 {name=l17 lab=kg2}
C {devices/lab_pin.sym} 870 380 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 870 460 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1050 380 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1050 460 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 990 540 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 170 0 0 {name=Mup1 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 250 0 0 {name=Mup2 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 90 0 0 {name=Mrep1 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 170 0 0 {name=Mrep2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 250 0 0 {name=Mrepc W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 400 2 0 {name=Rsense L=1183.2 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 440 400 2 0 {name=Rshunt L=612 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 340 520 0 0 {name=Qshunt1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 400 520 0 0 {name=Qshunt2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 460 520 0 0 {name=Qshunt3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 520 520 0 0 {name=Qshunt4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 700 0 0 {name=Msense W=1.35 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 540 0 0 {name=Ckick model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 220 130 0 0 {name=l1 lab=pu0}
C {devices/lab_wire.sym} 220 210 0 0 {name=l2 lab=um}
C {devices/lab_pin.sym} 140 170 0 0 {name=l3 lab=vg}
C {devices/lab_pin.sym} 280 490 0 0 {name=l4 lab=dis_b}
C {devices/lab_wire.sym} 660 130 0 0 {name=l5 lab=rm}
C {devices/lab_wire.sym} 660 210 0 0 {name=l6 lab=rc}
C {devices/lab_pin.sym} 600 90 0 0 {name=l8 lab=vg}
C {devices/lab_pin.sym} 600 250 0 0 {name=l9 lab=vc}
C {devices/lab_wire.sym} 520 320 0 0 {name=l12 lab=sense}
C {devices/lab_wire.sym} 500 460 0 0 {name=l13 lab=sh}
C {devices/lab_pin.sym} 480 400 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 320 580 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 160 430 0 0 {name=l26 lab=vss}
C {devices/lab_wire.sym} 220 290 0 0 {name=l27 lab=ud}
C {devices/lab_wire.sym} 220 370 0 0 {name=l28 lab=lim1}
C {devices/lab_wire.sym} 400 620 0 0 {name=l14 lab=kick}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1020 630 0 0 {name=Rkick L=45 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_wire.sym} 1020 590 0 0 {name=l23 lab=kg3}
C {sky130_fd_pr/pfet_01v8.sym} 200 330 0 0 {name=Mlim1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 410 0 0 {name=Mlim2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Mlim1, Mlim2: bound the pull-up
below the threshold device, so an
operating point cannot hold the kick on} 270 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 160 0 0 {name=Mtr1 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 220 0 0 {name=Mtr2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 280 0 0 {name=Mtr3 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 340 0 0 {name=Mtr4 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 400 0 0 {name=Mtr5 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 460 0 0 {name=Mtr6 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 190 0 1 {name=l40 lab=tr1}
C {devices/lab_pin.sym} 40 250 0 1 {name=l41 lab=tr2}
C {devices/lab_pin.sym} 40 310 0 1 {name=l42 lab=tr3}
C {devices/lab_pin.sym} 40 370 0 1 {name=l43 lab=tr4}
C {devices/lab_pin.sym} 40 430 0 1 {name=l44 lab=tr5}
C {sky130_fd_pr/pfet_01v8.sym} -300 160 0 0 {name=Mdp1 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 220 0 0 {name=Mdp2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 280 0 0 {name=Mdp3 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 340 0 0 {name=Mdp4 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=Mdp5 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 460 0 0 {name=Mdp6 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 190 0 1 {name=l60 lab=dp1}
C {devices/lab_pin.sym} -280 250 0 1 {name=l61 lab=dp2}
C {devices/lab_pin.sym} -280 310 0 1 {name=l62 lab=dp3}
C {devices/lab_pin.sym} -280 370 0 1 {name=l63 lab=dp4}
C {devices/lab_pin.sym} -280 430 0 1 {name=l64 lab=dp5}
C {sky130_fd_pr/pfet_01v8.sym} 20 520 0 0 {name=Mts W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 490 0 1 {name=l45 lab=tr}
C {devices/lab_pin.sym} 0 520 0 0 {name=l46 lab=sw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 700 0 0 {name=Mdet W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 560 0 0 {name=Msw1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 660 0 0 {name=Msw2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -250 580 0 0 {name=l47 lab=det}
C {devices/lab_pin.sym} -120 610 0 1 {name=l48 lab=sw}
C {devices/lab_pin.sym} -280 110 0 0 {name=l49 lab=pu0}
C {devices/lab_pin.sym} -180 510 0 0 {name=l50 lab=pu0}
C {devices/lab_pin.sym} -320 700 0 0 {name=l51 lab=sense}
T {Mdp1 to Mdp6 against Mdet: det falls
once the replica carries well under
its release current; a pull-up of its
own, so Mdet never pulls on the kick} -560 40 0 0 0.2 0.2 {}
T {Mdet: W/L twelve times
Msense's, and small, so
it adds little lag to sense} -480 620 0 0 0.2 0.2 {}
T {Msw1, Msw2: sw rises with the
core's current, and Mts then stops
the trickle, so the release point
does not follow vdd} -200 420 0 0 0.2 0.2 {}
