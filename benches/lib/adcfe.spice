* adcfe.spice -- bench models of the SAR ADC front end that loads the filter
*
* These are BENCH MODELS, not part of the IP: the phase clocks and the
* sampling front end of the 40 MS/s SAR ADC that the filter output drives.
* They give the OTA its real switched load (bootstrapped switches, 1 pF
* sampling capacitor, reset to vcm) and give the benches held samples.
*
* Timing (period 25 ns, all times within one period, 50 % points of the
* pulse sources; the two kit inverters add some 30 to 60 ps):
*   trk  high  0     to  6.25 ns   track: cs follows in
*        hold  6.25  to 22.3  ns   cs holds the sample (mid-hold 14.275 ns)
*   rst  high 22.3   to 24.8  ns   cs reset to vcm, 0.2 ns gap before next trk
*   trkb, rstb are the complements (same edges, no inversion skew).
* Sample k is taken at the falling trk edge t = k*25 ns + 6.25 ns and is
* read by the post scripts at t = k*25 ns + 14.275 ns.
*
* Needs in the deck: .param vdd=<supply in V> (the pulse levels use {vdd},
* the supply node vdd must carry the same voltage), the kit MOS and CAP
* models, and the kit standard cells:
*   .include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
*
* Use (one side each, csp/csn read differentially):
*   xclk trk rst trkb rstb vdd vss bench_clk
*   xsp outp csp vcm trk rst trkb rstb vdd vss bench_sampler
*   xsn outn csn vcm trk rst trkb rstb vdd vss bench_sampler
*
* Simulated (ngspice 45, ideal sine/step sources through 100 ohm into in,
* vcm = vdd/2): figures beside the devices are from those runs at tt 1.2 V
* 27 C, ss 1.08 V 0 C and 85 C, ff 1.32 V 0 C; no mismatch or noise runs.
* The held sample sits ~17 mV (common mode) below in after the track
* switch opens (charge injection); it cancels in the differential read.

*------------------------------------------------------------------------
* Phase clocks. Ideal pulses (100 ps edges) each buffered by inv_1 -> inv_4
* so the switches see kit-cell edges and drive strength.
*------------------------------------------------------------------------
.subckt bench_clk trk rst trkb rstb vdd vss
vtrk  ptrk  vss pulse(0 {vdd} 0 100p 100p 6.1n 25n)
vtrkb ptrkb vss pulse({vdd} 0 0 100p 100p 6.1n 25n)
vrst  prst  vss pulse(0 {vdd} 22.25n 100p 100p 2.4n 25n)
vrstb prstb vss pulse({vdd} 0 22.25n 100p 100p 2.4n 25n)
* inv_1 then inv_4: true polarity out, inv_4 drives the boot switches' gates
xi1 ntrk  ptrk  vdd vss sg13g2_inv_1
xi2 trk   ntrk  vdd vss sg13g2_inv_4
xi3 ntrkb ptrkb vdd vss sg13g2_inv_1
xi4 trkb  ntrkb vdd vss sg13g2_inv_4
xi5 nrst  prst  vdd vss sg13g2_inv_1
xi6 rst   nrst  vdd vss sg13g2_inv_4
xi7 nrstb prstb vdd vss sg13g2_inv_1
xi8 rstb  nrstb vdd vss sg13g2_inv_4
.ends bench_clk

