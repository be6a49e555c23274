v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {giasdc_bank: switched capacitor bank of the MFB stage (en = 1: bank in)} -560 -900 0 0 0.4 0.4 {}
T {Per side: C1b from x to vss through an NMOS at vss; C2b from the opposite output to the virtual ground vg
through a long-L NMOS (gate at vdd when on: vg sits at vdd/2 and a transmission gate would not turn on at ss 1.08 V 0 C),
and a long-L NMOS that ties the floating plate to vss when the bank is off (not to vocm, which takes gates only:
the off plates carried the output CM into the CMFB's reference and cost the CM loop up to 40 deg, design-notes.md note 23).  CMOS gate drivers: no static current.
Parameters: c1w c1l c1m (C1b) and c2w c2l c2m (C2b).  Mode bank: C1b = C1, C2b = C2; cal bank: +40 % of C1 and C2.} -560 -860 0 0 0.25 0.25 {}
C {devices/iopin.sym} -520 -720 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} -520 -690 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} -520 -660 0 0 {name=p3 lab=vgp}
C {devices/iopin.sym} -520 -630 0 0 {name=p4 lab=vgn}
C {devices/iopin.sym} -520 -600 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -520 -570 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -520 -510 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -520 -480 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -520 -450 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -240 -480 0 0 {name=C1bp model=cap_cmim w='c1w' l='c1l' m='c1m' spiceprefix=X}
N -240 -510 -240 -530 {lab=xp}
C {devices/lab_pin.sym} -240 -530 0 0 {name=l1 sig_type=std_logic lab=xp}
N -240 -450 -240 -430 {lab=dp}
C {devices/lab_pin.sym} -240 -430 0 0 {name=l2 sig_type=std_logic lab=dp}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -340 0 0 {name=M1p w=24u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N -240 -370 -240 -390 {lab=dp}
C {devices/lab_pin.sym} -240 -390 2 0 {name=l3 sig_type=std_logic lab=dp}
N -240 -310 -240 -290 {lab=vss}
C {devices/lab_pin.sym} -240 -290 2 0 {name=l4 sig_type=std_logic lab=vss}
N -280 -340 -300 -340 {lab=enbuf}
C {devices/lab_pin.sym} -300 -340 0 0 {name=l5 sig_type=std_logic lab=enbuf}
N -240 -340 -200 -340 {lab=vss}
C {devices/lab_pin.sym} -200 -340 2 0 {name=l6 sig_type=std_logic lab=vss}
T {C1bp: C1-type, top plate on xp} -170 -530 0 0 0.2 0.2 {}
T {M1p: 24/0.13 um, 6 fingers, at vss:
Ron 31 ohm at ss 1.08 V 0 C
(|Z| of 2.1 pF at 20 MHz = 3.8 kohm)} -170 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 -480 0 0 {name=C2bp model=cap_cmim w='c2w' l='c2l' m='c2m' spiceprefix=X}
N 180 -510 180 -530 {lab=fp}
C {devices/lab_pin.sym} 180 -530 0 0 {name=l7 sig_type=std_logic lab=fp}
N 180 -450 180 -430 {lab=outn}
C {devices/lab_pin.sym} 180 -430 0 0 {name=l8 sig_type=std_logic lab=outn}
T {C2bp: C2-type, bottom plate on outn} 240 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -340 0 0 {name=M2p w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -370 400 -390 {lab=vgp}
C {devices/lab_pin.sym} 400 -390 2 0 {name=l9 sig_type=std_logic lab=vgp}
N 400 -310 400 -290 {lab=fp}
C {devices/lab_pin.sym} 400 -290 2 0 {name=l10 sig_type=std_logic lab=fp}
N 360 -340 340 -340 {lab=enbuf}
C {devices/lab_pin.sym} 340 -340 0 0 {name=l11 sig_type=std_logic lab=enbuf}
N 400 -340 440 -340 {lab=vss}
C {devices/lab_pin.sym} 440 -340 2 0 {name=l12 sig_type=std_logic lab=vss}
T {M2p: 8/1 um on the vg side, gate at vdd when on.
L = 1 um lowers Vth: Ron about 1.6 kohm at
ss 1.08 V 0 C with vg = vdd/2 (L = 0.13 um: off).} 460 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -340 0 0 {name=M3p w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -370 820 -390 {lab=vss}
C {devices/lab_pin.sym} 820 -390 2 0 {name=l13 sig_type=std_logic lab=vss}
N 820 -310 820 -290 {lab=fp}
C {devices/lab_pin.sym} 820 -290 2 0 {name=l14 sig_type=std_logic lab=fp}
N 780 -340 760 -340 {lab=enb}
C {devices/lab_pin.sym} 760 -340 0 0 {name=l15 sig_type=std_logic lab=enb}
N 820 -340 860 -340 {lab=vss}
C {devices/lab_pin.sym} 860 -340 2 0 {name=l16 sig_type=std_logic lab=vss}
T {M3p: 1/1 um, ties fp to vss
when the bank is off (only holds DC).} 880 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 -40 0 0 {name=C1bn model=cap_cmim w='c1w' l='c1l' m='c1m' spiceprefix=X}
N -240 -70 -240 -90 {lab=xn}
C {devices/lab_pin.sym} -240 -90 0 0 {name=l17 sig_type=std_logic lab=xn}
N -240 -10 -240 10 {lab=dn}
C {devices/lab_pin.sym} -240 10 0 0 {name=l18 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 100 0 0 {name=M1n w=24u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N -240 70 -240 50 {lab=dn}
C {devices/lab_pin.sym} -240 50 2 0 {name=l19 sig_type=std_logic lab=dn}
N -240 130 -240 150 {lab=vss}
C {devices/lab_pin.sym} -240 150 2 0 {name=l20 sig_type=std_logic lab=vss}
N -280 100 -300 100 {lab=enbuf}
C {devices/lab_pin.sym} -300 100 0 0 {name=l21 sig_type=std_logic lab=enbuf}
N -240 100 -200 100 {lab=vss}
C {devices/lab_pin.sym} -200 100 2 0 {name=l22 sig_type=std_logic lab=vss}
T {C1bn: C1-type, top plate on xn} -170 -90 0 0 0.2 0.2 {}
T {M1n: 24/0.13 um, 6 fingers, at vss:
Ron 31 ohm at ss 1.08 V 0 C
(|Z| of 2.1 pF at 20 MHz = 3.8 kohm)} -170 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 -40 0 0 {name=C2bn model=cap_cmim w='c2w' l='c2l' m='c2m' spiceprefix=X}
N 180 -70 180 -90 {lab=fn}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l23 sig_type=std_logic lab=fn}
N 180 -10 180 10 {lab=outp}
C {devices/lab_pin.sym} 180 10 0 0 {name=l24 sig_type=std_logic lab=outp}
T {C2bn: C2-type, bottom plate on outp} 240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=M2n w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 70 400 50 {lab=vgn}
C {devices/lab_pin.sym} 400 50 2 0 {name=l25 sig_type=std_logic lab=vgn}
N 400 130 400 150 {lab=fn}
C {devices/lab_pin.sym} 400 150 2 0 {name=l26 sig_type=std_logic lab=fn}
N 360 100 340 100 {lab=enbuf}
C {devices/lab_pin.sym} 340 100 0 0 {name=l27 sig_type=std_logic lab=enbuf}
N 400 100 440 100 {lab=vss}
C {devices/lab_pin.sym} 440 100 2 0 {name=l28 sig_type=std_logic lab=vss}
T {M2n: 8/1 um on the vg side, gate at vdd when on.
L = 1 um lowers Vth: Ron about 1.6 kohm at
ss 1.08 V 0 C with vg = vdd/2 (L = 0.13 um: off).} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M3n w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 70 820 50 {lab=vss}
C {devices/lab_pin.sym} 820 50 2 0 {name=l29 sig_type=std_logic lab=vss}
N 820 130 820 150 {lab=fn}
C {devices/lab_pin.sym} 820 150 2 0 {name=l30 sig_type=std_logic lab=fn}
N 780 100 760 100 {lab=enb}
C {devices/lab_pin.sym} 760 100 0 0 {name=l31 sig_type=std_logic lab=enb}
N 820 100 860 100 {lab=vss}
C {devices/lab_pin.sym} 860 100 2 0 {name=l32 sig_type=std_logic lab=vss}
T {M3n: 1/1 um, ties fn to vss
when the bank is off (only holds DC).} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 480 0 0 {name=MP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 450 -220 430 {lab=vdd}
C {devices/lab_pin.sym} -220 430 2 0 {name=l33 sig_type=std_logic lab=vdd}
N -220 510 -220 530 {lab=enb}
C {devices/lab_pin.sym} -220 530 2 0 {name=l34 sig_type=std_logic lab=enb}
N -260 480 -280 480 {lab=en}
C {devices/lab_pin.sym} -280 480 0 0 {name=l35 sig_type=std_logic lab=en}
N -220 480 -180 480 {lab=vdd}
C {devices/lab_pin.sym} -180 480 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 620 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 590 -220 570 {lab=enb}
C {devices/lab_pin.sym} -220 570 2 0 {name=l37 sig_type=std_logic lab=enb}
N -220 650 -220 670 {lab=vss}
C {devices/lab_pin.sym} -220 670 2 0 {name=l38 sig_type=std_logic lab=vss}
N -260 620 -280 620 {lab=en}
C {devices/lab_pin.sym} -280 620 0 0 {name=l39 sig_type=std_logic lab=en}
N -220 620 -180 620 {lab=vss}
C {devices/lab_pin.sym} -180 620 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 480 0 0 {name=MP2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 450 80 430 {lab=vdd}
C {devices/lab_pin.sym} 80 430 2 0 {name=l41 sig_type=std_logic lab=vdd}
N 80 510 80 530 {lab=enbuf}
C {devices/lab_pin.sym} 80 530 2 0 {name=l42 sig_type=std_logic lab=enbuf}
N 40 480 20 480 {lab=enb}
C {devices/lab_pin.sym} 20 480 0 0 {name=l43 sig_type=std_logic lab=enb}
N 80 480 120 480 {lab=vdd}
C {devices/lab_pin.sym} 120 480 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 620 0 0 {name=MN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 590 80 570 {lab=enbuf}
C {devices/lab_pin.sym} 80 570 2 0 {name=l45 sig_type=std_logic lab=enbuf}
N 80 650 80 670 {lab=vss}
C {devices/lab_pin.sym} 80 670 2 0 {name=l46 sig_type=std_logic lab=vss}
N 40 620 20 620 {lab=enb}
C {devices/lab_pin.sym} 20 620 0 0 {name=l47 sig_type=std_logic lab=enb}
N 80 620 120 620 {lab=vss}
C {devices/lab_pin.sym} 120 620 2 0 {name=l48 sig_type=std_logic lab=vss}
T {Gate drivers: en -> enb (MP1/MN1, 2/1 um) -> enbuf (MP2/MN2, 4/2 um, L 0.13 um).
enbuf drives M1p/M1n and M2p/M2n, enb drives M3p/M3n.  Control is static: small inverters suffice.} 180 460 0 0 0.2 0.2 {}
