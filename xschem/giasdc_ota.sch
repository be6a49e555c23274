v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=vip}
C {devices/iopin.sym} -600 -870 0 0 {name=p2 lab=vin}
C {devices/iopin.sym} -600 -840 0 0 {name=p3 lab=vop}
C {devices/iopin.sym} -600 -810 0 0 {name=p4 lab=von}
C {devices/iopin.sym} -600 -780 0 0 {name=p5 lab=vocm}
C {devices/iopin.sym} -600 -750 0 0 {name=p6 lab=cmfb_o}
C {devices/iopin.sym} -600 -720 0 0 {name=p7 lab=cmfb_i}
C {devices/iopin.sym} -600 -690 0 0 {name=p8 lab=ibn}
C {devices/iopin.sym} -600 -660 0 0 {name=p9 lab=ibp}
C {devices/iopin.sym} -600 -630 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -600 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -900 0 0 {name=MBN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -930 0 1 {name=l1 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -320 -900 2 0 {name=l2 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -280 -870 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias: NMOS diode for the 8 uA that giasdc_bias sources into ibn; unit 2/1 um, L 1 um for matching} -240 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -900 0 0 {name=MBP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -870 0 1 {name=l5 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 100 -900 2 0 {name=l6 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 140 -930 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS diode for the 8 uA that giasdc_bias sinks from ibp; feeds the start-up pull-up only} 180 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -900 0 0 {name=MT l=1u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -930 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -900 2 0 {name=l10 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 560 -870 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -900 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair tail: 12 units = 96 uA; long L, VDS about 0.3 V at vdd/2 and 0.2 V at ss 1.08 V} 600 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -900 0 0 {name=M1 l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -930 0 1 {name=l13 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 940 -900 2 0 {name=l14 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 980 -870 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 -900 0 1 {name=l16 sig_type=std_logic lab=vss}
T {input pair: 48 uA each, W/L 60/1 um puts it in weak inversion (gm about 1 mS); W L 60 um2 gives 0.5 mV sigma} 1020 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -700 0 0 {name=M2 l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -730 0 1 {name=l17 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} -320 -700 2 0 {name=l18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -280 -670 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -280 -700 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -700 0 0 {name=M3 l=0.5u w=1.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -670 0 1 {name=l21 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 100 -700 2 0 {name=l22 sig_type=std_logic lab=cmfb_i}
C {devices/lab_pin.sym} 140 -730 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -700 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {loads: all load current is set by the CMFB (6 units of 8 uA = 48 uA, 3x the CMFB diode); no fixed part, so no latch at 0 V; short L 0.5 um keeps cmfb_i light (CM pole above 100 MHz)} 180 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -700 0 0 {name=M4 l=0.5u w=1.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -670 0 1 {name=l25 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 520 -700 2 0 {name=l26 sig_type=std_logic lab=cmfb_i}
C {devices/lab_pin.sym} 560 -730 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -700 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -700 0 0 {name=M6P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -670 0 1 {name=l29 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 940 -700 2 0 {name=l30 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 980 -730 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -700 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {second stage: PMOS common source, short L for a high second pole (gm about 3.8 mS at 280 uA)} 1020 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=M6N l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -470 0 1 {name=l33 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} -320 -500 2 0 {name=l34 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} -280 -530 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -500 0 0 {name=M7P l=1u w=2u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -530 0 1 {name=l37 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 100 -500 2 0 {name=l38 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 140 -470 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {second stage sinks: 30 units = 240 uA each (about 280 uA at vdd/2): slew rate 100 V/us into 2 pF plus Cc} 180 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -500 0 0 {name=M7N l=1u w=2u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -530 0 1 {name=l41 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 520 -500 2 0 {name=l42 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 560 -470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 -500 0 0 {name=RZP w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -530 3 0 {name=l45 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 960 -470 1 0 {name=l46 sig_type=std_logic lab=zp}
T {Miller compensation: Cc 0.3 pF (GBW gm1/2 pi Cc about 500 MHz), nulling resistor about 600 ohm} 1020 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=CCP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -330 3 0 {name=l47 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} -300 -270 1 0 {name=l48 sig_type=std_logic lab=vop}
C {sg13g2_pr/rppd.sym} 120 -300 0 0 {name=RZN w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 -330 3 0 {name=l49 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 120 -270 1 0 {name=l50 sig_type=std_logic lab=zn}
C {sg13g2_pr/cap_cmim.sym} 540 -300 0 0 {name=CCN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -330 3 0 {name=l51 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 540 -270 1 0 {name=l52 sig_type=std_logic lab=von}
C {sg13g2_pr/rppd.sym} 960 -300 0 0 {name=RCP w=1u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -330 3 0 {name=l53 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 960 -270 1 0 {name=l54 sig_type=std_logic lab=vcms}
T {CMFB sensing: 2 x 39 kohm rppd (light load beside R3) with 0.22 pF across each (a zero for the CM loop; 12 x 12 um against the 20 um2 error-pair gate)} 1020 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=RCN w=1u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -130 3 0 {name=l55 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} -300 -70 1 0 {name=l56 sig_type=std_logic lab=vcms}
C {sg13g2_pr/cap_cmim.sym} 120 -100 0 0 {name=CCMP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 3 0 {name=l57 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 120 -70 1 0 {name=l58 sig_type=std_logic lab=vcms}
C {sg13g2_pr/cap_cmim.sym} 540 -100 0 0 {name=CCMN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -130 3 0 {name=l59 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 540 -70 1 0 {name=l60 sig_type=std_logic lab=vcms}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 0 {name=M13A l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l61 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 940 -100 2 0 {name=l62 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l64 sig_type=std_logic lab=vss}
T {CMFB error amplifier tails: 2 units each = 16 uA (gm14 up, so the cmfb_o pole sits well above the CM crossing)} 1020 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M13B l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l65 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -320 100 2 0 {name=l66 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -280 130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=RDG w=1u l=225u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 70 3 0 {name=l69 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 120 130 1 0 {name=l70 sig_type=std_logic lab=sb}
T {degeneration 58 kohm between the pair's sources: CM unity gain about 35 MHz, pm_cm about 49 deg at tt (39 kohm gave 42 deg, 78 kohm 52 deg but 24 mV CM error at ff 85 C)} 180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 100 0 0 {name=M11 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 70 0 1 {name=l71 sig_type=std_logic lab=cmfb_o}
C {devices/lab_pin.sym} 520 100 2 0 {name=l72 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 560 130 0 1 {name=l73 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 560 100 0 1 {name=l74 sig_type=std_logic lab=vss}
T {error pair: W/L 20/1 um, weak inversion (VGS low enough for the tail at ss); vcms side drives the diode that is cmfb_o} 600 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=M12 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 70 0 1 {name=l75 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 940 100 2 0 {name=l76 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 980 130 0 1 {name=l77 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 980 100 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=M14 l=0.5u w=1.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 330 0 1 {name=l79 sig_type=std_logic lab=cmfb_o}
C {devices/lab_pin.sym} -320 300 2 0 {name=l80 sig_type=std_logic lab=cmfb_o}
C {devices/lab_pin.sym} -280 270 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 300 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {diode loads: 2 units of the core loads (mirror 1:3), 16 uA} -240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 300 0 0 {name=M15 l=0.5u w=1.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 330 0 1 {name=l83 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 100 300 2 0 {name=l84 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 140 270 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 300 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=MSP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 530 0 1 {name=l201 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} -320 500 2 0 {name=l202 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} -280 470 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 500 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {start-up: about 0.5 uA pull-up on st (L 4 um: 1/16 of the ibp diode)} -240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 500 0 0 {name=MSK l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 470 0 1 {name=l205 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 100 500 2 0 {name=l206 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 140 530 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 500 0 1 {name=l208 sig_type=std_logic lab=vss}
T {about 2 uA sink (1/4 of the ibn unit) for the follower} 180 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 500 0 0 {name=MSF l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 470 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 500 2 0 {name=l210 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 560 530 0 1 {name=l211 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 560 500 0 1 {name=l212 sig_type=std_logic lab=vss}
T {follower: s1 = vocm - VGS, the reference that tracks vocm over corners} 600 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 500 0 0 {name=MSA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 470 0 1 {name=l213 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 940 500 2 0 {name=l214 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 980 530 0 1 {name=l215 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 980 500 0 1 {name=l216 sig_type=std_logic lab=vss}
T {2x the follower: sinks the pull-up once vcms > vocm - about 60 mV (weak inversion, 1.8 n Ut); st high below} 1020 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 1 {name=l217 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} -320 700 2 0 {name=l218 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} -280 730 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 700 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 700 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 730 0 1 {name=l221 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 100 700 2 0 {name=l222 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 140 670 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 700 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 700 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 670 0 1 {name=l225 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 520 700 2 0 {name=l226 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 560 730 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 700 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 700 0 0 {name=MI2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 730 0 1 {name=l229 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 940 700 2 0 {name=l230 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 980 670 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 700 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {two inverters: st2 at full rails, so the pull-downs are off in operation at every corner (st low sits at s1, up to 0.4 V)} -240 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 900 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 870 0 1 {name=l233 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} -320 900 2 0 {name=l234 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} -280 930 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 900 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 900 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 870 0 1 {name=l237 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 100 900 2 0 {name=l238 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 140 930 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 900 0 1 {name=l240 sig_type=std_logic lab=vss}
T {while st2 is high the pull-downs turn the second stage on: outputs (and through R3 the OTA gates) rise until the output CM nears vocm} -240 940 0 0 0.15 0.15 {}
