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
L 4 80 0 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 0 {}
T {@symname} -60 205 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout pinnumber=1}
T {vdd} -70 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout pinnumber=2}
T {vss} -70 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vin dir=in pinnumber=3}
T {vin} -70 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vmatch dir=in pinnumber=4}
T {vmatch} -70 74 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=fb dir=in pinnumber=5}
T {fb} -70 94 0 0 0.2 0.2 {}
L 4 -80 120 -100 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=pad dir=inout pinnumber=6}
T {pad} -70 114 0 0 0.2 0.2 {}
L 4 -80 140 -100 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vnb dir=in pinnumber=7}
T {vnb} -70 134 0 0 0.2 0.2 {}
L 4 -80 160 -100 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=en dir=in pinnumber=8}
T {en} -70 154 0 0 0.2 0.2 {}
L 4 -80 180 -100 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=en_b dir=in pinnumber=9}
T {en_b} -70 174 0 0 0.2 0.2 {}
