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
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=MBN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -530 0 1 {name=l301 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -320 -500 2 0 {name=l302 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -280 -470 0 1 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -500 0 1 {name=l304 sig_type=std_logic lab=vss}
T {bias: NMOS diode for the 8 uA (4 uA in the 10 MHz mode) that giasdc_bias sources into ibn; unit 2/1 um for every NMOS mirror below} -240 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -500 0 0 {name=MBP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -530 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -500 2 0 {name=l306 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 140 -470 0 1 {name=l307 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 140 -500 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {PMOS diode that takes the 8 uA giasdc_bias sinks from ibp; no device here mirrors it since the start-up detector went (design-notes.md, note 11)} 180 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -500 0 0 {name=MT l=1u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -530 0 1 {name=l309 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -500 2 0 {name=l310 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 560 -470 0 1 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -500 0 1 {name=l312 sig_type=std_logic lab=vss}
T {input pair tail: 12 units = 96 uA; VDS about 0.3 V at vdd/2 and 0.2 V at ss 1.08 V} 600 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -500 0 0 {name=M1 l=1u w=60u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -530 0 1 {name=l313 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 940 -500 2 0 {name=l314 sig_type=std_logic lab=vip}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l315 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 -500 0 1 {name=l316 sig_type=std_logic lab=vss}
T {input pair: 48 uA each, W/L 60/1 um in weak inversion (gm about 1 mS); W L 60 um2 gives 0.5 mV sigma; 16 fingers of 3.75 um for the cross-quad} 1020 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M2 l=1u w=60u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l317 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} -320 -300 2 0 {name=l318 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l319 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -300 0 0 {name=M3 l=0.5u w=1.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -300 2 0 {name=l322 sig_type=std_logic lab=cmfb_i}
C {devices/lab_pin.sym} 140 -270 0 1 {name=l323 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {loads: all load current under the CMFB (6 units = 48 uA, 1.5x the 4-unit CMFB diode); short L keeps cmfb_i light} 180 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=M4 l=0.5u w=1.5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -330 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -300 2 0 {name=l326 sig_type=std_logic lab=cmfb_i}
C {devices/lab_pin.sym} 560 -270 0 1 {name=l327 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -300 0 0 {name=MK1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l329 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 940 -300 2 0 {name=l330 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l331 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l332 sig_type=std_logic lab=vss}
T {start-up: a permanent sink of about 1 uA on each first-stage output; with the loads off (outputs low) it pulls o1 down and turns the second stage on, so there is no state to latch and nothing switches in operation (note 11)} 1020 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MK2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l333 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} -320 -100 2 0 {name=l334 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -100 0 0 {name=M6P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -130 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -100 2 0 {name=l338 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 140 -70 0 1 {name=l339 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l340 sig_type=std_logic lab=vdd}
T {second stage: PMOS common source, short L for a high second pole (gm about 3.3 mS at 285 uA)} 180 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -100 0 0 {name=M6N l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l341 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -100 2 0 {name=l342 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l343 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l344 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 0 {name=M7P l=1u w=2u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l345 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 940 -100 2 0 {name=l346 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l348 sig_type=std_logic lab=vss}
T {second stage sinks: 30 units = 240 uA (about 285 uA at vdd/2): slew rate 100 V/us into 2 pF plus Cc} 1020 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M7N l=1u w=2u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l349 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} -320 100 2 0 {name=l350 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -280 130 0 1 {name=l351 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 100 0 1 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=RZP w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 70 3 0 {name=l353 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 120 130 1 0 {name=l354 sig_type=std_logic lab=zp}
T {Miller compensation: nulling resistor about 780 ohm (3/1 um rppd; 2 um gave 1 deg less CM margin at ff 0 C)} 180 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 540 100 0 0 {name=CCP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 70 3 0 {name=l355 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 540 130 1 0 {name=l356 sig_type=std_logic lab=vop}
T {Miller Cc 0.3 pF: GBW gm1/(2 pi Cc) about 500 MHz} 600 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 100 0 0 {name=RZN w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 70 3 0 {name=l357 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 960 130 1 0 {name=l358 sig_type=std_logic lab=zn}
C {sg13g2_pr/cap_cmim.sym} -300 300 0 0 {name=CCN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 270 3 0 {name=l359 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} -300 330 1 0 {name=l360 sig_type=std_logic lab=von}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=RCP w=1u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 270 3 0 {name=l361 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 120 330 1 0 {name=l362 sig_type=std_logic lab=vcms}
T {CMFB sensing: 2 x 39 kohm rppd (light load beside R3)} 180 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 540 300 0 0 {name=RCN w=1u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 270 3 0 {name=l363 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} 540 330 1 0 {name=l364 sig_type=std_logic lab=vcms}
C {sg13g2_pr/cap_cmim.sym} 960 300 0 0 {name=CCMP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 270 3 0 {name=l365 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 960 330 1 0 {name=l366 sig_type=std_logic lab=vcms}
T {0.6 pF across each sensing resistor: a zero near the CM crossing (20 x 20 um; 12 x 12 gave 1 deg less at ff 0 C)} 1020 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 500 0 0 {name=CCMN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 470 3 0 {name=l367 sig_type=std_logic lab=von}
C {devices/lab_pin.sym} -300 530 1 0 {name=l368 sig_type=std_logic lab=vcms}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 500 0 0 {name=M13A l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 470 0 1 {name=l369 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 100 500 2 0 {name=l370 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 140 530 0 1 {name=l371 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 500 0 1 {name=l372 sig_type=std_logic lab=vss}
T {fast CMFB path: error pair tails, 2 units = 16 uA each} 180 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 500 0 0 {name=M13B l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 470 0 1 {name=l373 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 520 500 2 0 {name=l374 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 560 530 0 1 {name=l375 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 500 0 1 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 500 0 0 {name=RDG w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 470 3 0 {name=l377 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 960 530 1 0 {name=l378 sig_type=std_logic lab=sb}
T {fast path degeneration: 16 kohm between the pair's sources sets its Gm (about 40 uS) and the CM crossing near 30 MHz; DC accuracy comes from the slow path} 1020 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=M11 l=1u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 1 {name=l379 sig_type=std_logic lab=cmfb_o}
C {devices/lab_pin.sym} -320 700 2 0 {name=l380 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} -280 730 0 1 {name=l381 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -280 700 0 1 {name=l382 sig_type=std_logic lab=vss}
T {fast error pair: W/L 20/1 um, weak inversion (VGS low enough for the tails at ss); vcms side feeds the diode cmfb_o} -240 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 700 0 0 {name=M12 l=1u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 670 0 1 {name=l383 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 100 700 2 0 {name=l384 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 140 730 0 1 {name=l385 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 140 700 0 1 {name=l386 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 540 700 0 0 {name=RLP w=0.5u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 670 3 0 {name=l387 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 540 730 1 0 {name=l388 sig_type=std_logic lab=vcmsl}
T {slow CMFB path: about 440 kohm rhigh with 3.75 pF (below) low-passes vcms at about 100 kHz, so the undegenerated pair adds gain only well below the CM crossing (it takes over from the fast path near 1 MHz)} 600 740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 700 0 0 {name=CLP model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 670 3 0 {name=l389 sig_type=std_logic lab=vcmsl}
C {devices/lab_pin.sym} 960 730 1 0 {name=l390 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 900 0 0 {name=M23 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 870 0 1 {name=l391 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} -320 900 2 0 {name=l392 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -280 930 0 1 {name=l393 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 900 0 1 {name=l394 sig_type=std_logic lab=vss}
T {slow path tail: 4 units = 32 uA} -240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 900 0 0 {name=M21 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 870 0 1 {name=l395 sig_type=std_logic lab=cmfb_o}
C {devices/lab_pin.sym} 100 900 2 0 {name=l396 sig_type=std_logic lab=vcmsl}
C {devices/lab_pin.sym} 140 930 0 1 {name=l397 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 140 900 0 1 {name=l398 sig_type=std_logic lab=vss}
T {slow error pair, undegenerated: about 0.2 mS, five times the fast path, so a few uA of mirror error move the output CM by a few mV} 180 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 900 0 0 {name=M22 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 870 0 1 {name=l399 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 520 900 2 0 {name=l400 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 560 930 0 1 {name=l401 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 560 900 0 1 {name=l402 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=M14 l=0.5u w=1.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 900 2 0 {name=l404 sig_type=std_logic lab=cmfb_o}
C {devices/lab_pin.sym} 980 930 0 1 {name=l405 sig_type=std_logic lab=cmfb_o}
C {devices/lab_pin.sym} 980 900 0 1 {name=l406 sig_type=std_logic lab=vdd}
T {CMFB diode cmfb_o: 4 units of the load at 32 uA (16 fast + 16 slow), mirror 1:1.5 to the loads} 1020 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1100 0 0 {name=M15 l=0.5u w=1.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 1070 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 1100 2 0 {name=l408 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} -280 1130 0 1 {name=l409 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} -280 1100 0 1 {name=l410 sig_type=std_logic lab=vdd}
T {the other side's diode (vocm side of both pairs)} -240 1140 0 0 0.15 0.15 {}