*------------------------------------------------------------------------
* Clock-bootstrapped NMOS switch (constant Vgs ~ vdd while ck is high).
* src: the side the boot capacitor follows (signal or vcm); out: other side.
* Off (ck low): cb -> vss, ct -> vdd, g -> vss, p -> vdd.
* On  (ck high): p -> cb turns mt on, ct is put on g, mi lifts cb to src,
*                so g = src + ~vdd and p = src (mt keeps Vgs = -vdd).
* Highest node: g = ct ~ src + vdd (<= 2.3 V); no device sees more than
* ~vdd across gate-source or gate-drain (md1 cascode splits g's discharge).
*------------------------------------------------------------------------
.subckt bench_bootsw src out ck ckb vdd vss wsw=14u
* main switch: L min for Ron; W sets Ron*Cs (see bench_sampler)
xmsw out g  src vss sg13_lv_nmos w={wsw} l=0.13u ng=2 m=1
* boot cap 14x14 um ~ 0.3 pF: ~4x the g-node load (msw gate ~35 fF,
* md1 drain, n-wells of mc/mt), so Vgs(msw) ~ 0.8 vdd; its bottom plate
* is lifted from 0 to src at each track start (a ~0.3 pC kick on in)
xcb ct cb cap_cmim w=14u l=14u m=1
* off phase: bottom plate to vss (2 um: discharges 0.3 pF in < 1 ns)
xmb cb ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* off phase: top plate to vdd; gate g (0 when off, = ct when on), n-well
* on ct because ct rises above vdd (recharges 0.3 pF within the 16 ns hold)
xmc vdd g ct ct sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* on phase: bottom plate to src, bootstrapped gate; 4 um lifts cb in ~0.3 ns
xmi cb g src vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* on phase: ct onto g; 4 um charges ~40 fF g node in ~100 ps
xmt g p ct ct sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* p pull-down: mpa (gate ck) starts mt, mpb (gate g) holds p = src when
* src is high (ck alone leaves mpa near cut-off at src ~ vdd); minimum size
xmpa p ck cb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmpb p g  cb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* off phase: p to vdd (p never exceeds vdd), turns mt off; 2 um so mt
* lets go of g quickly at turn-off
xmpu p ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* off phase: g to vss through a vdd-gated cascode (md1 limits Vds of md2).
* 6 um: g falls in ~0.1 ns. The fall time sets the held distortion: with
* 2 um HD3 was -67 dBc, with 0.5 um -61 dBc, with 6 um -84 dBc (tt, 5.94 MHz)
xmd1 g  vdd gx  vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
xmd2 gx ckb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
.ends bench_bootsw

*------------------------------------------------------------------------
* One side of the sampling front end: in -> [boot switch, trk] -> cs (1 pF)
* and cs -> [boot switch, rst] -> vcm.
*------------------------------------------------------------------------
.subckt bench_sampler in cs vcm trk rst trkb rstb vdd vss
* track switch 14/0.13 um: Ron ~ 100 ohm at ss 1.08 V (0 to 85 C), so the
* in-to-cs lag Ron*Cs*dv/dt of a 2 MHz 1.2 Vpp differential sine is
* 0.068 % (ss 0 C), 0.072 % (ss 85 C) of 1.2 V at the end of track (10 um gave 0.086 % at ss 0 C and
* 0.092 % at ss 85 C: too little margin to the 0.1 % limit); a step from
* vcm settles to < 0.01 mV in the 6.25 ns track. Wider costs gain: its
* charge and gate overlap put a signal-dependent step on Cs at turn-off
* (held gain ~ -0.5 % at 14 um, ~ -0.2 % at 10 um with the slower 2 um
* gate discharge). Gate ~35 fF on the boot node.
xtrk in cs trk trkb vdd vss bench_bootsw wsw=14u
* reset switch 4/0.13 um: only needs cs near vcm in 2.5 ns (tau ~ 0.3 ns);
* what it leaves is settled again by the track switch
xrst vcm cs rst rstb vdd vss bench_bootsw wsw=4u
* sampling capacitor Cs = 1 pF (26x26 um cmim), bottom plate on vss
xcs cs vss cap_cmim w=26u l=26u m=1
.ends bench_sampler

*------------------------------------------------------------------------
* Gate tie of a track switch held on by static levels (trk = vdd, rst = 0), for every
* deck that holds the front end in track. Use, one per side:
*   xtiep xsp.xtrk.g outp 0 bench_trktie
*   xtien xsn.xtrk.g outn 0 bench_trktie
* Held on, the switch's gate g (bench_bootsw, node g of instance xtrk) has no DC level of
* its own: the operating point leaves the boot capacitor without its charge, and g floats
* at a leakage-set level (1.12 V at tt 85 C, a Vgs of 0.65 V in place of 1.02 V). A
* resistor from a fixed 1.35 vdd held g only near 27 C (through 1 Gohm ct fell below vdd
* at tt 85 C; through 10 Mohm ct was 1.576 V, under 1.25 vdd, at ff 1.32 V 85 C). Here
* 1 Mohm ties g to its track level, the switch input plus 0.85 vdd (the boot level above),
* through a VCVS that follows the input: g stays within a few mV of the boot level at DC
* and follows the input at every frequency, as the boot capacitor makes it in track. The
* VCVS only senses in (no load on the IP). A deck checks ct and Vgs at its operating
* point; sfdr and overload use the tie for their .ac runs only and raise rtie to 1e12 ohm
* before their clocked transient (alter r.xtiep.rtie = 1e12).
*------------------------------------------------------------------------
.subckt bench_trktie g in vss
vofs ofs vss {0.85*vdd}
etie gb ofs in vss 1
rtie g gb 1meg
.ends bench_trktie
