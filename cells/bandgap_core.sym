v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 0 {}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout pinnumber=1}
T {vdd} -70 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout pinnumber=2}
T {vss} -70 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vg dir=in pinnumber=3}
T {vg} -70 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vc dir=inout pinnumber=4}
T {vc} -70 74 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=va dir=out pinnumber=5}
T {va} 50 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vb dir=out pinnumber=6}
T {vb} 50 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=vref dir=out pinnumber=7}
T {vref} 50 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=vnb dir=out pinnumber=8}
T {vnb} 50 74 0 1 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=dis dir=in pinnumber=9}
T {dis} -70 94 0 0 0.2 0.2 {}
L 4 -80 120 -100 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=dis_b dir=in pinnumber=10}
T {dis_b} -70 114 0 0 0.2 0.2 {}
