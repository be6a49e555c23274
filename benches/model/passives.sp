* model/passives: the MFB's and the banks' element values at the corner, from port runs
*
* A block run of the model bench (benches/model_bench.py), which writes the kit's models and the
* cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in front of this text and $ROOT into it. It
* prints lines "MP name value" (SI units) that benches/model_bench.py reads, and no
* "name = number" line.
*
* pnet is the stage's passive part as spice/giasdc.spice instantiates it (giasdc_mfb, the
* mode and calibration banks with their sizes, the wire loads of the filter and output
* nodes; tests/test_model_decks.py fails when they differ): everything but the OTA and
* its bias. Each ptap instance holds every port of one pnet at a fixed level (the signal
* ports at vdd/2, vocm at vdd/2, bw10 and cal at 0 or vdd) and drives one pair of ports,
* in phase on both sides (the two sides share no element, so each side's currents are its
* own): dx the filter nodes xp, xn (10 mV above vdd/2 at DC, AC 1), dg the virtual grounds
* vgp, vgn (AC 1), do the outputs (AC 1). The current that a held port's source takes is
* the admittance of the branch between it and the driven port; what the driven port's
* source gives beyond its branches goes to the grounds (vss, vocm, the switch gates).
* Read at the corner's temperature (the header's .temp), p side then n side:
*   r2, r3        10 mV / the DC current into vgp and into the opposite output (xa00)
*   r1, cc        the series branch inp -> xp at 1 MHz: Z = 1/y, r1 = Re Z,
*                 cc = -1 / (w Im Z) (xa00)
*   c1_BC         xp's capacitance to the grounds at 1 MHz with bw10 = B, cal = C: C1,
*                 the switched-in bank capacitors C1', the off banks' plates, the wire
*                 load, the rppd's capacitance to its body (xaBC)
*   c2_BC         the branch vgp -> opposite output at 1 MHz: C2 and the switched-in C2'
*                 (xgBC)
*   cg_BC         vgp's capacitance to the grounds at 1 MHz (wire load, the bank switches'
*                 drains, rppd) (xgBC)
*   co_BC         the output's whole capacitance at 1 MHz, C2 to the held virtual ground
*                 included (xoBC)
*   csmp          the ADC front end's input capacitance in track (lib/adcfe.spice's
*                 bench_sampler, its track switch held on with bench_trktie): the sampling
*                 capacitor with its switches' junctions
* The 1 MHz reading of a capacitor through a bank switch is its capacitance to within
* (w R C)^2: under 1e-5 for a few kohm and 0.2 pF.
.include $ROOT/benches/lib/adcfe.spice

* the stage's passive part (spice/giasdc.spice without xota and xbias)
.subckt pnet inp inn xp xn vgp vgn outp outn vocm bw10 cal vdd vss
xmfb inp inn xp xn vgp vgn outp outn vss giasdc_mfb
xmode xp xn vgp vgn outp outn bw10 vdd vss giasdc_bank c1w=36.6u c1l=36.6u c1m=1 c2w=10.7u c2l=10.7u c2m=1
xcal xp xn vgp vgn outp outn cal vdd vss giasdc_bank c1w=23.2u c1l=23.2u c1m=1 c2w=6.75u c2l=6.75u c2m=1
xand10 cal10 bw10 cal vdd vss sg13g2_and2_1
xcal10 xp xn vgp vgn outp outn cal10 vdd vss giasdc_bank c1w=47.7u c1l=47.7u c1m=1 c2w=2u c2l=2u c2m=1
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f
xwxp xp vss cparasitic c=15f
xwxn xn vss cparasitic c=15f
xwgp vgp vss cparasitic c=10f
xwgn vgn vss cparasitic c=10f
.ends pnet

* one pnet with every port held by a source; bw, cl: the bank bits; dx, dg, do: the drive
.subckt ptap bw=0 cl=0 dx=0 dg=0 do=0
vtdd vdd 0 dc {vdd}
vtss vss 0 dc 0
vinp inp 0 dc {vdd/2}
vinn inn 0 dc {vdd/2}
vxp xp 0 dc {vdd/2 + 0.01*dx} ac {dx}
vxn xn 0 dc {vdd/2 + 0.01*dx} ac {dx}
vgp vgp 0 dc {vdd/2} ac {dg}
vgn vgn 0 dc {vdd/2} ac {dg}
vop outp 0 dc {vdd/2} ac {do}
von outn 0 dc {vdd/2} ac {do}
vocm vocm 0 dc {vdd/2}
vbw bw10 0 dc {bw*vdd}
vcl cal 0 dc {cl*vdd}
xn inp inn xp xn vgp vgn outp outn vocm bw10 cal vdd vss pnet
.ends ptap

