v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in sim_pinnumber=1}
L 4 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=xp dir=inout sim_pinnumber=3}
L 4 -100 40 -80 40 {}
T {xp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=xn dir=inout sim_pinnumber=4}
L 4 -100 60 -80 60 {}
T {xn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout sim_pinnumber=9}
L 4 -100 80 -80 80 {}
T {vss} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vgp dir=inout sim_pinnumber=5}
L 4 100 0 80 0 {}
T {vgp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vgn dir=inout sim_pinnumber=6}
L 4 100 20 80 20 {}
T {vgn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=outp dir=inout sim_pinnumber=7}
L 4 100 40 80 40 {}
T {outp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=outn dir=inout sim_pinnumber=8}
L 4 100 60 80 60 {}
T {outn} 75 54 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.25 0.25 {}
