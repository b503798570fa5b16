v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap_core: Banba core, PTAT and VBE currents summed into r_out} -160 -120 0 0 0.4 0.4 {}
T {Mdg2, Mdg1: pull vg to vdd
in IDDQ; L 1 and stacked
for leakage onto vg} -150 40 0 0 0.2 0.2 {}
T {Mdc2, Mdc1: pull vc
to vdd in IDDQ} 280 270 0 0 0.2 0.2 {}
T {narrow diode sets vc
a Vdsat below the
mirror gates} 480 140 0 0 0.2 0.2 {}
T {sinks one copy of the bias
current from the vc diode} 260 530 0 0 0.2 0.2 {}
T {uncascoded quarter copy,
0.43 uA, so the bias has
no zero state after IDDQ} 680 140 0 0 0.2 0.2 {}
T {bias diode that the amplifier
tail and the VBE buffer mirror} 680 530 0 0 0.2 0.2 {}
T {holds vnb and the
amplifier tail at vss} -150 520 0 0 0.2 0.2 {}
T {two 800 um2 in series, since
the models end at L 20; error
falls as 1 / L; lvt keeps vg
above 0.5 V at ss_cold} 1030 60 0 0 0.2 0.2 {}
T {cascode for supply rejection,
Vdsat 0.08 to 0.12 V} 1030 190 0 0 0.2 0.2 {}
T {unit device} 940 490 0 0 0.2 0.2 {}
T {r_vbe_a, 102 units,
slope -14 ppm/C
at tt} 1240 380 0 0 0.2 0.2 {}
T {equal Mmira1, Mmira2} 1790 70 0 0 0.2 0.2 {}
T {equals Mcasa} 1790 190 0 0 0.2 0.2 {}
T {r_vbe_b, 102 units} 1400 490 0 0 0.2 0.2 {}
T {r_ptat, 10 units} 1790 400 0 0 0.2 0.2 {}
T {Q2a to Q2h: eight unit devices, each its own instance for mismatch} 1800 620 0 0 0.2 0.2 {}
T {output branch,
equals Mmira} 3270 70 0 0 0.2 0.2 {}
T {output cascode, sets
PSRR against r_out} 3270 190 0 0 0.2 0.2 {}
T {r_out, 50 units,
vref within 0.3%
of 0.600 V at tt} 3215 455 0 0 0.2 0.2 {}
T {18 pF with r_out, 6.5 us,
holds vref under 0.66 V
while the kick overshoots
the branch current} 3420 470 0 0 0.2 0.2 {}
T {resistors: res_xhigh_po, w 2.85 um in 10 um units, few because each
unit is a behavioural resistor to the sign-off models;
the P end (the kit's r1) is the low end} 1800 660 0 0 0.25 0.25 {}
N -160 0 3190 0 {lab=vdd}
N -160 600 3400 600 {lab=vss}
N 80 60 80 0 {lab=vdd}
N 80 90 50 90 {lab=vdd}
N 50 90 50 0 {lab=vdd}
N 260 60 260 0 {lab=vdd}
N 260 90 290 90 {lab=vdd}
N 290 90 290 0 {lab=vdd}
N 80 170 50 170 {lab=vdd}
N 260 170 290 170 {lab=vdd}
N 80 120 80 140 {lab=dg}
N 260 120 260 140 {lab=dc}
N 120 90 180 90 {lab=dis_b}
N 180 90 220 90 {lab=dis_b}
N 120 170 180 170 {lab=dis_b}
N 180 170 220 170 {lab=dis_b}
N 180 90 180 170 {lab=dis_b}
N 180 170 180 290 {lab=dis_b}
N 180 290 -160 290 {lab=dis_b}
N 80 200 80 230 {lab=vg}
N 80 230 -160 230 {lab=vg}
N 460 250 460 450 {lab=vc}
N 260 200 260 250 {lab=vc}
N 260 250 260 330 {lab=vc}
N 260 330 -160 330 {lab=vc}
N 260 250 460 250 {lab=vc}
N 460 510 460 600 {lab=vss}
N 460 480 430 480 {lab=vss}
N 660 420 660 450 {lab=vnb}
N 500 480 560 480 {lab=vnb}
N 560 480 620 480 {lab=vnb}
N 560 480 560 420 {lab=vnb}
N 660 510 660 600 {lab=vss}
N 660 480 690 480 {lab=vss}
N 120 450 120 420 {lab=vnb}
N 120 420 660 420 {lab=vnb}
N 120 510 120 600 {lab=vss}
N 120 480 150 480 {lab=vss}
N 80 480 -160 480 {lab=dis}
N 660 420 760 420 {lab=vnb}
N 880 210 860 210 {lab=vc}
N 920 210 950 210 {lab=vdd}
N 920 240 920 340 {lab=va}
N 920 370 920 340 {lab=va}
N 920 340 1180 340 {lab=va}
N 1180 340 1180 370 {lab=va}
N 1180 340 1240 340 {lab=va}
N 920 430 920 600 {lab=vss}
N 880 400 860 400 {lab=vss}
N 860 400 860 470 {lab=vss}
N 860 470 920 470 {lab=vss}
N 1180 430 1180 600 {lab=vss}
N 1200 400 1220 400 {lab=vss}
N 1220 400 1220 470 {lab=vss}
N 1220 470 1180 470 {lab=vss}
N 1640 210 1620 210 {lab=vc}
N 1680 210 1710 210 {lab=vdd}
N 1680 240 1680 340 {lab=vb}
N 1520 370 1520 340 {lab=vb}
N 1520 340 1680 340 {lab=vb}
N 1680 370 1680 340 {lab=vb}
N 1680 340 1760 340 {lab=vb}
N 1520 430 1520 600 {lab=vss}
N 1540 400 1550 400 {lab=vss}
N 1550 400 1550 470 {lab=vss}
N 1550 470 1520 470 {lab=vss}
N 1700 400 1730 400 {lab=vss}
N 1680 430 1680 460 {lab=qb}
N 1680 460 3010 460 {lab=qb}
N 1820 490 1820 460 {lab=qb}
N 1820 550 1820 600 {lab=vss}
N 1780 520 1770 520 {lab=vss}
N 1770 520 1770 600 {lab=vss}
N 1990 490 1990 460 {lab=qb}
N 1990 550 1990 600 {lab=vss}
N 1950 520 1940 520 {lab=vss}
N 1940 520 1940 600 {lab=vss}
N 2160 490 2160 460 {lab=qb}
N 2160 550 2160 600 {lab=vss}
N 2120 520 2110 520 {lab=vss}
N 2110 520 2110 600 {lab=vss}
N 2330 490 2330 460 {lab=qb}
N 2330 550 2330 600 {lab=vss}
N 2290 520 2280 520 {lab=vss}
N 2280 520 2280 600 {lab=vss}
N 2500 490 2500 460 {lab=qb}
N 2500 550 2500 600 {lab=vss}
N 2460 520 2450 520 {lab=vss}
N 2450 520 2450 600 {lab=vss}
N 2670 490 2670 460 {lab=qb}
N 2670 550 2670 600 {lab=vss}
N 2630 520 2620 520 {lab=vss}
N 2620 520 2620 600 {lab=vss}
N 2840 490 2840 460 {lab=qb}
N 2840 550 2840 600 {lab=vss}
N 2800 520 2790 520 {lab=vss}
N 2790 520 2790 600 {lab=vss}
N 3010 490 3010 460 {lab=qb}
N 3010 550 3010 600 {lab=vss}
N 2970 520 2960 520 {lab=vss}
N 2960 520 2960 600 {lab=vss}
N 3120 210 3100 210 {lab=vc}
N 3160 210 3190 210 {lab=vdd}
N 3160 240 3160 340 {lab=vref}
N 3160 370 3160 340 {lab=vref}
N 3160 340 3400 340 {lab=vref}
N 3400 340 3400 370 {lab=vref}
N 3400 340 3480 340 {lab=vref}
N 3160 430 3160 600 {lab=vss}
N 3400 430 3400 600 {lab=vss}
N 3180 400 3200 400 {lab=vss}
N 3200 400 3200 470 {lab=vss}
N 3200 470 3160 470 {lab=vss}
N 920 30 920 0 {lab=vdd}
N 920 90 920 100 {lab=ma}
N 920 60 950 60 {lab=vdd}
N 920 130 950 130 {lab=vdd}
N 950 130 950 60 {lab=vdd}
N 950 60 950 0 {lab=vdd}
N 880 60 870 60 {lab=vg}
N 880 130 870 130 {lab=vg}
N 870 60 870 90 {lab=vg}
N 870 90 870 130 {lab=vg}
N 920 160 920 180 {lab=pa}
N 870 90 860 90 {lab=vg}
N 1680 30 1680 0 {lab=vdd}
N 1680 90 1680 100 {lab=mb}
N 1680 60 1710 60 {lab=vdd}
N 1680 130 1710 130 {lab=vdd}
N 1710 130 1710 60 {lab=vdd}
N 1710 60 1710 0 {lab=vdd}
N 1640 60 1630 60 {lab=vg}
N 1640 130 1630 130 {lab=vg}
N 1630 60 1630 90 {lab=vg}
N 1630 90 1630 130 {lab=vg}
N 1680 160 1680 180 {lab=pb}
N 1630 90 1620 90 {lab=vg}
N 3160 30 3160 0 {lab=vdd}
N 3160 90 3160 100 {lab=mo}
N 3160 60 3190 60 {lab=vdd}
N 3160 130 3190 130 {lab=vdd}
N 3190 130 3190 60 {lab=vdd}
N 3190 60 3190 0 {lab=vdd}
N 3120 60 3110 60 {lab=vg}
N 3120 130 3110 130 {lab=vg}
N 3110 60 3110 90 {lab=vg}
N 3110 90 3110 130 {lab=vg}
N 3160 160 3160 180 {lab=po}
N 3110 90 3100 90 {lab=vg}
N 660 30 660 0 {lab=vdd}
N 660 90 660 100 {lab=mn}
N 660 60 690 60 {lab=vdd}
N 660 130 690 130 {lab=vdd}
N 690 130 690 60 {lab=vdd}
N 690 60 690 0 {lab=vdd}
N 620 60 610 60 {lab=vg}
N 620 130 610 130 {lab=vg}
N 610 60 610 90 {lab=vg}
N 610 90 610 130 {lab=vg}
N 660 160 660 420 {lab=vnb}
N 610 90 600 90 {lab=vg}
N 460 30 460 0 {lab=vdd}
N 460 90 460 100 {lab=mc}
N 460 60 490 60 {lab=vdd}
N 460 130 490 130 {lab=vdd}
N 490 130 490 60 {lab=vdd}
N 490 60 490 0 {lab=vdd}
N 420 60 410 60 {lab=vc}
N 420 130 410 130 {lab=vc}
N 410 60 410 90 {lab=vc}
N 410 90 410 130 {lab=vc}
N 460 160 460 190 {lab=vc}
N 460 190 460 250 {lab=vc}
N 410 130 410 190 {lab=vc}
N 410 190 460 190 {lab=vc}
C {devices/iopin.sym} -160 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 600 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -160 230 0 0 {name=p3 lab=vg}
C {devices/iopin.sym} -160 330 0 1 {name=p4 lab=vc}
C {devices/opin.sym} 1240 340 0 0 {name=p5 lab=va}
C {devices/opin.sym} 1760 340 0 0 {name=p6 lab=vb}
C {devices/opin.sym} 3480 340 0 0 {name=p7 lab=vref}
C {devices/opin.sym} 760 420 0 0 {name=p8 lab=vnb}
C {devices/ipin.sym} -160 480 0 0 {name=p9 lab=dis}
C {devices/ipin.sym} -160 290 0 0 {name=p10 lab=dis_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 60 0 0 {name=Mmira1 W=40 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 130 0 0 {name=Mmira2 W=40 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 210 0 0 {name=Mcasa W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 60 0 0 {name=Mmirb1 W=40 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 130 0 0 {name=Mmirb2 W=40 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 210 0 0 {name=Mcasb W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 60 0 0 {name=Mmiro1 W=40 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 130 0 0 {name=Mmiro2 W=40 L=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 210 0 0 {name=Mcaso W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 60 0 0 {name=Mcopy1 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 130 0 0 {name=Mcopy2 W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 0 {name=Mnb W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 60 0 0 {name=Mcbp1 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 130 0 0 {name=Mcbp2 W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 1 {name=Mcbn W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 900 400 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1800 520 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 1970 520 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2140 520 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2310 520 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2480 520 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2650 520 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2820 520 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 2990 520 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1680 400 2 0 {name=Rptat L=100 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1180 400 2 0 {name=Rvbea L=1020 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1520 400 2 0 {name=Rvbeb L=1020 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 3160 400 2 0 {name=Rout L=500 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 400 0 0 {name=Cfilt model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 90 0 1 {name=Mdg2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 170 0 1 {name=Mdg1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 90 0 0 {name=Mdc2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 170 0 0 {name=Mdc1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=Mdn W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 50 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 290 170 0 1 {name=l2 lab=vdd}
C {devices/lab_wire.sym} 80 130 0 0 {name=l3 lab=dg}
C {devices/lab_wire.sym} 260 130 0 0 {name=l4 lab=dc}
C {devices/lab_pin.sym} 430 480 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 600 90 0 0 {name=l6 lab=vg}
C {devices/lab_pin.sym} 690 480 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 150 480 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 860 90 0 0 {name=l9 lab=vg}
C {devices/lab_pin.sym} 860 210 0 0 {name=l10 lab=vc}
C {devices/lab_pin.sym} 950 210 0 1 {name=l11 lab=vdd}
C {devices/lab_wire.sym} 920 170 0 0 {name=l12 lab=pa}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l13 lab=vg}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l14 lab=vc}
C {devices/lab_pin.sym} 1710 210 0 1 {name=l15 lab=vdd}
C {devices/lab_wire.sym} 1680 170 0 0 {name=l16 lab=pb}
C {devices/lab_pin.sym} 1730 400 0 1 {name=l17 lab=vss}
C {devices/lab_wire.sym} 1740 460 0 0 {name=l18 lab=qb}
C {devices/lab_pin.sym} 3100 90 0 0 {name=l19 lab=vg}
C {devices/lab_pin.sym} 3100 210 0 0 {name=l20 lab=vc}
C {devices/lab_pin.sym} 3190 210 0 1 {name=l21 lab=vdd}
C {devices/lab_wire.sym} 3160 170 0 0 {name=l22 lab=po}
C {devices/lab_wire.sym} 920 95 0 0 {name=l100 lab=ma}
C {devices/lab_wire.sym} 1680 95 0 0 {name=l101 lab=mb}
C {devices/lab_wire.sym} 3160 95 0 0 {name=l102 lab=mo}
C {devices/lab_wire.sym} 660 95 0 0 {name=l103 lab=mn}
C {devices/lab_wire.sym} 460 95 0 0 {name=l104 lab=mc}
