* model/ota: giasdc_ota with giasdc_bias in open loop, loaded as in the stage
*
* A block run of the model bench (benches/model_bench.py), which writes the kit's models and the
* cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in front of this text and $ROOT (the project's
* root) into it, and runs it in its own folder. It prints no "name = number" line: it
* writes data files that benches/model_bench.py reads.
*
* The stage is built here from its leaves as in spice/giasdc.spice (the same instances,
* parameters and wire loads; tests/test_model_decks.py fails when they differ), with the
* bench models of lib/stage.spice and the ADC front ends of lib/adcfe.spice held in track.
* The preceding stage's source model takes its values from lib/stage.spice: this deck can't
* include that file (it instantiates the whole stage), so benches/model_bench.py reads rsp
* and csp there and writes them in front of this text as .param rs_src, cs_src
* (tests/test_model_bench.py fails when the two differ).
* The DM loop is broken at the OTA's gates (after the check transient, which runs on the
* stage with the break closed): an inductor of 1 GH from the MFB's virtual-ground node vgp
* to the OTA gate ogp (likewise vgn, ogn) keeps the stage's operating point (a short at
* DC), and 1 F from vgp, vgn to ground holds the MFB side at AC ground, as the loop holds
* it when closed. So each output sees what it drives in the stage (MFB with R3 into xp and
* C2 to the virtual ground, both banks, the wire load, the sampling front end in track),
* and the OTA gates are driven alone: through 1 F each, by +0.5 and -0.5 times v(drv)
* (noiseless VCVS), so v(ogp) - v(ogn) = v(drv).
*
* For each state (20 MHz mode at iref 8 uA and 10 MHz mode at iref 4 uA, cal = 0 and 1):
*   tran 1n 1.5u      the operating state (lib/opstate.ctl check over 1 to 1.5 us), loop
*                     closed
*   tran 20p 35n      cal = 0 states: the slew. v(drv) steps +0.4 V at 10 ns (gates
*                     +-0.2 V, beyond the input pair's range), so outp rises and outn falls
*                     from the operating point; ota_slew_MODE.dat (time, outp, time, outn).
*                     20 ps steps: with 1 ns steps the falling edge's steepest slope read
*                     17 % low (dev run, tt, schematic). The break is 1 mH and 10 pF for
*                     this run (with 1 GH and 1 F the extracted core's transient stopped at
*                     its first step at tt; with 1 nF it took 250 s at ff in the 10 MHz
*                     mode; 10 pF and 1 nF gave slew rates within 0.3 %: dev runs, ff,
*                     10 MHz mode, extracted core; 1 mH is 190 kohm at 30 MHz, and 10 pF
*                     passes about 93 % of the step to a gate of 0.8 pF), and the step is
*                     moved back to 2 us after it.
*   op                equal to the check transient's first point (opstate.ctl same)
*   ac dec 50 1k 10g  A = v(outp,outn) / v(ogp,ogn) and the input admittance of one gate
*                     in DM drive, Y = i(vsp) / v(ogp); then, with the gates at AC ground
*                     and 0.5 A into outp and out of outn, the admittance of one output node
*                     with all it drives, Yo = 0.5 / v(outp); ota_ac_MODE_CAL.dat: frequency,
*                     Re A, Im A, Re Y, Im Y, Re Yo, Im Yo
*   noise (cal = 0)   .noise v(outp,outn) from vdrv, dec 20 1k 1g: the input-referred
*                     density is the OTA's differential input noise (the loads' resistors
*                     reach it only through the OTA's output impedance over its gain);
*                     ota_noise_MODE.dat: frequency, inoise, onoise (V/rtHz)
* Each data file is written once its analysis has run and been checked; a failed analysis
* or check prints "ERROR: ..." and ngspice exits with status 1.
.include $ROOT/benches/lib/adcfe.spice
.include $ROOT/benches/lib/tailrep_top.spice

*------------------------------------------------------------------------
* bench models (lib/stage.spice, the source's rs_src and cs_src read from it); vsig has
* no AC here
*------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
vsig sig 0 {vdd/2}
rsp sig inp {rs_src}
csp inp 0 {cs_src}
rsn vcm inn {rs_src}
csn inn 0 {cs_src}
rvo vcm vocm 1k
cvo vocm 0 10p
.param iref=8u
iiref vdd iref {iref}
rref vdd iref 20meg
cref vdd iref 0.5p
vbw10 bw10 0 0
vcal cal 0 0
.csparam vdd_v={vdd}

*------------------------------------------------------------------------
* the stage: the instances of spice/giasdc.spice, the OTA's gates renamed ogp, ogn
*------------------------------------------------------------------------
xota ogp ogn outp outn vocm cmfb cmfb ibn vdd vss giasdc_ota
xbias iref ibn vdd vss giasdc_bias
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
xwcm cmfb vss cparasitic c=5f
xwbn ibn vss cparasitic c=10f

*------------------------------------------------------------------------
* the break at the gates, closed here (1e-15 H in series, 1e-18 F to ground and to the
* drive: the stage as it is, for the check transient); .control opens it for the other
* analyses: 1 GH from vgp to the gate, 1 F from vgp to ground and from the drive to the gate
*------------------------------------------------------------------------
lbgp vgp ogp 1e-15
lbgn vgn ogn 1e-15
cagp vgp 0 1e-18
cagn vgn 0 1e-18
* drive: v(drv) steps only in the slew transient
vdrv drv 0 dc 0 ac 1 pulse(0 0.4 2u 100p 100p 50n 1u)
edp dp 0 drv 0 0.5
edn dn 0 drv 0 -0.5
cdp dp dps 1e-18
cdn dn dns 1e-18
* 0 V sensors of the gates' currents
vsp dps ogp dc 0
vsn dns ogn dc 0
* DM current into the outputs, for their admittance (AC only, off but in that run)
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0 180

*------------------------------------------------------------------------
* ADC front ends held in track (switch on, reset off), gates tied to their boot level
*------------------------------------------------------------------------
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xsp outp csp vcm trk rst trkb rstb vdd vss bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd vss bench_sampler
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie

.option method=gear reltol=1e-4
.option sparse
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
set ops_ota = xota
set ota_fail = 0
let vdd_n = vdd_v
foreach mode 20 10
  foreach calbit 0 1
    if $ota_fail = 1
      break
    end
    destroy all
    let vdd_n = vdd_v
    if $mode = 10
      alter vbw10 dc = $&vdd_n
      alter iiref dc = 4u
    else
      alter vbw10 dc = 0
      alter iiref dc = 8u
    end
    if $calbit = 1
      alter vcal dc = $&vdd_n
    else
      alter vcal dc = 0
    end

    * the operating state, on the stage with its loop closed
    alter lbgp = 1e-15
    alter lbgn = 1e-15
    alter cagp = 1e-18
    alter cagn = 1e-18
    alter cdp = 1e-18
    alter cdn = 1e-18
    tran 1n 1.5u
    opstate.ctl check 1u 1.5u
    * the loop broken at the gates for the rest (the same operating point)
    alter lbgp = 1e9
    alter lbgn = 1e9
    alter cagp = 1
    alter cagn = 1
    alter cdp = 1
    alter cdn = 1
    * the slew, in the cal = 0 states: the step at 10 ns, then back to 2 us
    if $calbit = 0
      alter @vdrv[pulse] = [ 0 0.4 10n 100p 100p 1u 2u ]
      alter lbgp = 1e-3
      alter lbgn = 1e-3
      alter cagp = 1e-11
      alter cagn = 1e-11
      alter cdp = 1e-11
      alter cdn = 1e-11
      tran 20p 35n
      alter @vdrv[pulse] = [ 0 0.4 2u 100p 100p 50n 1u ]
      alter lbgp = 1e9
      alter lbgn = 1e9
      alter cagp = 1
      alter cagn = 1
      alter cdp = 1
      alter cdn = 1
      let ns = 0
      let ns = length(time)
      if ns < 1000
        echo "ERROR: $mode MHz mode: the slew transient failed"
        set ota_fail = 1
        break
      end
      let vp = v(outp)
      let vn = v(outn)
      wrdata ota_slew_{$mode}.dat vp vn
    end
    op
    opstate.ctl same

    ac dec 50 1k 10g
    let npt = 0
    let npt = length(frequency)
    if npt < 100
      echo "ERROR: $mode MHz mode, cal $calbit: the ac analysis failed"
      set ota_fail = 1
      break
    end
    let ad = (v(outp) - v(outn)) / (v(ogp) - v(ogn))
    let yin = i(vsp) / v(ogp)
    let ar = real(ad)
    let ai = imag(ad)
    let yr = real(yin)
    let yi = imag(yin)
    set p_gain = $curplot
    * the output node's admittance, gates held at AC ground: 0.5 A into outp, out of outn
    alter vdrv acmag = 0
    alter iop acmag = 0.5
    alter ion acmag = 0.5
    ac dec 50 1k 10g
    alter iop acmag = 0
    alter ion acmag = 0
    alter vdrv acmag = 1
    let npo = 0
    let npo = length(frequency)
    if npo < npt
      echo "ERROR: $mode MHz mode, cal $calbit: the output admittance's ac analysis failed"
      set ota_fail = 1
      break
    end
    let yo = 0.5 / v(outp)
    let yor = real(yo)
    let yoi = imag(yo)
    let ar = {$p_gain}.ar
    let ai = {$p_gain}.ai
    let yr = {$p_gain}.yr
    let yi = {$p_gain}.yi
    wrdata ota_ac_{$mode}_{$calbit}.dat ar ai yr yi yor yoi

    if $calbit = 0
      noise v(outp,outn) vdrv dec 20 1k 1g
      * the densities are in the plot before the integrated noise
      setplot previous
      let nf = 0
      let nf = length(inoise_spectrum)
      if nf < 100
        echo "ERROR: $mode MHz mode: the noise analysis failed"
        set ota_fail = 1
        break
      end
      let nzi = inoise_spectrum
      let nzo = onoise_spectrum
      wrdata ota_noise_{$mode}.dat nzi nzo
    end
    echo "model ota: $mode MHz mode, cal $calbit done"
  end
end
if $ota_fail = 1
  echo "ERROR: model ota failed, see the lines above"
  quit 1
end
quit 0
.endc
.end
