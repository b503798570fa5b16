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
L 4 80 0 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 0 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout pinnumber=1}
T {vdd} -70 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout pinnumber=2}
T {vss} -70 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=disable_request dir=in pinnumber=3}
T {disable_request} -70 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=test_n dir=in pinnumber=4}
T {test_n} -70 74 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=dis dir=out pinnumber=5}
T {dis} 50 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=dis_b dir=out pinnumber=6}
T {dis_b} 50 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=en dir=out pinnumber=7}
T {en} 50 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=en_b dir=out pinnumber=8}
T {en_b} 50 74 0 1 0.2 0.2 {}
