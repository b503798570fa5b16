v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mode_drivers: delayed disable and the test enables} -160 -100 0 0 0.4 0.4 {}
T {fast release; L 0.5 leaks
0.004 nA off at ff_hot} 200 40 0 0 0.2 0.2 {}
T {weak pull-down, about 2 uA,
sets the delay} 200 180 0 0 0.2 0.2 {}
T {stacked so a short pulse
must first discharge mid} 200 325 0 0 0.2 0.2 {}
T {0.5 pF in inversion; L 6
keeps 160 ns at ff, -20 C} 500 320 0 0 0.2 0.2 {}
T {first inverter} 820 60 0 0 0.2 0.2 {}
T {W 1 for a fast
release at ss_cold} 820 250 0 0 0.2 0.2 {}
T {wide to release
dis_b quickly} 1150 60 0 0 0.2 0.2 {}
T {minimum length, off
only in normal modes} 1150 250 0 0 0.2 0.2 {}
T {off in IDDQ, L 0.5
for leakage} 500 560 0 0 0.2 0.2 {}
T {drives up to 100 fF} 500 750 0 0 0.2 0.2 {}
T {drives up to 100 fF} 820 560 0 0 0.2 0.2 {}
T {off in IDDQ; minimum NMOS
leaks about 0.03 nA} 820 750 0 0 0.2 0.2 {}
N -160 0 1110 0 {lab=vdd}
N -160 400 1110 400 {lab=vss}
N 120 60 120 0 {lab=vdd}
N 120 90 150 90 {lab=vdd}
N 150 90 150 0 {lab=vdd}
N 120 120 120 180 {lab=delay}
N 120 240 120 270 {lab=mid}
N 120 330 120 400 {lab=vss}
N 120 300 150 300 {lab=vss}
N 150 300 150 400 {lab=vss}
N 120 210 150 210 {lab=vss}
N 80 90 60 90 {lab=disable_request}
N 60 90 60 210 {lab=disable_request}
N 60 210 60 300 {lab=disable_request}
N 60 300 80 300 {lab=disable_request}
N 60 210 80 210 {lab=disable_request}
N -160 150 60 150 {lab=disable_request}
N 120 150 380 150 {lab=delay}
N 380 150 700 150 {lab=delay}
N 380 150 380 300 {lab=delay}
N 380 300 400 300 {lab=delay}
N 440 270 470 270 {lab=vss}
N 470 270 470 300 {lab=vss}
N 470 300 470 400 {lab=vss}
N 440 300 470 300 {lab=vss}
N 440 330 440 400 {lab=vss}
N 760 60 760 0 {lab=vdd}
N 760 90 790 90 {lab=vdd}
N 790 90 790 0 {lab=vdd}
N 760 330 760 400 {lab=vss}
N 760 300 790 300 {lab=vss}
N 790 300 790 400 {lab=vss}
N 720 90 700 90 {lab=delay}
N 700 90 700 300 {lab=delay}
N 700 300 720 300 {lab=delay}
N 760 120 760 270 {lab=dis}
N 1080 60 1080 0 {lab=vdd}
N 1080 90 1110 90 {lab=vdd}
N 1110 90 1110 0 {lab=vdd}
N 1080 330 1080 400 {lab=vss}
N 1080 300 1110 300 {lab=vss}
N 1110 300 1110 400 {lab=vss}
N 1040 90 1020 90 {lab=dis}
N 1020 90 1020 300 {lab=dis}
N 1020 300 1040 300 {lab=dis}
N 1080 120 1080 270 {lab=dis_b}
N 760 200 1020 200 {lab=dis}
N 1080 200 1240 200 {lab=dis_b}
N 900 200 900 360 {lab=dis}
N 900 360 1240 360 {lab=dis}
N -160 500 790 500 {lab=vdd}
N -160 900 790 900 {lab=vss}
N 440 560 440 500 {lab=vdd}
N 440 590 470 590 {lab=vdd}
N 470 590 470 500 {lab=vdd}
N 440 830 440 900 {lab=vss}
N 440 800 470 800 {lab=vss}
N 470 800 470 900 {lab=vss}
N 400 590 380 590 {lab=test_n}
N 380 590 380 800 {lab=test_n}
N 380 800 400 800 {lab=test_n}
N 440 620 440 770 {lab=en}
N 760 560 760 500 {lab=vdd}
N 760 590 790 590 {lab=vdd}
N 790 590 790 500 {lab=vdd}
N 760 830 760 900 {lab=vss}
N 760 800 790 800 {lab=vss}
N 790 800 790 900 {lab=vss}
N 720 590 700 590 {lab=en}
N 700 590 700 800 {lab=en}
N 700 800 720 800 {lab=en}
N 760 620 760 770 {lab=en_b}
N -160 700 380 700 {lab=test_n}
N 440 700 700 700 {lab=en}
N 760 700 1240 700 {lab=en_b}
N 580 700 580 860 {lab=en}
N 580 860 1240 860 {lab=en}
C {devices/iopin.sym} -160 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -160 150 0 0 {name=p3 lab=disable_request}
C {devices/ipin.sym} -160 700 0 0 {name=p4 lab=test_n}
C {devices/opin.sym} 1240 360 0 0 {name=p5 lab=dis}
C {devices/opin.sym} 1240 200 0 0 {name=p6 lab=dis_b}
C {devices/opin.sym} 1240 860 0 0 {name=p7 lab=en}
C {devices/opin.sym} 1240 700 0 0 {name=p8 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 100 90 0 0 {name=M1 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 210 0 0 {name=M2 W=0.42 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M3 W=0.42 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M4 W=10 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 90 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 90 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 300 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 590 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 590 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 800 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 120 260 0 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} 150 210 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 300 150 0 0 {name=l3 lab=delay}
C {devices/lab_pin.sym} -160 500 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -160 900 0 0 {name=l5 lab=vss}
