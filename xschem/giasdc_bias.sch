v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -600 -870 0 0 {name=p2 lab=ibn}
C {devices/iopin.sym} -600 -840 0 0 {name=p3 lab=ibp}
C {devices/iopin.sym} -600 -810 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -780 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -900 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -930 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -320 -900 2 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -280 -870 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode for iref (8 uA in the 20 MHz mode, 4 uA in the 10 MHz mode), same unit as the core's mirrors} -240 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -900 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -930 0 1 {name=l5 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 100 -900 2 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 140 -870 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -900 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sinks 1 x iref from the core's PMOS diode (ibp)} 180 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -900 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -930 0 1 {name=l9 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 520 -900 2 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 560 -870 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -900 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 x iref into a PMOS diode, mirrored out as the current sourced into the core's NMOS diode (ibn)} 600 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -900 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -870 0 1 {name=l13 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 940 -900 2 0 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 980 -930 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -700 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -670 0 1 {name=l17 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -320 -700 2 0 {name=l18 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -280 -730 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
