v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vbe_buffer: folded-cascode follower that copies va onto the test pad} -100 -110 0 0 0.4 0.4 {}
T {header; cuts lvt leakage off,
5 to 11 mV drop on} 230 40 0 0 0.2 0.2 {}
T {one finger of the 24 uA
sources; lvt for 1.4 V} 310 195 0 0 0.2 0.2 {}
T {stops the reference
copy when off} -90 370 0 0 0.2 0.2 {}
T {three copies of the core's
diode, 1.2 uA, gates
only on vnb} -90 490 0 0 0.2 0.2 {}
T {clamp off; pulled low so
vbp charges fast on enable} 485 510 0 0 0.2 0.2 {}
T {copy into the tail diode} 790 195 0 0 0.2 0.2 {}
T {one finger of the tail} 725 510 0 0 0.2 0.2 {}
T {clamp off} 965 510 0 0 0.2 0.2 {}
T {copy into the NMOS
cascode bias} 1270 195 0 0 0.2 0.2 {}
T {long, about 0.25 V across
the NMOS mirror} 1205 510 0 0 0.2 0.2 {}
T {clamp off} 1445 510 0 0 0.2 0.2 {}
T {leaves 0.32 to 0.43 V
across the PMOS sources} 1750 195 0 0 0.2 0.2 {}
T {sink for the PMOS
cascode bias} 1685 510 0 0 0.2 0.2 {}
T {clamp off, to vss so the lvt
diode holds no rail charge} 1925 510 0 0 0.2 0.2 {}
T {M19, M20: input cascodes remove
the pair's output conductance} 2180 215 0 0 0.2 0.2 {}
T {520 um2 for 0.34 mV pair
sigma; gm 340 to 465 uS} 2060 460 0 0 0.2 0.2 {}
T {feedback side,
sensed on the pad} 2560 445 0 0 0.2 0.2 {}
T {34 uA tail; Vds 0.15 V at ff_hot
against 80 mV Vdsat} 2400 560 0 0 0.2 0.2 {}
T {off: the tail to
tail_ref} 2720 620 0 0 0.2 0.2 {}
T {M21, M22: 24 uA sources; long for
offset share and output resistance} 3110 195 0 0 0.2 0.2 {}
T {M23: about 7 uA; L 4 for intrinsic gain
M24: output cascode, 66 dB with the
10 MOhm pad} 3110 325 0 0 0.2 0.2 {}
T {M25, M26:
mirror cascodes} 3110 440 0 0 0.2 0.2 {}
T {M27, M28: low-voltage
cascode mirror, small
offset share} 3110 620 0 0 0.2 0.2 {}
T {holds the output
low when off} 3330 600 0 0 0.2 0.2 {}
T {0.8 kOhm at tt; its drop
is inside the loop} 3490 590 0 0 0.2 0.2 {}
T {conducts at ss_cold
where the NMOS is weak} 3760 440 0 0 0.2 0.2 {}
T {equals the input device's
gate on node a, its channel
on tail_ref, so a and b see
the same load at power-up} 3960 600 0 0 0.2 0.2 {}
N -100 0 150 0 {lab=vdd}
N 120 40 120 0 {lab=vdd}
N 120 70 150 70 {lab=vdd}
N 150 70 150 0 {lab=vdd}
N 120 100 120 140 {lab=rail}
N 120 140 3000 140 {lab=rail}
N -100 70 80 70 {lab=en_b}
N -100 700 3860 700 {lab=vss}
N 3860 700 4020 700 {lab=vss}
N 4020 700 4050 700 {lab=vss}
N 200 190 200 140 {lab=rail}
N 200 220 230 220 {lab=vdd}
N 160 220 140 220 {lab=vbp}
N 140 220 140 270 {lab=vbp}
N 140 270 200 270 {lab=vbp}
N 200 250 200 280 {lab=vbp}
N 200 280 200 310 {lab=vbp}
N 200 370 200 430 {lab=ref}
N 200 490 200 700 {lab=vss}
N 200 460 230 460 {lab=vss}
N 230 460 230 700 {lab=vss}
N 200 340 230 340 {lab=vss}
N -100 340 160 340 {lab=en}
N -100 460 160 460 {lab=vnb}
N 440 430 440 280 {lab=vbp}
N 440 490 440 700 {lab=vss}
N 400 460 380 460 {lab=en_b}
N 440 460 470 460 {lab=vss}
N 470 460 470 700 {lab=vss}
N 200 280 440 280 {lab=vbp}
N 440 280 620 280 {lab=vbp}
N 620 280 620 220 {lab=vbp}
N 620 220 640 220 {lab=vbp}
N 680 190 680 140 {lab=rail}
N 680 220 710 220 {lab=vdd}
N 680 250 680 380 {lab=vbn}
N 680 380 680 430 {lab=vbn}
N 640 460 620 460 {lab=vbn}
N 620 460 620 400 {lab=vbn}
N 620 400 680 400 {lab=vbn}
N 680 490 680 700 {lab=vss}
N 680 460 710 460 {lab=vss}
N 710 460 710 700 {lab=vss}
N 920 430 920 380 {lab=vbn}
N 920 490 920 700 {lab=vss}
N 880 460 860 460 {lab=en_b}
N 920 460 950 460 {lab=vss}
N 950 460 950 700 {lab=vss}
N 680 380 920 380 {lab=vbn}
N 1160 190 1160 140 {lab=rail}
N 1160 220 1190 220 {lab=vdd}
N 1120 220 1100 220 {lab=vbp}
N 1160 250 1160 380 {lab=vbnc}
N 1160 380 1160 430 {lab=vbnc}
N 1120 460 1100 460 {lab=vbnc}
N 1100 460 1100 400 {lab=vbnc}
N 1100 400 1160 400 {lab=vbnc}
N 1160 490 1160 700 {lab=vss}
N 1160 460 1190 460 {lab=vss}
N 1190 460 1190 700 {lab=vss}
N 1400 430 1400 380 {lab=vbnc}
N 1400 490 1400 700 {lab=vss}
N 1360 460 1340 460 {lab=en_b}
N 1400 460 1430 460 {lab=vss}
N 1430 460 1430 700 {lab=vss}
N 1160 380 1400 380 {lab=vbnc}
N 1640 190 1640 140 {lab=rail}
N 1640 220 1670 220 {lab=vdd}
N 1600 220 1580 220 {lab=vbpc}
N 1580 220 1580 270 {lab=vbpc}
N 1580 270 1640 270 {lab=vbpc}
N 1640 250 1640 380 {lab=vbpc}
N 1640 380 1640 430 {lab=vbpc}
N 1600 460 1580 460 {lab=vbn}
N 1640 490 1640 700 {lab=vss}
N 1640 460 1670 460 {lab=vss}
N 1670 460 1670 700 {lab=vss}
N 1880 430 1880 380 {lab=vbpc}
N 1880 490 1880 700 {lab=vss}
N 1840 460 1820 460 {lab=en_b}
N 1880 460 1910 460 {lab=vss}
N 1910 460 1910 700 {lab=vss}
N 1640 380 1880 380 {lab=vbpc}
N 2240 340 2220 340 {lab=vbnc}
N 2480 340 2460 340 {lab=vbnc}
N 2280 370 2280 400 {lab=drain_a}
N 2520 370 2520 400 {lab=drain_b}
N 2280 340 2310 340 {lab=vss}
N 2280 430 2310 430 {lab=vss}
N 2520 340 2550 340 {lab=vss}
N 2520 430 2490 430 {lab=vss}
N 2140 430 2240 430 {lab=vin}
N 2560 430 2620 430 {lab=fb}
N 2280 460 2280 490 {lab=tail}
N 2280 490 2680 490 {lab=tail}
N 2520 460 2520 490 {lab=tail}
N 2360 530 2360 490 {lab=tail}
N 2680 530 2680 490 {lab=tail}
N 2360 590 2360 610 {lab=sink}
N 2360 670 2360 700 {lab=vss}
N 2360 640 2390 640 {lab=vss}
N 2320 640 2300 640 {lab=soft}
N 2680 590 2680 620 {lab=tail_ref}
N 2360 560 2390 560 {lab=vss}
N 2390 560 2390 640 {lab=vss}
N 2390 640 2390 700 {lab=vss}
N 2680 560 2710 560 {lab=vss}
N 2710 560 2710 700 {lab=vss}
N 2320 560 2300 560 {lab=vbn}
N 2640 560 2620 560 {lab=en_b}
N 2800 190 2800 140 {lab=rail}
N 3000 190 3000 140 {lab=rail}
N 2840 220 2960 220 {lab=vbp}
N 2840 350 2960 350 {lab=vbpc}
N 2840 470 2860 470 {lab=vbnc}
N 2860 470 2960 470 {lab=vbnc}
N 2840 590 2900 590 {lab=gate_n}
N 2900 590 2960 590 {lab=gate_n}
N 2800 250 2800 280 {lab=fold_a}
N 2800 280 2800 320 {lab=fold_a}
N 3000 250 3000 300 {lab=fold_b}
N 3000 300 3000 320 {lab=fold_b}
N 2800 380 2800 410 {lab=gate_n}
N 2800 410 2800 440 {lab=gate_n}
N 3000 380 3000 410 {lab=out}
N 3000 410 3000 440 {lab=out}
N 2800 500 2800 560 {lab=sink_a}
N 3000 500 3000 560 {lab=sink_b}
N 2800 620 2800 700 {lab=vss}
N 3000 620 3000 700 {lab=vss}
N 2800 410 2900 410 {lab=gate_n}
N 2900 410 2900 590 {lab=gate_n}
N 2280 310 2280 280 {lab=fold_a}
N 2280 280 2800 280 {lab=fold_a}
N 2520 310 2520 300 {lab=fold_b}
N 2520 300 3000 300 {lab=fold_b}
N 2800 220 2770 220 {lab=vdd}
N 3000 220 3030 220 {lab=vdd}
N 2800 350 2770 350 {lab=vdd}
N 3000 350 3030 350 {lab=vdd}
N 2800 470 2770 470 {lab=vss}
N 3000 470 3030 470 {lab=vss}
N 2800 590 2770 590 {lab=vss}
N 2770 590 2770 700 {lab=vss}
N 3000 590 3030 590 {lab=vss}
N 3030 590 3030 700 {lab=vss}
N 3000 410 3720 410 {lab=out}
N 3280 410 3280 530 {lab=out}
N 3280 590 3280 700 {lab=vss}
N 3280 560 3310 560 {lab=vss}
N 3310 560 3310 700 {lab=vss}
N 3240 560 3220 560 {lab=en_b}
N 3480 410 3480 470 {lab=out}
N 3720 410 3720 470 {lab=out}
N 3480 530 3480 560 {lab=pad}
N 3480 560 3720 560 {lab=pad}
N 3720 560 3720 530 {lab=pad}
N 3720 560 3820 560 {lab=pad}
N 3440 500 3420 500 {lab=en}
N 3760 500 3780 500 {lab=en_b}
N 3480 500 3510 500 {lab=vss}
N 3720 500 3690 500 {lab=vdd}
N 3860 640 3860 700 {lab=vss}
N 3840 640 3860 640 {lab=vss}
N 3840 610 3900 610 {lab=tail_ref}
N 3840 670 3900 670 {lab=tail_ref}
N 3900 610 3900 640 {lab=tail_ref}
N 3900 640 3900 670 {lab=tail_ref}
N 3720 640 3800 640 {lab=vmatch}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 700 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 2140 430 0 0 {name=p3 lab=vin}
C {devices/ipin.sym} 3720 640 0 0 {name=p4 lab=vmatch}
C {devices/ipin.sym} 2620 430 0 1 {name=p5 lab=fb}
C {devices/iopin.sym} 3820 560 0 0 {name=p6 lab=pad}
C {devices/ipin.sym} -100 460 0 0 {name=p7 lab=vnb}
C {devices/ipin.sym} -100 340 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -100 70 0 0 {name=p9 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 100 70 0 0 {name=M1 W=100 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 460 0 0 {name=M2 W=3 L=4 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 340 0 0 {name=M3 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 220 0 0 {name=M4 W=12 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 460 0 0 {name=M5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 220 0 0 {name=M6 W=12 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 460 0 0 {name=M7 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=M8 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 220 0 0 {name=M9 W=12 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 460 0 0 {name=M10 W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 460 0 0 {name=M11 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 460 0 0 {name=M12 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 220 0 0 {name=M13 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 460 0 0 {name=M14 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 560 0 0 {name=M15 W=120 L=1 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 560 0 0 {name=M16 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 430 0 0 {name=M17 W=260 L=2 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 430 0 1 {name=M18 W=260 L=2 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 340 0 0 {name=M19 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 340 0 0 {name=M20 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 220 0 1 {name=M21 W=240 L=12 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 220 0 0 {name=M22 W=240 L=12 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 350 0 1 {name=M23 W=40 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 350 0 0 {name=M24 W=40 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 470 0 1 {name=M25 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 470 0 0 {name=M26 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 590 0 1 {name=M27 W=32 L=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 590 0 0 {name=M28 W=32 L=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3260 560 0 0 {name=M29 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3460 500 0 0 {name=M30 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3740 500 2 0 {name=M31 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 640 0 0 {name=M32 W=260 L=2 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 300 140 0 0 {name=l1 lab=rail}
C {devices/lab_pin.sym} 230 220 0 1 {name=l2 lab=vdd}
C {devices/lab_wire.sym} 200 400 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 230 340 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 380 460 0 0 {name=l5 lab=en_b}
C {devices/lab_wire.sym} 320 280 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 710 220 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 860 460 0 0 {name=l8 lab=en_b}
C {devices/lab_wire.sym} 800 380 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 1190 220 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 1340 460 0 0 {name=l12 lab=en_b}
C {devices/lab_wire.sym} 1280 380 0 0 {name=l13 lab=vbnc}
C {devices/lab_pin.sym} 1670 220 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l16 lab=en_b}
C {devices/lab_wire.sym} 1760 380 0 0 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 2220 340 0 0 {name=l18 lab=vbnc}
C {devices/lab_pin.sym} 2460 340 0 0 {name=l19 lab=vbnc}
C {devices/lab_wire.sym} 2280 380 0 0 {name=l20 lab=drain_a}
C {devices/lab_wire.sym} 2520 390 0 0 {name=l21 lab=drain_b}
C {devices/lab_pin.sym} 2310 340 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2310 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2550 340 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 2490 430 0 0 {name=l25 lab=vss}
C {devices/lab_wire.sym} 2320 490 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 2300 560 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 2620 560 0 0 {name=l28 lab=en_b}
C {devices/lab_wire.sym} 2900 220 0 0 {name=l29 lab=vbp}
C {devices/lab_wire.sym} 2900 350 0 0 {name=l30 lab=vbpc}
C {devices/lab_wire.sym} 2950 470 0 0 {name=l31 lab=vbnc}
C {devices/lab_wire.sym} 2800 530 0 0 {name=l32 lab=sink_a}
C {devices/lab_wire.sym} 3000 530 0 0 {name=l33 lab=sink_b}
C {devices/lab_wire.sym} 2840 410 0 0 {name=l34 lab=gate_n}
C {devices/lab_wire.sym} 2580 280 0 0 {name=l35 lab=fold_a}
C {devices/lab_wire.sym} 2700 300 0 0 {name=l36 lab=fold_b}
C {devices/lab_pin.sym} 2770 220 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 3030 220 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2770 350 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 3030 350 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2770 470 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 3030 470 0 1 {name=l42 lab=vss}
C {devices/lab_wire.sym} 3120 410 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 3220 560 0 0 {name=l44 lab=en_b}
C {devices/lab_pin.sym} 3420 500 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 3780 500 0 1 {name=l46 lab=en_b}
C {devices/lab_pin.sym} 3510 500 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 3690 500 0 0 {name=l48 lab=vdd}
N 4020 450 4020 430 {lab=vdd}
N 4020 510 4020 540 {lab=tail_ref}
N 4020 540 4020 570 {lab=tail_ref}
N 4020 630 4020 700 {lab=vss}
N 4020 480 4050 480 {lab=vss}
N 4050 480 4050 600 {lab=vss}
N 4020 600 4050 600 {lab=vss}
N 4050 600 4050 700 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 480 0 0 {name=M33 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=M34 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 620 0 0 {name=l91 lab=tail_ref}
C {devices/lab_wire.sym} 4020 540 0 0 {name=l92 lab=tail_ref}
C {devices/lab_pin.sym} 4020 430 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 3980 480 0 0 {name=l94 lab=vin}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l95 lab=vnb}
T {M33, M34: tail_ref follows va at
the pair's working current density,
so the input device's channel charge
stays put when the buffer turns on
or off; 35 nA, from vnb} 4080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 640 0 0 {name=M35 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 640 0 0 {name=l96 lab=soft}
C {devices/lab_wire.sym} 2360 600 0 0 {name=l97 lab=sink}
T {M35: the sink ramps in as soft
rises, so the tail cannot collapse
while the bias settles at turn-on} 2400 620 0 0 0.2 0.2 {}
N 2120 530 2120 510 {lab=rail}
N 2120 590 2120 605 {lab=soft}
N 2120 605 2120 620 {lab=soft}
N 2120 605 2200 605 {lab=soft}
N 2080 560 2060 560 {lab=vbp}
N 2120 560 2150 560 {lab=vdd}
N 2120 680 2120 700 {lab=vss}
N 2080 650 2060 650 {lab=en_b}
N 2120 650 2150 650 {lab=vss}
N 2150 650 2150 700 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 560 0 0 {name=M36 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 650 0 0 {name=M37 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 510 0 0 {name=l98 lab=rail}
C {devices/lab_pin.sym} 2200 605 0 1 {name=l99 lab=soft}
C {devices/lab_pin.sym} 2060 560 0 0 {name=l100 lab=vbp}
C {devices/lab_pin.sym} 2150 560 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2060 650 0 0 {name=l102 lab=en_b}
T {M36 to M38: a copy of the source
bias, 30 nA, charges soft and the
gate of M38 over about 20 us;
soft held low in every other mode} 1860 500 0 0 0.2 0.2 {}
N 2200 605 2220 605 {lab=soft}
N 2220 605 2220 650 {lab=soft}
N 2220 650 2240 650 {lab=soft}
N 2280 620 2280 630 {lab=vss}
N 2280 630 2280 650 {lab=vss}
N 2280 650 2280 680 {lab=vss}
N 2280 680 2280 700 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 650 0 0 {name=M38 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3900 640 0 1 {name=l90 lab=tail_ref}
