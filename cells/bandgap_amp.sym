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
L 4 80 0 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 0 {}
T {@symname} -60 125 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout pinnumber=1}
T {vdd} -70 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout pinnumber=2}
T {vss} -70 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vb dir=in pinnumber=3}
T {vb} -70 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=va dir=in pinnumber=4}
T {va} -70 74 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vg dir=out pinnumber=5}
T {vg} 50 14 0 1 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vnb dir=in pinnumber=6}
T {vnb} -70 94 0 0 0.2 0.2 {}
