v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {giasdc_bias: iref 8 uA mirrored twice into ibn (16 uA), the OTA core's bias. Written by
tools/schgen/gen_bias.py (python3 tools/schgen/gen_bias.py xschem/giasdc_bias.sch
xschem/giasdc_bias.sym): edit the generator and its size table, not this file.} -90 -340 0 0 0.2 0.2 {}
T {M0: diode for iref (8 uA; 4 uA in the 10 MHz
mode), the 2/1 um unit of the NMOS mirror} -90 80 0 0 0.2 0.2 {}
T {M2: 2 units: 16 uA (8 uA in the
10 MHz mode) into the PMOS diode
M3} 330 40 0 0 0.2 0.2 {}
T {M3, M4: PMOS diode and mirror, 2
units of 4/1 um each: 16 uA
sourced into ibn, the NMOS diode
MBN of giasdc_ota} -90 -240 0 0 0.2 0.2 {}
N 0 30 0 40 {lab=vss}
N 0 40 0 50 {lab=vss}
N 0 0 -6 0 {lab=vss}
N -6 0 -6 40 {lab=vss}
N -6 40 0 40 {lab=vss}
N 220 30 220 40 {lab=vss}
N 220 40 220 50 {lab=vss}
N 220 0 226 0 {lab=vss}
N 226 0 226 40 {lab=vss}
N 226 40 220 40 {lab=vss}
N 40 0 60 0 {lab=iref}
N 60 0 180 0 {lab=iref}
N 60 0 60 -50 {lab=iref}
N 60 -50 0 -50 {lab=iref}
N 0 -30 0 -50 {lab=iref}
N 0 -50 0 -100 {lab=iref}
N 0 -100 -40 -100 {lab=iref}
N 220 -230 220 -240 {lab=vdd}
N 220 -240 220 -250 {lab=vdd}
N 220 -200 214 -200 {lab=vdd}
N 214 -200 214 -240 {lab=vdd}
N 214 -240 220 -240 {lab=vdd}
N 420 -230 420 -240 {lab=vdd}
N 420 -240 420 -250 {lab=vdd}
N 420 -200 426 -200 {lab=vdd}
N 426 -200 426 -240 {lab=vdd}
N 426 -240 420 -240 {lab=vdd}
N 220 -170 220 -150 {lab=pd}
N 220 -150 220 -80 {lab=pd}
N 220 -80 220 -30 {lab=pd}
N 260 -200 300 -200 {lab=pd}
N 300 -200 380 -200 {lab=pd}
N 300 -200 300 -150 {lab=pd}
N 300 -150 220 -150 {lab=pd}
N 420 -170 420 -100 {lab=ibn}
N 420 -100 460 -100 {lab=ibn}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 0 0 1 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 50 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 50 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -40 -100 0 1 {name=p1 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 1 {name=M3 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 220 -80 0 1 {name=l5 sig_type=std_logic lab=pd}
C {devices/iopin.sym} 460 -100 0 0 {name=p2 lab=ibn}
C {devices/iopin.sym} -40 160 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -40 200 0 1 {name=p4 lab=vss}
