v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {giasdc_mfb: passive network of the MFB low-pass stage with AC-coupled inputs (both sides)} -560 -880 0 0 0.4 0.4 {}
T {p side: inp-Ccp-ap-R1p-xp; xp-C1p-vss; xp-R2p-vgp; outn-R3p-xp; outn-C2p-vgp.  n side mirrored (inn, an, xn, vgn, outp).
vgp/vgn: OTA inputs (virtual grounds); outp/outn: OTA outputs.  All rppd w = 1 um (equal width: R3/R1 ratio tracks).
Design: R1 = 3.7k on chip + 500 ohm source = 4.2k, R2 = 2.9k, R3 = 25k (gain R3/R1 = 6), C1 = 2.1p, C2 = 180f:
ideal OTA f0 = 30.4 MHz, Q = 0.64; with a 500 MHz GBW OTA the -3 dB corner falls near 20 to 22 MHz.} -560 -840 0 0 0.25 0.25 {}
C {devices/ipin.sym} -520 -700 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -520 -670 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -520 -640 0 0 {name=p3 lab=xp}
C {devices/iopin.sym} -520 -610 0 0 {name=p4 lab=xn}
C {devices/iopin.sym} -520 -580 0 0 {name=p5 lab=vgp}
C {devices/iopin.sym} -520 -550 0 0 {name=p6 lab=vgn}
C {devices/iopin.sym} -520 -520 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -520 -490 0 0 {name=p8 lab=outn}
C {devices/iopin.sym} -520 -460 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -420 0 0 {name=Ccp model=cap_cmim w=65u l=65u m=11 spiceprefix=X}
N -300 -450 -300 -470 {lab=ap}
C {devices/lab_pin.sym} -300 -470 0 0 {name=l1 sig_type=std_logic lab=ap}
N -300 -390 -300 -370 {lab=inp}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l2 sig_type=std_logic lab=inp}
T {Ccp: 11 x 65x65 um = 70 pF.
High-pass about 1/(2 pi 4.2k Cc) = 0.54 MHz by hand;
12 units gave 0.39 / 0.46 / 0.56 MHz at ss / tt / ff (ac bench),
11 units centre it on 0.5 MHz.
Bottom plate on inp (source side).} -240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R1p w=1u l=14.13u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -450 0 -470 {lab=ap}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l3 sig_type=std_logic lab=ap}
N 0 -390 0 -370 {lab=xp}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l4 sig_type=std_logic lab=xp}
T {R1p: 3.7 kohm
(+500 ohm source = 4.2k)} 60 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -420 0 0 {name=C1p model=cap_cmim w=36.6u l=36.6u m=1 spiceprefix=X}
N 260 -450 260 -470 {lab=xp}
C {devices/lab_pin.sym} 260 -470 0 0 {name=l5 sig_type=std_logic lab=xp}
N 260 -390 260 -370 {lab=vss}
C {devices/lab_pin.sym} 260 -370 0 0 {name=l6 sig_type=std_logic lab=vss}
T {C1p: 36.6x36.6 um = 2.0 pF (4 % below the first cut: fc at ss 85 C 16.8 MHz with R3 26 k)} 320 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 -420 0 0 {name=R2p w=1u l=11.01u model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 -450 540 -470 {lab=xp}
C {devices/lab_pin.sym} 540 -470 0 0 {name=l7 sig_type=std_logic lab=xp}
N 540 -390 540 -370 {lab=vgp}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l8 sig_type=std_logic lab=vgp}
T {R2p: 2.9 kohm} 600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 -420 0 0 {name=R3p w=1u l=100.96u model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 -450 780 -470 {lab=outn}
C {devices/lab_pin.sym} 780 -470 0 0 {name=l9 sig_type=std_logic lab=outn}
N 780 -390 780 -370 {lab=xp}
C {devices/lab_pin.sym} 780 -370 0 0 {name=l10 sig_type=std_logic lab=xp}
T {R3p: 26 kohm
(R3/R1 = 6.2: 25 kohm gave 15.08 dB at 2 MHz, tt,
and 14.79 dB at ff 85 C, 1.08 V (ac bench);
26 kohm centres the 2 MHz gain in its row)} 840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -420 0 0 {name=C2p model=cap_cmim w=10.7u l=10.7u m=1 spiceprefix=X}
N 1040 -450 1040 -470 {lab=vgp}
C {devices/lab_pin.sym} 1040 -470 0 0 {name=l11 sig_type=std_logic lab=vgp}
N 1040 -390 1040 -370 {lab=outn}
C {devices/lab_pin.sym} 1040 -370 0 0 {name=l12 sig_type=std_logic lab=outn}
T {C2p: 10.7x10.7 um = 172 fF (C1/C2 about 12, Q about 0.65)
bottom plate on outn (OTA output)} 1100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=Ccn model=cap_cmim w=65u l=65u m=11 spiceprefix=X}
N -300 -30 -300 -50 {lab=an}
C {devices/lab_pin.sym} -300 -50 0 0 {name=l13 sig_type=std_logic lab=an}
N -300 30 -300 50 {lab=inn}
C {devices/lab_pin.sym} -300 50 0 0 {name=l14 sig_type=std_logic lab=inn}
T {Ccn: 11 x 65x65 um = 70 pF.
High-pass about 1/(2 pi 4.2k Cc) = 0.54 MHz by hand;
12 units gave 0.39 / 0.46 / 0.56 MHz at ss / tt / ff (ac bench),
11 units centre it on 0.5 MHz.
Bottom plate on inn (source side).} -240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1n w=1u l=14.13u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -30 0 -50 {lab=an}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l15 sig_type=std_logic lab=an}
N 0 30 0 50 {lab=xn}
C {devices/lab_pin.sym} 0 50 0 0 {name=l16 sig_type=std_logic lab=xn}
T {R1n: 3.7 kohm
(+500 ohm source = 4.2k)} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1n model=cap_cmim w=36.6u l=36.6u m=1 spiceprefix=X}
N 260 -30 260 -50 {lab=xn}
C {devices/lab_pin.sym} 260 -50 0 0 {name=l17 sig_type=std_logic lab=xn}
N 260 30 260 50 {lab=vss}
C {devices/lab_pin.sym} 260 50 0 0 {name=l18 sig_type=std_logic lab=vss}
T {C1n: 36.6x36.6 um = 2.0 pF (4 % below the first cut: fc at ss 85 C 16.8 MHz with R3 26 k)} 320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=R2n w=1u l=11.01u model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 -30 540 -50 {lab=xn}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l19 sig_type=std_logic lab=xn}
N 540 30 540 50 {lab=vgn}
C {devices/lab_pin.sym} 540 50 0 0 {name=l20 sig_type=std_logic lab=vgn}
T {R2n: 2.9 kohm} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R3n w=1u l=100.96u model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 -30 780 -50 {lab=outp}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l21 sig_type=std_logic lab=outp}
N 780 30 780 50 {lab=xn}
C {devices/lab_pin.sym} 780 50 0 0 {name=l22 sig_type=std_logic lab=xn}
T {R3n: 26 kohm
(R3/R1 = 6.2: 25 kohm gave 15.08 dB at 2 MHz, tt,
and 14.79 dB at ff 85 C, 1.08 V (ac bench);
26 kohm centres the 2 MHz gain in its row)} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C2n model=cap_cmim w=10.7u l=10.7u m=1 spiceprefix=X}
N 1040 -30 1040 -50 {lab=vgn}
C {devices/lab_pin.sym} 1040 -50 0 0 {name=l23 sig_type=std_logic lab=vgn}
N 1040 30 1040 50 {lab=outp}
C {devices/lab_pin.sym} 1040 50 0 0 {name=l24 sig_type=std_logic lab=outp}
T {C2n: 10.7x10.7 um = 172 fF (C1/C2 about 12, Q about 0.65)
bottom plate on outp (OTA output)} 1100 -60 0 0 0.2 0.2 {}