xa00 ptap bw=0 cl=0 dx=1
xa01 ptap bw=0 cl=1 dx=1
xa10 ptap bw=1 cl=0 dx=1
xa11 ptap bw=1 cl=1 dx=1
xg00 ptap bw=0 cl=0 dg=1
xg01 ptap bw=0 cl=1 dg=1
xg10 ptap bw=1 cl=0 dg=1
xg11 ptap bw=1 cl=1 dg=1
xo00 ptap bw=0 cl=0 do=1
xo01 ptap bw=0 cl=1 do=1
xo10 ptap bw=1 cl=0 do=1
xo11 ptap bw=1 cl=1 do=1

* the ADC front end in track, driven at its input
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vsm smp 0 dc {vdd/2} ac 1
xsm smp csm vcm trk rst trkb rstb vdd 0 bench_sampler
xtsm xsm.xtrk.g smp 0 bench_trktie

.option method=gear reltol=1e-4
.control
set num_threads=1
set pf = 0
op
* resistors from the DC currents (10 mV across each)
let k = 0
let k = length(i(v.xa00.vgp))
if k < 1
  echo "ERROR: passives: the operating point failed"
  quit 1
end
let r2p = 0.01 / i(v.xa00.vgp)
let r3p = 0.01 / i(v.xa00.von)
let r2n = 0.01 / i(v.xa00.vgn)
let r3n = 0.01 / i(v.xa00.vop)
echo "MP r2p $&r2p"
echo "MP r3p $&r3p"
echo "MP r2n $&r2n"
echo "MP r3n $&r3n"

ac lin 1 1meg 1meg
let k = 0
let k = length(frequency)
if k < 1
  echo "ERROR: passives: the ac analysis failed"
  quit 1
end
let w = 2 * pi * 1e6
* series branch Cc + R1 (inp -> xp)
let z1p = 1 / i(v.xa00.vinp)
let z1n = 1 / i(v.xa00.vinn)
let r1p = real(z1p)
let r1n = real(z1n)
let ccp = -1 / (w * imag(z1p))
let ccn = -1 / (w * imag(z1n))
echo "MP r1p $&r1p"
echo "MP r1n $&r1n"
echo "MP ccp $&ccp"
echo "MP ccn $&ccn"
foreach st 00 01 10 11
  * xp: what the driven source gives beyond its branches to inp, vgp and outn
  let ysp = -i(v.xa{$st}.vxp) - i(v.xa{$st}.vinp) - i(v.xa{$st}.vgp) - i(v.xa{$st}.von)
  let ysn = -i(v.xa{$st}.vxn) - i(v.xa{$st}.vinn) - i(v.xa{$st}.vgn) - i(v.xa{$st}.vop)
  let c1p = imag(ysp) / w
  let c1n = imag(ysn) / w
  echo "MP c1p_{$st} $&c1p"
  echo "MP c1n_{$st} $&c1n"
  * vgp: the branch to the opposite output, and the rest to the grounds
  let c2p = imag(i(v.xg{$st}.von)) / w
  let c2n = imag(i(v.xg{$st}.vop)) / w
  let ygp = -i(v.xg{$st}.vgp) - i(v.xg{$st}.vxp) - i(v.xg{$st}.von)
  let ygn = -i(v.xg{$st}.vgn) - i(v.xg{$st}.vxn) - i(v.xg{$st}.vop)
  let cgp = imag(ygp) / w
  let cgn = imag(ygn) / w
  echo "MP c2p_{$st} $&c2p"
  echo "MP c2n_{$st} $&c2n"
  echo "MP cgp_{$st} $&cgp"
  echo "MP cgn_{$st} $&cgn"
end
foreach st 00 01 10 11
  let cop = imag(-i(v.xo{$st}.vop)) / w
  let con = imag(-i(v.xo{$st}.von)) / w
  echo "MP cop_{$st} $&cop"
  echo "MP con_{$st} $&con"
end
let csmp = imag(-i(vsm)) / w
echo "MP csmp $&csmp"
echo "MP done 1"
quit 0
.endc
.end
