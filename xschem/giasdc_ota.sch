v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {giasdc_ota: fully differential two-stage Miller OTA. P half (vip, o1n, vop) on the left, N half (vin, o1p,
von) its mirror image; CMFB on the right. Written by tools/schgen/gen_ota.py (python3 tools/schgen/gen_ota.py
xschem/giasdc_ota.sch xschem/giasdc_ota.sym): edit the generator and its size table, not this file.} -1290 -760 0 0 0.2 0.2 {}
T {bias: ibn takes 16 uA from giasdc_bias (2 units); the
mirrors' gates sit on ibf behind a low-pass (about 400 kohm
and 4 pF with the gates: near 100 kHz, well below the 0.5
MHz high-pass corner)} -1000 860 0 0 0.2 0.2 {}
T {tail: 12 units of 8/1 um (the reference's unit), 96
uA; wide so vdss is about 0.12 V at ss} 110 150 0 0 0.2 0.2 {}
T {input pair: 80/2 um in four 20 um fingers (wide
fingers lower Vth: more tail headroom), weak
inversion} -1000 150 0 0 0.2 0.2 {}
T {loads: CM-diode loads, gates on vcm1 (average of o1n, o1p): the
first stage holds its own CM; L = 0.7 um, 8 fingers of 7 um:
four times M6's finger area for less 1/f noise (they set a
quarter of the OTA's noise)} -330 -690 0 0 0.2 0.2 {}
T {averaging resistors (rhigh, about 800 kohm each:
little DM load) and their HF bypass} -300 -385 0 0 0.2 0.2 {}
T {start-up: a permanent sink of well under 1 uA on
each first-stage output (turns M6 on from rest)} -1110 -150 0 0 0.2 0.2 {}
T {cross-coupled pair: about 17 uS of negative DM
conductance, half the first stage's output conductance
(gain)} -330 -160 0 0 0.2 0.2 {}
T {second stage: M6 from the first stage's CM
level (about 4.2 x the loads' current: 223
uA at tt); L = 0.35 um for output
resistance, 34 fingers of 4.2 um} -1130 -560 0 0 0.2 0.2 {}
T {sinks: L = 2 um for output resistance, 40
fingers of 5 um so vdss stays about 60 mV
under the output trough at ss 85 C; gates on
nbf (feed-forward)} -1120 -50 0 0 0.2 0.2 {}
T {Miller compensation with nulling resistor} -1130 -330 0 0 0.2 0.2 {}
T {feed-forward: M5 a replica of M6 (10 of its 34
fingers) on vcm1 into the diode M8 (13 of M7's 40
fingers): the sinks follow the first stage's current
in M6's ratio (small-signal 0.9), so the input CM
does not reach the output CM (DR-3)} -430 300 0 0 0.2 0.2 {}
T {fixed current into the diode M8 (8 uA through MF2 to MF3,
about 10 uA): the sinks take (40/13) x that more than the
feed-forward gives, about 30 uA a side, which the CMFB's
sources M6C supply; so M6C and its diode M14 run at a
current that puts the cmfb_o pole far above the CM crossing,
with no change of the feed-forward's small-signal ratio
(note 26)} 470 300 0 0 0.2 0.2 {}
T {CMFB actuator: a PMOS source on each output from
the cmfb_o diode (ratio 6: sets the CM crossing)} 2850 -380 0 0 0.2 0.2 {}
T {CM sense: vcms, the average of vop and von} 2000 -580 0 0 0.2 0.2 {}
T {fast path: a pair of 20/1 um in
weak inversion, 32 uA each side, a
2/2 um rppd between the sources
(about 0.3 kohm: a light
degeneration; the CM loop crosses
near 20 MHz), cmfb_o diode on the
vocm side} 1740 150 0 0 0.2 0.2 {}
T {slow path: the difference vcms - vocm
low-passed near 100 kHz (rhigh on each
gate, one MIM between them: a step of
vocm reaches both gates alike, so the
slow path does not push the CM past it),
five-transistor amplifier, M26 into the
cmfb_o diode (DC gain)} 2810 -280 0 0 0.2 0.2 {}
N -650 -550 -650 -560 {lab=vdd}
N -650 -560 -650 -570 {lab=vdd}
N -650 -520 -656 -520 {lab=vdd}
N -656 -520 -656 -560 {lab=vdd}
N -656 -560 -650 -560 {lab=vdd}
N -1200 -460 -1200 -470 {lab=vdd}
N -1200 -470 -1200 -480 {lab=vdd}
N -1200 -430 -1206 -430 {lab=vdd}
N -1206 -430 -1206 -470 {lab=vdd}
N -1206 -470 -1200 -470 {lab=vdd}
N -1200 -90 -1200 -80 {lab=vss}
N -1200 -80 -1200 -70 {lab=vss}
N -1200 -120 -1206 -120 {lab=vss}
N -1206 -120 -1206 -80 {lab=vss}
N -1206 -80 -1200 -80 {lab=vss}
N -650 40 -644 40 {lab=vss}
N -644 40 -644 85 {lab=vss}
N -650 -490 -650 -430 {lab=o1n}
N -650 -430 -650 -400 {lab=o1n}
N -650 -400 -650 -370 {lab=o1n}
N -650 -370 -650 -215 {lab=o1n}
N -650 -215 -650 -190 {lab=o1n}
N -650 -190 -650 -170 {lab=o1n}
N -650 -170 -650 10 {lab=o1n}
N -1160 -430 -650 -430 {lab=o1n}
N -650 -400 -570 -400 {lab=o1n}
N -570 -400 -340 -400 {lab=o1n}
N -570 -430 -570 -400 {lab=o1n}
N -340 -430 -340 -400 {lab=o1n}
N -570 -490 -570 -520 {lab=vcm1}
N -340 -490 -340 -520 {lab=vcm1}
N -610 -520 -570 -520 {lab=vcm1}
N -570 -520 -340 -520 {lab=vcm1}
N -340 -520 0 -520 {lab=vcm1}
N -650 -370 -770 -370 {lab=o1n}
N -770 -310 -770 -280 {lab=zp}
N -770 -280 -770 -270 {lab=zp}
N -770 -210 -770 -200 {lab=vop}
N -770 -200 -1200 -200 {lab=vop}
N -1200 -400 -1200 -280 {lab=vop}
N -1200 -280 -1200 -200 {lab=vop}
N -1200 -200 -1200 -150 {lab=vop}
N -1200 -280 -1240 -280 {lab=vop}
N -770 -80 -770 -70 {lab=vss}
N -770 -70 -770 -60 {lab=vss}
N -770 -110 -764 -110 {lab=vss}
N -764 -110 -764 -70 {lab=vss}
N -764 -70 -770 -70 {lab=vss}
N -650 -170 -770 -170 {lab=o1n}
N -770 -170 -770 -140 {lab=o1n}
N -690 40 -730 40 {lab=vip}
N -650 70 -650 130 {lab=tail}
N -650 130 -300 130 {lab=tail}
N -300 130 0 130 {lab=tail}
N -1160 -120 -1140 -120 {lab=nbf}
N -1140 -120 -1140 560 {lab=nbf}
N -1140 560 -400 560 {lab=nbf}
N -400 560 -60 560 {lab=nbf}
N -60 560 0 560 {lab=nbf}
N -120 -280 -120 -290 {lab=vdd}
N -120 -290 -120 -300 {lab=vdd}
N -120 -250 -126 -250 {lab=vdd}
N -126 -250 -126 -290 {lab=vdd}
N -126 -290 -120 -290 {lab=vdd}
N -120 -220 -120 -190 {lab=o1n}
N -650 -190 -120 -190 {lab=o1n}
N -120 -190 -40 -190 {lab=o1n}
N -80 -250 -40 -250 {lab=o1p}
N -40 -250 40 -190 {lab=o1p}
N 650 -550 650 -560 {lab=vdd}
N 650 -560 650 -570 {lab=vdd}
N 650 -520 656 -520 {lab=vdd}
N 656 -520 656 -560 {lab=vdd}
N 656 -560 650 -560 {lab=vdd}
N 1200 -460 1200 -470 {lab=vdd}
N 1200 -470 1200 -480 {lab=vdd}
N 1200 -430 1206 -430 {lab=vdd}
N 1206 -430 1206 -470 {lab=vdd}
N 1206 -470 1200 -470 {lab=vdd}
N 1200 -90 1200 -80 {lab=vss}
N 1200 -80 1200 -70 {lab=vss}
N 1200 -120 1206 -120 {lab=vss}
N 1206 -120 1206 -80 {lab=vss}
N 1206 -80 1200 -80 {lab=vss}
N 650 40 644 40 {lab=vss}
N 644 40 644 85 {lab=vss}
N 650 -490 650 -430 {lab=o1p}
N 650 -430 650 -400 {lab=o1p}
N 650 -400 650 -370 {lab=o1p}
N 650 -370 650 -215 {lab=o1p}
N 650 -215 650 -190 {lab=o1p}
N 650 -190 650 -170 {lab=o1p}
N 650 -170 650 10 {lab=o1p}
N 1160 -430 650 -430 {lab=o1p}
N 650 -400 570 -400 {lab=o1p}
N 570 -400 340 -400 {lab=o1p}
N 570 -430 570 -400 {lab=o1p}
N 340 -430 340 -400 {lab=o1p}
N 570 -490 570 -520 {lab=vcm1}
N 340 -490 340 -520 {lab=vcm1}
N 610 -520 570 -520 {lab=vcm1}
N 570 -520 340 -520 {lab=vcm1}
N 340 -520 0 -520 {lab=vcm1}
N 650 -370 770 -370 {lab=o1p}
N 770 -310 770 -280 {lab=zn}
N 770 -280 770 -270 {lab=zn}
N 770 -210 770 -200 {lab=von}
N 770 -200 1200 -200 {lab=von}
N 1200 -400 1200 -280 {lab=von}
N 1200 -280 1200 -200 {lab=von}
N 1200 -200 1200 -150 {lab=von}
N 1200 -280 1240 -280 {lab=von}
N 770 -80 770 -70 {lab=vss}
N 770 -70 770 -60 {lab=vss}
N 770 -110 764 -110 {lab=vss}
N 764 -110 764 -70 {lab=vss}
N 764 -70 770 -70 {lab=vss}
N 650 -170 770 -170 {lab=o1p}
N 770 -170 770 -140 {lab=o1p}
N 690 40 730 40 {lab=vin}
N 650 70 650 130 {lab=tail}
N 650 130 300 130 {lab=tail}
N 300 130 0 130 {lab=tail}
N 1160 -120 1140 -120 {lab=nbf}
N 1140 -120 1140 560 {lab=nbf}
N 1140 560 400 560 {lab=nbf}
N 400 560 200 560 {lab=nbf}
N 200 560 60 560 {lab=nbf}
N 60 560 0 560 {lab=nbf}
N 120 -280 120 -290 {lab=vdd}
N 120 -290 120 -300 {lab=vdd}
N 120 -250 126 -250 {lab=vdd}
N 126 -250 126 -290 {lab=vdd}
N 126 -290 120 -290 {lab=vdd}
N 120 -220 120 -190 {lab=o1p}
N 650 -190 120 -190 {lab=o1p}
N 120 -190 40 -190 {lab=o1p}
N 80 -250 40 -250 {lab=o1n}
N 40 -250 -40 -190 {lab=o1n}
N 0 190 0 200 {lab=vss}
N 0 200 0 210 {lab=vss}
N 0 160 6 160 {lab=vss}
N 6 160 6 200 {lab=vss}
N 6 200 0 200 {lab=vss}
N 0 330 0 320 {lab=vdd}
N 0 320 0 310 {lab=vdd}
N 0 360 6 360 {lab=vdd}
N 6 360 6 320 {lab=vdd}
N 6 320 0 320 {lab=vdd}
N 0 650 0 660 {lab=vss}
N 0 660 0 670 {lab=vss}
N 0 620 6 620 {lab=vss}
N 6 620 6 660 {lab=vss}
N 6 660 0 660 {lab=vss}
N 0 390 0 560 {lab=nbf}
N 0 560 0 590 {lab=nbf}
N -40 620 -60 620 {lab=nbf}
N -60 620 -60 560 {lab=nbf}
N 200 330 200 320 {lab=vdd}
N 200 320 200 310 {lab=vdd}
N 200 360 194 360 {lab=vdd}
N 194 360 194 320 {lab=vdd}
N 194 320 200 320 {lab=vdd}
N 360 330 360 320 {lab=vdd}
N 360 320 360 310 {lab=vdd}
N 360 360 366 360 {lab=vdd}
N 366 360 366 320 {lab=vdd}
N 366 320 360 320 {lab=vdd}
N 360 500 360 510 {lab=vss}
N 360 510 360 520 {lab=vss}
N 360 470 366 470 {lab=vss}
N 366 470 366 510 {lab=vss}
N 366 510 360 510 {lab=vss}
N 200 390 200 560 {lab=nbf}
N 240 360 280 360 {lab=pf}
N 280 360 320 360 {lab=pf}
N 280 360 280 410 {lab=pf}
N 280 410 360 410 {lab=pf}
N 360 390 360 410 {lab=pf}
N 360 410 360 435 {lab=pf}
N 360 435 360 440 {lab=pf}
N -580 820 -580 830 {lab=vss}
N -580 830 -580 840 {lab=vss}
N -580 790 -574 790 {lab=vss}
N -574 790 -574 830 {lab=vss}
N -574 830 -580 830 {lab=vss}
N -580 760 -580 730 {lab=ibn}
N -580 730 -640 730 {lab=ibn}
N -640 730 -700 730 {lab=ibn}
N -620 790 -640 790 {lab=ibn}
N -640 790 -640 730 {lab=ibn}
N -580 730 -480 730 {lab=ibn}
N -480 790 -480 820 {lab=ibf}
N -480 820 -430 820 {lab=ibf}
N -430 820 -380 820 {lab=ibf}
N -380 820 -380 820 {lab=ibf}
N -380 880 -380 900 {lab=vss}
N 1680 -520 1760 -520 {lab=vop}
N 1760 -520 1960 -520 {lab=vop}
N 1760 -520 1760 -490 {lab=vop}
N 1960 -520 1960 -490 {lab=vop}
N 1760 -430 1760 -400 {lab=vcms}
N 1960 -430 1960 -400 {lab=vcms}
N 2680 -520 2600 -520 {lab=von}
N 2600 -520 2400 -520 {lab=von}
N 2600 -520 2600 -490 {lab=von}
N 2400 -520 2400 -490 {lab=von}
N 2600 -430 2600 -400 {lab=vcms}
N 2400 -430 2400 -400 {lab=vcms}
N 1720 -400 1760 -400 {lab=vcms}
N 1760 -400 1960 -400 {lab=vcms}
N 1960 -400 2180 -400 {lab=vcms}
N 2180 -400 2400 -400 {lab=vcms}
N 2400 -400 2600 -400 {lab=vcms}
N 1840 -160 1846 -160 {lab=vss}
N 1846 -160 1846 -115 {lab=vss}
N 2140 -160 2134 -160 {lab=vss}
N 2134 -160 2134 -115 {lab=vss}
N 1840 -290 1840 -300 {lab=vdd}
N 1840 -300 1840 -310 {lab=vdd}
N 1840 -260 1846 -260 {lab=vdd}
N 1846 -260 1846 -300 {lab=vdd}
N 1846 -300 1840 -300 {lab=vdd}
N 2140 -290 2140 -300 {lab=vdd}
N 2140 -300 2140 -310 {lab=vdd}
N 2140 -260 2134 -260 {lab=vdd}
N 2134 -260 2134 -300 {lab=vdd}
N 2134 -300 2140 -300 {lab=vdd}
N 1840 -230 1840 -210 {lab=dd}
N 1840 -210 1840 -190 {lab=dd}
N 1800 -260 1780 -260 {lab=dd}
N 1780 -260 1780 -210 {lab=dd}
N 1780 -210 1840 -210 {lab=dd}
N 2140 -230 2140 -210 {lab=cmfb_o}
N 2140 -210 2140 -190 {lab=cmfb_o}
N 2180 -260 2200 -260 {lab=cmfb_o}
N 2200 -260 2200 -210 {lab=cmfb_o}
N 2200 -210 2140 -210 {lab=cmfb_o}
N 1720 -400 1720 -160 {lab=vcms}
N 1720 -160 1720 120 {lab=vcms}
N 1720 -160 1800 -160 {lab=vcms}
N 2180 -160 2220 -160 {lab=vocm}
N 1840 40 1840 50 {lab=vss}
N 1840 50 1840 60 {lab=vss}
N 1840 10 1846 10 {lab=vss}
N 1846 10 1846 50 {lab=vss}
N 1846 50 1840 50 {lab=vss}
N 2140 40 2140 50 {lab=vss}
N 2140 50 2140 60 {lab=vss}
N 2140 10 2134 10 {lab=vss}
N 2134 10 2134 50 {lab=vss}
N 2134 50 2140 50 {lab=vss}
N 1840 -130 1840 -90 {lab=sa}
N 1840 -90 1840 -20 {lab=sa}
N 1840 -90 1990 -90 {lab=sa}
N 2140 -130 2140 -90 {lab=sb}
N 2140 -90 2140 -30 {lab=sb}
N 2140 -30 2140 -20 {lab=sb}
N 1990 -30 2140 -30 {lab=sb}
N 1720 120 2320 120 {lab=vcms}
N 2320 180 2320 200 {lab=vcmsl}
N 2320 200 2420 200 {lab=vcmsl}
N 2420 200 2600 200 {lab=vcmsl}
N 2880 120 2960 120 {lab=vocm}
N 2880 180 2880 200 {lab=vocml}
N 2880 200 2780 200 {lab=vocml}
N 2600 260 2780 260 {lab=vocml}
N 2780 260 2780 200 {lab=vocml}
N 2500 -160 2506 -160 {lab=vss}
N 2506 -160 2506 -115 {lab=vss}
N 2700 -160 2694 -160 {lab=vss}
N 2694 -160 2694 -115 {lab=vss}
N 2420 200 2420 80 {lab=vcmsl}
N 2420 80 2420 -160 {lab=vcmsl}
N 2420 -160 2460 -160 {lab=vcmsl}
N 2780 200 2780 80 {lab=vocml}
N 2780 80 2780 -160 {lab=vocml}
N 2780 -160 2740 -160 {lab=vocml}
N 2500 -290 2500 -300 {lab=vdd}
N 2500 -300 2500 -310 {lab=vdd}
N 2500 -260 2494 -260 {lab=vdd}
N 2494 -260 2494 -300 {lab=vdd}
N 2494 -300 2500 -300 {lab=vdd}
N 2700 -290 2700 -300 {lab=vdd}
N 2700 -300 2700 -310 {lab=vdd}
N 2700 -260 2706 -260 {lab=vdd}
N 2706 -260 2706 -300 {lab=vdd}
N 2706 -300 2700 -300 {lab=vdd}
N 2500 -230 2500 -210 {lab=so}
N 2500 -210 2500 -190 {lab=so}
N 2700 -230 2700 -210 {lab=sd}
N 2700 -210 2700 -190 {lab=sd}
N 2540 -260 2600 -260 {lab=sd}
N 2600 -260 2660 -260 {lab=sd}
N 2600 -260 2600 -210 {lab=sd}
N 2600 -210 2700 -210 {lab=sd}
N 2600 -30 2600 -20 {lab=vss}
N 2600 -20 2600 -10 {lab=vss}
N 2600 -60 2606 -60 {lab=vss}
N 2606 -60 2606 -20 {lab=vss}
N 2606 -20 2600 -20 {lab=vss}
N 2500 -130 2500 -90 {lab=sc}
N 2500 -90 2600 -90 {lab=sc}
N 2600 -90 2660 -90 {lab=sc}
N 2660 -90 2700 -90 {lab=sc}
N 2700 -90 2700 -130 {lab=sc}
N 2320 -290 2320 -300 {lab=vdd}
N 2320 -300 2320 -310 {lab=vdd}
N 2320 -260 2314 -260 {lab=vdd}
N 2314 -260 2314 -300 {lab=vdd}
N 2314 -300 2320 -300 {lab=vdd}
N 2360 -260 2380 -260 {lab=so}
N 2380 -260 2380 -210 {lab=so}
N 2380 -210 2500 -210 {lab=so}
N 2320 -230 2320 -210 {lab=cmfb_o}
N 2320 -210 2200 -210 {lab=cmfb_o}
N 2320 -210 2320 -120 {lab=cmfb_o}
N 2970 -530 2970 -540 {lab=vdd}
N 2970 -540 2970 -550 {lab=vdd}
N 2970 -500 2964 -500 {lab=vdd}
N 2964 -500 2964 -540 {lab=vdd}
N 2964 -540 2970 -540 {lab=vdd}
N 3130 -530 3130 -540 {lab=vdd}
N 3130 -540 3130 -550 {lab=vdd}
N 3130 -500 3136 -500 {lab=vdd}
N 3136 -500 3136 -540 {lab=vdd}
N 3136 -540 3130 -540 {lab=vdd}
N 3010 -500 3050 -500 {lab=cmfb_i}
N 3050 -500 3090 -500 {lab=cmfb_i}
N 3050 -500 3050 -410 {lab=cmfb_i}
N 2970 -470 2970 -440 {lab=vop}
N 3130 -470 3130 -440 {lab=von}
C {sg13g2_pr/sg13_lv_pmos.sym} -630 -520 0 1 {name=M3 l=0.7u w=56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -650 -570 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -430 0 1 {name=M6P l=0.35u w=142.8u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1200 -480 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 -120 0 1 {name=M7P l=2u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1200 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -670 40 0 0 {name=M1 l=2u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -644 85 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -650 -215 0 1 {name=l5 sig_type=std_logic lab=o1n}
C {sg13g2_pr/rhigh.sym} -570 -460 2 1 {name=RA1 w=0.5u l=300u model=rhigh body=vss spiceprefix=X b=0 m=1 value=887k}
C {sg13g2_pr/cap_cmim.sym} -340 -460 2 0 {name=CA1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -770 -340 0 0 {name=RZP w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1 value=845}
C {sg13g2_pr/cap_cmim.sym} -770 -240 0 0 {name=CCP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_wire.sym} -770 -280 0 0 {name=l6 sig_type=std_logic lab=zp}
C {devices/iopin.sym} -1240 -280 0 1 {name=p1 lab=vop}
C {sg13g2_pr/sg13_lv_nmos.sym} -790 -110 0 0 {name=MK1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -770 -60 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -810 -110 0 0 {name=l8 sig_type=std_logic lab=ibf}
C {devices/iopin.sym} -730 40 0 1 {name=p2 lab=vip}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -250 0 1 {name=MXP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -520 0 0 {name=M4 l=0.7u w=56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 650 -570 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -430 0 0 {name=M6N l=0.35u w=142.8u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -480 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -120 0 0 {name=M7N l=2u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 40 0 1 {name=M2 l=2u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 644 85 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 650 -215 0 0 {name=l14 sig_type=std_logic lab=o1p}
C {sg13g2_pr/rhigh.sym} 570 -460 2 0 {name=RA2 w=0.5u l=300u model=rhigh body=vss spiceprefix=X b=0 m=1 value=887k}
C {sg13g2_pr/cap_cmim.sym} 340 -460 2 1 {name=CA2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 770 -340 0 1 {name=RZN w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1 value=845}
C {sg13g2_pr/cap_cmim.sym} 770 -240 0 1 {name=CCN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_wire.sym} 770 -280 0 1 {name=l15 sig_type=std_logic lab=zn}
C {devices/iopin.sym} 1240 -280 0 0 {name=p3 lab=von}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 -110 0 1 {name=MK2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 810 -110 0 1 {name=l17 sig_type=std_logic lab=ibf}
C {devices/iopin.sym} 730 40 0 0 {name=p4 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MXN l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 0 -520 0 1 {name=l19 sig_type=std_logic lab=vcm1}
C {devices/lab_wire.sym} -300 130 0 1 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 300 130 0 0 {name=l21 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=MT l=1u w=8u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 160 0 0 {name=l23 sig_type=std_logic lab=ibf}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 360 0 0 {name=M5 l=0.35u w=42u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 310 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 360 0 0 {name=l25 sig_type=std_logic lab=vcm1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 620 0 0 {name=M8 l=2u w=65u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -400 560 0 1 {name=l27 sig_type=std_logic lab=nbf}
C {devices/lab_wire.sym} 400 560 0 0 {name=l28 sig_type=std_logic lab=nbf}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 360 0 1 {name=MF3 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 310 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 360 0 0 {name=MF2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 310 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 470 0 0 {name=MF1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 520 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 360 435 0 1 {name=l32 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 320 470 0 0 {name=l33 sig_type=std_logic lab=ibf}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 790 0 0 {name=MBN l=1u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 840 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -700 730 0 1 {name=p5 lab=ibn}
C {sg13g2_pr/rhigh.sym} -480 760 0 0 {name=RBF w=0.5u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1 value=444k}
C {sg13g2_pr/cap_cmim.sym} -380 850 0 1 {name=CBF model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 900 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -430 820 0 0 {name=l36 sig_type=std_logic lab=ibf}
C {devices/iopin.sym} -1000 730 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -1000 770 0 1 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 -460 0 0 {name=CCMP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1960 -460 0 0 {name=RCP w=0.5u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1 value=444k}
C {devices/lab_pin.sym} 1680 -520 0 0 {name=l37 sig_type=std_logic lab=vop}
C {sg13g2_pr/cap_cmim.sym} 2600 -460 0 1 {name=CCMN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2400 -460 0 1 {name=RCN w=0.5u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1 value=444k}
C {devices/lab_pin.sym} 2680 -520 0 1 {name=l38 sig_type=std_logic lab=von}
C {devices/lab_wire.sym} 2180 -400 0 1 {name=l39 sig_type=std_logic lab=vcms}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -160 0 0 {name=M11 l=1u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1846 -115 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -160 0 1 {name=M12 l=1u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2134 -115 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -260 0 0 {name=M15 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -310 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -260 0 1 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 -310 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1840 -210 0 1 {name=l44 sig_type=std_logic lab=dd}
C {devices/lab_wire.sym} 2140 -210 0 0 {name=l45 sig_type=std_logic lab=cmfb_o}
C {devices/iopin.sym} 2220 -160 0 0 {name=p8 lab=vocm}
C {sg13g2_pr/rppd.sym} 1990 -60 0 0 {name=RDG w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1 value=294}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 10 0 0 {name=M13A l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 60 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 10 0 1 {name=M13B l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 60 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1840 -90 0 0 {name=l48 sig_type=std_logic lab=sa}
C {devices/lab_wire.sym} 2140 -90 0 1 {name=l49 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1800 10 0 0 {name=l50 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 2180 10 0 1 {name=l51 sig_type=std_logic lab=ibf}
C {sg13g2_pr/rhigh.sym} 2320 150 0 1 {name=RLP w=0.5u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1 value=444k}
C {sg13g2_pr/rhigh.sym} 2880 150 0 0 {name=RLR w=0.5u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1 value=444k}
C {sg13g2_pr/cap_cmim.sym} 2600 230 0 0 {name=CLP model=cap_cmim w=35.4u l=35.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2960 120 0 1 {name=l52 sig_type=std_logic lab=vocm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -160 0 0 {name=M21 l=1u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2506 -115 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -160 0 1 {name=M22 l=1u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2694 -115 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2420 80 0 1 {name=l55 sig_type=std_logic lab=vcmsl}
C {devices/lab_wire.sym} 2780 80 0 0 {name=l56 sig_type=std_logic lab=vocml}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -260 0 1 {name=M24 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 -310 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -260 0 0 {name=M25 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 -310 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2700 -210 0 1 {name=l59 sig_type=std_logic lab=sd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -60 0 0 {name=M23 l=1u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2600 -10 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 -60 0 0 {name=l61 sig_type=std_logic lab=ibf}
C {devices/lab_wire.sym} 2660 -90 0 0 {name=l62 sig_type=std_logic lab=sc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -260 0 1 {name=M26 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -310 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2500 -210 0 0 {name=l64 sig_type=std_logic lab=so}
C {devices/iopin.sym} 2320 -120 0 0 {name=p9 lab=cmfb_o}
C {sg13g2_pr/sg13_lv_pmos.sym} 2990 -500 0 1 {name=M6CP l=0.5u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2970 -550 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3110 -500 0 0 {name=M6CN l=0.5u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3130 -550 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 3050 -410 0 0 {name=p10 lab=cmfb_i}
C {devices/lab_pin.sym} 2970 -440 0 0 {name=l67 sig_type=std_logic lab=vop}
C {devices/lab_pin.sym} 3130 -440 0 1 {name=l68 sig_type=std_logic lab=von}
