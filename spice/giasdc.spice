* giasdc: single-ended-to-differential converter and anti-aliasing filter, IHP SG13G2.
* One MFB stage around the fully differential OTA: inp carries the signal, inn is the
* quiet reference side; both are AC-coupled. The four leaves are xschem schematics
* (xschem/), netlisted into build/netlist/ by `make netlist`.
* Ports: inp inn outp outn vocm iref bw10 cal vdd vss
*   vocm: output common mode from the ADC (vdd/2), drives gates only
*   iref: reference current sunk by the block, 8 uA (20 MHz mode) or 4 uA (10 MHz mode);
*         iref must follow bw10
*   bw10: 1 selects the 10 MHz corner (mode bank in); cal: 1 switches the calibration bank in
.subckt giasdc inp inn outp outn vocm iref bw10 cal vdd vss
xota vgp vgn outp outn vocm cmfb cmfb ibn vdd vss giasdc_ota
xbias iref ibn vdd vss giasdc_bias
xmfb inp inn xp xn vgp vgn outp outn vss giasdc_mfb
* mode bank: C1 and C2 again (corner halved, Q kept)
xmode xp xn vgp vgn outp outn bw10 vdd vss giasdc_bank c1w=36.6u c1l=36.6u c1m=1 c2w=10.7u c2l=10.7u c2m=1
* calibration bank: about +40 % of C1 and C2 (0.81 pF, 68 fF)
xcal xp xn vgp vgn outp outn cal vdd vss giasdc_bank c1w=23.2u c1l=23.2u c1m=1 c2w=6.75u c2l=6.75u c2m=1
* calibration step of the 10 MHz mode, in when bw10 and cal are both 1 (the kit's
* sg13g2_and2_1 on the stage's supply): C1 only (1.7 times the base C1, 47.7 x 47.7 um; its
* C2 part a 2 x 2 um cap_cmim), so that cal moves the 10 MHz corner about as far as the
* 20 MHz one without more load on the outputs (design-notes.md, note 20: the cal bank alone
* gave 0.58 of the 20 MHz corner; a full second cal bank cost 0.7 deg of pm_cm at ff)
xand10 cal10 bw10 cal vdd vss sg13g2_and2_1
xcal10 xp xn vgp vgn outp outn cal10 vdd vss giasdc_bank c1w=47.7u c1l=47.7u c1m=1 c2w=2u c2l=2u c2m=1
* estimated wire loads (the kit's cparasitic follows the corner): the outputs run to the
* ADC and across the MIM array, the filter nodes across the banks, the rest are local
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f
xwxp xp vss cparasitic c=15f
xwxn xn vss cparasitic c=15f
xwgp vgp vss cparasitic c=10f
xwgn vgn vss cparasitic c=10f
xwcm cmfb vss cparasitic c=5f
xwbn ibn vss cparasitic c=10f
.ends
