v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname c1w=@c1w c1l=@c1l c1m=@c1m c2w=@c2w c2l=@c2l c2m=@c2m"
template="name=x1 c1w=36.6u c1l=36.6u c1m=1 c2w=10.7u c2l=10.7u c2m=1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=xp dir=inout sim_pinnumber=1}
L 4 -100 0 -80 0 {}
T {xp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=xn dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {xn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vgp dir=inout sim_pinnumber=3}
L 4 -100 40 -80 40 {}
T {vgp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vgn dir=inout sim_pinnumber=4}
L 4 -100 60 -80 60 {}
T {vgn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en dir=in sim_pinnumber=7}
L 4 -100 80 -80 80 {}
T {en} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=inout sim_pinnumber=5}
L 4 100 0 80 0 {}
T {outp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=inout sim_pinnumber=6}
L 4 100 20 80 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout sim_pinnumber=8}
L 4 100 60 80 60 {}
T {vdd} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout sim_pinnumber=9}
L 4 100 80 80 80 {}
T {vss} 75 74 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.25 0.25 {}
T {c1w=@c1w} -60 125 0 0 0.15 0.15 {layer=13}
T {c1l=@c1l} 0 125 0 0 0.15 0.15 {layer=13}
T {c1m=@c1m} 60 125 0 0 0.15 0.15 {layer=13}
T {c2w=@c2w} -60 140 0 0 0.15 0.15 {layer=13}
T {c2l=@c2l} 0 140 0 0 0.15 0.15 {layer=13}
T {c2m=@c2m} 60 140 0 0 0.15 0.15 {layer=13}
