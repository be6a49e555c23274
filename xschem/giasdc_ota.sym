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
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vip dir=inout sim_pinnumber=1}
L 4 -100 0 -80 0 {}
T {vip} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vin dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {vin} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vop dir=inout sim_pinnumber=3}
L 4 -100 40 -80 40 {}
T {vop} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=von dir=inout sim_pinnumber=4}
L 4 -100 60 -80 60 {}
T {von} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vocm dir=inout sim_pinnumber=5}
L 4 -100 80 -80 80 {}
T {vocm} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cmfb_o dir=inout sim_pinnumber=6}
L 4 -100 100 -80 100 {}
T {cmfb_o} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=cmfb_i dir=inout sim_pinnumber=7}
L 4 -100 120 -80 120 {}
T {cmfb_i} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ibn dir=inout sim_pinnumber=8}
L 4 -100 140 -80 140 {}
T {ibn} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout sim_pinnumber=9}
L 4 -100 160 -80 160 {}
T {vdd} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout sim_pinnumber=10}
L 4 -100 180 -80 180 {}
T {vss} -75 174 0 0 0.2 0.2 {}
T {@symname} -60 210 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
