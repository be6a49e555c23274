* stab: loop stability of the giasdc MFB stage, DM and CM loops by Tian's double injection
*
* Prints, first for the 20 MHz mode (bw10 = 0, iref 8 uA), then for the 10 MHz
* mode (bw10 = vdd, iref 4 uA), each figure once per mode:
*   pm_dm_deg         least phase margin over all unity-gain crossings of the DM loop
*   ugf_dm_mhz        highest unity-gain frequency of the DM loop
*   pm_cm_deg         least phase margin over all unity-gain crossings of the CM loop
*   ugf_cm_mhz        highest unity-gain frequency of the CM loop
*   lg_cm_lf_db       CM loop gain |T| at 1 kHz, probe at cmfb_o -> cmfb_i (DR-3)
*   lg_cm_lf_deg      its phase (0 deg: negative feedback; +-180 deg: a negative return ratio)
*   lg_cm_out_lf_db   CM loop gain |T| at 1 kHz seen by breaking at the OTA outputs alone
*   lg_cm_out_lf_deg  its phase
*   lg_cmfb_db        DR-3: the CMFB loop alone, |T| at 1 kHz: the cmfb_o -> cmfb_i probe
*                     with the OTA's gates held (L/C break at vgp, vgn; see below)
*   lg_tail_db        DR-3: the CM loop through the input pair's tail alone, |T| at 1 kHz:
*   lg_tail_deg       read at the OTA outputs as lg_cm_out_lf_db, with the CMFB opened (L/C
*                     break at cmfb_i); its phase (+-180 deg: positive feedback)
*   dr3_probe_err_db  DR-3: lg_cm_lf_db - lg_cmfb_db, what the reading at the cmfb probe
*                     differs by from the CMFB loop alone
* Calibration bit: every figure of a mode is the worst over cal = 0 and cal = 1
* (least margin, highest crossing), so no calibration choice is needed here; the
* 1 kHz gains are taken at cal = 0 (the banks are capacitors and don't move them).
* Operating state (lib/opstate.ctl), before each mode and bit's analyses: a 1.5 us
* transient from the operating point, over whose last 0.5 us the output CM must stay
* within 40 mV of vocm and the input pair's tail 50 mV over its vdss at every time point;
* then the op, from which every .ac starts as before, must equal the transient's first
* point within 1 mV (outp, outn, tail). Otherwise "ERROR: ... not in its operating
* state ..." (or "... not the operating state ...") and ngspice exits with status 1.
* Lines "<mode> MHz mode, cal <bit>, ..." give each run's own figures.
* A failed analysis, an op whose ADC track switches lost their boot level, a DM
* loop gain that is not positive at 1 kHz, or a loop that never crosses 1 in
* 1 kHz .. 10 GHz prints "ERROR: ...", no figure for that loop and mode, and
* ngspice exits with status 1.
*
* The stage is built here from its leaves, because a loop can't be broken inside
* the top-level subcircuit: the instances below are those of spice/giasdc.spice
* (cells, parameters, wire loads), the nets renamed only where a probe cuts them
* (oap, oan: the OTA side of outp, outn; cmo, cmp: cmfb_o and cmfb_i sides of the
* cmfb probe) or an L/C break cuts them (ogp, ogn: the OTA's side of vgp, vgn; cmi: the
* OTA's cmfb_i side of the break behind the probe). tests/test_stab_top.py fails when
* they differ.
*
* Probes (Tian, Kozak, Hashimoto, Ulrich, Sears, "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001): each probe is a 0 V
* source in series with the loop (driver side -> load side) and a 0 A current
* source into the load side; one run excites only the voltage sources, a second
* run only the current sources.
*   DM: a probe in each output line, between the OTA outputs (oap, oan) and all
*       they drive (MFB, both banks, wire loads, ADC front ends), excited in
*       anti-phase (0.5 at 0 deg and 0.5 at 180 deg), so the injection is purely
*       differential and the quantities below are differential (p minus n).
*       The CMFB senses inside giasdc_ota, on the driver side: this probe leaves
*       the CMFB closed. Excited in phase, the same probes give lg_cm_out_lf_db.
*   CM: one probe in the wire cmfb_o (cmo, error amplifier output) -> cmfb_i
*       (cmp, then cmi: gates of the first-stage loads).
* L/C breaks, for DR-3 only (runs at 1 to 10 kHz, cal = 0): an inductor in series and a
* capacitor to ground behind it, which leave the operating point as it is (L a short,
* C open at DC). Closed, as in every other analysis and the transient, they are 1e-15 H
* and 1e-18 F (under 1e-4 ohm in series and 16 Mohm to ground at 10 GHz); open, 1 GH and
* 1 F (6e12 ohm in series, 0.16 mohm to ground at 1 kHz).
*   at the OTA's gates: vgp -> lbgp -> ogp (OTA input), cbgp from ogp to ground; likewise
*       vgn, ogn. Open, the OTA's input CM and DM are held: no loop through the input pair.
*   at cmfb_i: cmp (the probe's load side) -> lbcm -> cmi, cbcm from cmi to ground.
*       Open, the CMFB's output no longer reaches the first-stage loads.
* Run 1 (voltage injection): Tv = -v(driver side) / v(load side)
* Run 2 (current injection, 1 A in total into the load side):
*   Ti = -i_d / (i_d + 1), i_d = current from the driver side through the probe
* T = (Tv*Ti - 1) / (Tv + Ti + 2), i.e. 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).
* Sign: T is the return ratio, positive (phase near 0 deg) at low frequency for a
* loop that is negative feedback on its own. Phase is unwrapped continuously from
* 1 kHz, starting in (-270, 90] deg; phase margin = 180 deg + phase(T) at a
* crossing. Crossings: every sign change of |T| - 1 between two sweep points
* (falling or rising), placed by linear interpolation of dB(T) against log f;
* the phase is interpolated at the same place.
*
* The CM return ratio at cmfb is negative at low frequency in this design (phase
* near -180 deg at 1 kHz): both inputs are AC-coupled, so at low frequency the
* MFB resistors hold the OTA's input common mode at its output common mode, and
* through the input pair's tail this closes a second CM loop, of positive
* feedback, that the cmfb probe leaves closed. Its gain B exceeds 1 with the
* CMFB open, so T(cmfb) = A/(1 + B) turns negative (A: the CMFB loop alone).
* The deck prints B as lg_tail_db (with lg_tail_deg) and A as lg_cmfb_db, both from
* the L/C breaks above, and their effect on the probe's reading as dr3_probe_err_db
* (dev runs at tt 27 C, 20 MHz mode, cal 0 gave B 30.6 dB at 180 deg, A 41.8 dB,
* where the cmfb probe reads 11.5 dB at -179 deg). The deck
* accepts this sign for the CM loop (a note line says so) and still reads the
* margin as 180 deg + phase at the crossing, the angle between T and -1. Dev
* runs checked that reading in the time domain with a 10 uA CM current step into
* both outputs, on two CMFB sizings: the one this deck gave 8 deg rang at 34.5
* MHz, decaying to 0.67 each period (damping 0.064, about 7 deg); the one it
* gave 42 deg overshot once and settled within one period.
*
* Bench models as in lib/stage.spice (the same element names): inp and inn each
* through 500 ohm and 1 pF, sig and inn's source at the stiff vcm = vdd/2; vocm
* from vcm through 1 kohm with 10 pF; iref from a current source (8 uA, 4 uA in
* the 10 MHz mode) with 20 Mohm and 0.5 pF beside it; the ADC front end on each
* output (lib/adcfe.spice) held in track: trk at vdd, rst at 0.
* Needs: .param vdd, the kit MOS, RES and CAP models, the four leaf cells.

.include lib/adcfe.spice
.include lib/tailrep_top.spice

*------------------------------------------------------------------------
* bench models (lib/stage.spice); vsig has no AC here
*------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
vsig sig 0 {vdd/2}
rsp sig inp 500
csp inp 0 1p
rsn vcm inn 500
csn inn 0 1p
rvo vcm vocm 1k
cvo vocm 0 10p
* .control sets iiref to 4u and vbw10 to vdd in the 10 MHz mode, vcal to vdd for cal = 1
.param iref=8u
iiref vdd iref {iref}
rref vdd iref 20meg
cref vdd iref 0.5p
vbw10 bw10 0 0
vcal cal 0 0
* supply as a vector for .control
.csparam vdd_v={vdd}

*------------------------------------------------------------------------
* the stage: the instances of spice/giasdc.spice, probe nets renamed
*------------------------------------------------------------------------
xota ogp ogn oap oan vocm cmo cmi ibn vdd vss giasdc_ota
xbias iref ibn vdd vss giasdc_bias
xmfb inp inn xp xn vgp vgn outp outn vss giasdc_mfb
xmode xp xn vgp vgn outp outn bw10 vdd vss giasdc_bank c1w=36.6u c1l=36.6u c1m=1 c2w=10.7u c2l=10.7u c2m=1
xcal xp xn vgp vgn outp outn cal vdd vss giasdc_bank c1w=23.2u c1l=23.2u c1m=1 c2w=6.75u c2l=6.75u c2m=1
xand10 cal10 bw10 cal vdd vss sg13g2_and2_1
xcal10 xp xn vgp vgn outp outn cal10 vdd vss giasdc_bank c1w=47.7u c1l=47.7u c1m=1 c2w=2u c2l=2u c2m=1
* wire loads: the output wires run from the OTA to the ADC, so they sit on the load side
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f
xwxp xp vss cparasitic c=15f
xwxn xn vss cparasitic c=15f
xwgp vgp vss cparasitic c=10f
xwgn vgn vss cparasitic c=10f
xwcm cmi vss cparasitic c=5f
xwbn ibn vss cparasitic c=10f

*------------------------------------------------------------------------
* probes: 0 V in series (driver -> load), 0 A into the load side
*------------------------------------------------------------------------
vdmp oap outp dc 0 ac 0 0
vdmn oan outn dc 0 ac 0 0
idmp 0 outp dc 0 ac 0 0
idmn 0 outn dc 0 ac 0 0
vcmi cmo cmp dc 0 ac 0 0
icmi 0 cmp dc 0 ac 0 0

*------------------------------------------------------------------------
* L/C breaks for DR-3, closed (.control opens them for its 1 kHz readings)
*------------------------------------------------------------------------
lbgp vgp ogp 1e-15
lbgn vgn ogn 1e-15
cbgp ogp 0 1e-18
cbgn ogn 0 1e-18
lbcm cmp cmi 1e-15
cbcm cmi 0 1e-18

*------------------------------------------------------------------------
* ADC front ends held in track (switch on, reset off)
*------------------------------------------------------------------------
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xsp outp csp vcm trk rst trkb rstb vdd vss bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd vss bench_sampler
* Track switch gates tied to their boot level, the switch input plus 0.85 vdd, through
* 1 Mohm (bench_trktie of lib/adcfe.spice, which gives the reasons). .control checks the
* level (node names of lib/adcfe.spice: bench_sampler xtrk, bench_bootsw g and ct).
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie

.option method=gear reltol=1e-4
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
* the OTA's instance path for lib/opstate.ctl (the stage is built here from its leaves)
set ops_ota = xota
* 1 when any loop of any mode fails; becomes the exit status
set stab_fail = 0
let vdd_n = vdd_v
foreach mode 20 10
  * worst over the two calibration runs of this mode (strings carried across plots)
  set pm_dm_w = 1e9
  set pm_cm_w = 1e9
  set ugf_dm_w = 0
  set ugf_cm_w = 0
  set ok_dm = 1
  set ok_cm = 1
  set ok_lg = 0
  set ok_dr1 = 0
  set ok_dr2 = 0
  set ok_dr3 = 0
  foreach calbit 0 1
    * plots of earlier runs are dropped so no stale vector can be read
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
    * the operating state: a transient from the op, then the op that every .ac starts from
    tran 1n 1.5u
    opstate.ctl check 1u 1.5u
    * the track switches must be on at their boot level (see bench_trktie)
    op
    opstate.ctl same
    let ctp = 0
    let ctn = 0
    let ctp = v(xsp.xtrk.ct)
    let ctn = v(xsn.xtrk.ct)
    let vgsp = v(xsp.xtrk.g) - v(outp)
    let vgsn = v(xsn.xtrk.g) - v(outn)
    if ctp < vdd_n or ctn < vdd_n or vgsp < 0.8 * vdd_n or vgsn < 0.8 * vdd_n
      echo "ERROR: $mode MHz mode, cal $calbit: ADC track switch gates not at their boot level (ct = $&ctp, $&ctn V)"
      set stab_fail = 1
    end

    * --- DM, run 1: voltage injection, 0.5 V per line in anti-phase
    alter vdmp acmag = 0.5
    alter vdmn acmag = 0.5
    alter vdmn acphase = 180
    ac dec 100 1k 10g
    let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
    set p_dmv = $curplot
    alter vdmp acmag = 0
    alter vdmn acmag = 0
    * --- DM, run 2: current injection, 0.5 A per line in anti-phase (1 A DM)
    alter idmp acmag = 0.5
    alter idmn acmag = 0.5
    alter idmn acphase = 180
    ac dec 100 1k 10g
    let i_d = i(vdmp) - i(vdmn)
    let ti = -i_d / (i_d + 1)
    let tv = {$p_dmv}.tv
    let t_dm = (tv*ti - 1) / (tv + ti + 2)
    set p_dm = $curplot
    alter idmp acmag = 0
    alter idmn acmag = 0

    * --- CM, run 1: voltage injection in cmfb_o -> cmfb_i
    alter vcmi acmag = 1
    ac dec 100 1k 10g
    let tv = -v(cmo) / v(cmi)
    set p_cmv = $curplot
    alter vcmi acmag = 0
    * --- CM, run 2: current injection into cmfb_i
    alter icmi acmag = 1
    ac dec 100 1k 10g
    let i_d = i(vcmi)
    let ti = -i_d / (i_d + 1)
    let tv = {$p_cmv}.tv
    let t_cm = (tv*ti - 1) / (tv + ti + 2)
    let t_dm = {$p_dm}.t_dm
    alter icmi acmag = 0

    * --- crossings and margins, DM then CM (both in the last plot)
    foreach loop 1 2
      if $loop = 1
        set lp = dm
        let t = t_dm
      else
        set lp = cm
        let t = t_cm
      end
      * npt stays 0 when the vector is missing (a failed analysis)
      let npt = 0
      let npt = length(t)
      if npt < 2
        echo "ERROR: $mode MHz mode, cal $calbit, $lp loop: no loop gain (analysis failed)"
        set stab_fail = 1
        if $loop = 1
          set ok_dm = 0
        else
          set ok_cm = 0
        end
      else
        let f = real(frequency)
        let mdb = db(t)
        let ph = cph(t) * 180 / pi
        * phase at 1 kHz taken in (-270, 90] deg
        if ph[0] > 90
          let ph = ph - 360
        end
        let ph0 = ph[0]
        let nx = 0
        let pmmin = 1e9
        let ugf = 0
        let k = 1
        while k < npt
          let d0 = mdb[k-1]
          let d1 = mdb[k]
          if (d0 >= 0 and d1 < 0) or (d0 < 0 and d1 >= 0)
            let x = d0 / (d0 - d1)
            let fx = f[k-1] * exp(x * ln(f[k] / f[k-1]))
            let pm = 180 + ph[k-1] + x * (ph[k] - ph[k-1])
            * a phase that has risen past 0 deg between 1 kHz and the crossing (a return ratio
            * that circles the origin there) gives the same angle less 360 deg: a margin is
            * read in (-inf, 180] deg, never above (design-notes.md, note 29: 412.8 deg was
            * printed for 52.8 deg)
            if pm > 180
              let pm = pm - 360
              echo "note: $mode MHz mode, cal $calbit, $lp loop: the phase at a crossing lies above 0 deg (it rose by more than 180 deg after 1 kHz); margin read 360 deg lower"
            end
            if pm < pmmin
              let pmmin = pm
            end
            if fx > ugf
              let ugf = fx
            end
            let nx = nx + 1
          end
          let k = k + 1
        end
        let sane = 1
        if abs(ph0) >= 90
          if $loop = 1
            echo "ERROR: $mode MHz mode, cal $calbit, dm loop: phase of T at 1 kHz is $&ph0 deg, not near 0 (probe or sign broken)"
            set stab_fail = 1
            set ok_dm = 0
            let sane = 0
          else
            echo "note: $mode MHz mode, cal $calbit, cm loop: the return ratio at cmfb is negative at 1 kHz (phase $&ph0 deg); see the deck's header"
          end
        end
        if sane = 1
          if nx = 0
            let lf_db = mdb[0]
            echo "ERROR: $mode MHz mode, cal $calbit, $lp loop: loop gain never crosses 1 in 1 kHz .. 10 GHz (|T| at 1 kHz is $&lf_db dB)"
            set stab_fail = 1
            if $loop = 1
              set ok_dm = 0
            else
              set ok_cm = 0
            end
          else
            let ugf_mhz = ugf / 1e6
            echo "$mode MHz mode, cal $calbit, $lp loop: $&nx crossing(s), least margin $&pmmin deg, highest crossing $&ugf_mhz MHz"
            if $loop = 1
              let wpm = $pm_dm_w
              let wugf = $ugf_dm_w
            else
              let wpm = $pm_cm_w
              let wugf = $ugf_cm_w
            end
            if pmmin < wpm
              let wpm = pmmin
            end
            if ugf_mhz > wugf
              let wugf = ugf_mhz
            end
            if $loop = 1
              set pm_dm_w = "$&wpm"
              set ugf_dm_w = "$&wugf"
            else
              set pm_cm_w = "$&wpm"
              set ugf_cm_w = "$&wugf"
            end
          end
        end
      end
    end

    if $calbit = 0
      * DR-3: CM loop gain at 1 kHz at cmfb ...
      let ncm = 0
      let ncm = length(t_cm)
      if ncm >= 2
        let phv = cph(t_cm) * 180 / pi
        let lg_db = db(t_cm[0])
        let lg_deg = phv[0]
        set lgcm_db = "$&lg_db"
        set lgcm_deg = "$&lg_deg"
        set ok_lg = 1
      end
      * ... and at 1 kHz (5 points a decade to 10 kHz), Tian's two runs each:
      *   1 the CM loop read at the OTA outputs alone (the DM probes excited in phase)
      *   2 the same reading with the CMFB opened at cmfb_i: the loop through the tail alone
      *   3 the cmfb probe with the OTA's gates held: the CMFB loop alone
      foreach dr 1 2 3
        if $dr = 2
          alter lbcm = 1e9
          alter cbcm = 1
        end
        if $dr = 3
          alter lbgp = 1e9
          alter lbgn = 1e9
          alter cbgp = 1
          alter cbgn = 1
          alter vcmi acmag = 1
        else
          alter vdmp acmag = 0.5
          alter vdmn acmag = 0.5
          alter vdmn acphase = 0
        end
        ac dec 5 1k 10k
        if $dr = 3
          let tv = -v(cmo) / v(cmp)
        else
          let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
        end
        set p_drv = $curplot
        alter vcmi acmag = 0
        alter vdmp acmag = 0
        alter vdmn acmag = 0
        if $dr = 3
          alter icmi acmag = 1
        else
          alter idmp acmag = 0.5
          alter idmn acmag = 0.5
          alter idmn acphase = 0
        end
        ac dec 5 1k 10k
        if $dr = 3
          let i_d = i(vcmi)
        else
          let i_d = i(vdmp) + i(vdmn)
        end
        let ti = -i_d / (i_d + 1)
        let tv = {$p_drv}.tv
        let t_dr = (tv*ti - 1) / (tv + ti + 2)
        alter icmi acmag = 0
        alter idmp acmag = 0
        alter idmn acmag = 0
        * the breaks closed again
        alter lbgp = 1e-15
        alter lbgn = 1e-15
        alter cbgp = 1e-18
        alter cbgn = 1e-18
        alter lbcm = 1e-15
        alter cbcm = 1e-18
        let ndr = 0
        let ndr = length(t_dr)
        if ndr >= 2
          let phv = cph(t_dr) * 180 / pi
          let dr_db = db(t_dr[0])
          let dr_deg = phv[0]
          set lg_dr{$dr}_db = "$&dr_db"
          set lg_dr{$dr}_deg = "$&dr_deg"
          set ok_dr{$dr} = 1
        end
      end
    end
  end

  * --- the mode's figures: worst over both calibration runs
  if $ok_dm = 1
    echo "pm_dm_deg = $pm_dm_w"
    echo "ugf_dm_mhz = $ugf_dm_w"
  end
  if $ok_cm = 1
    echo "pm_cm_deg = $pm_cm_w"
    echo "ugf_cm_mhz = $ugf_cm_w"
  end
  if $ok_lg = 0
    echo "ERROR: $mode MHz mode: no CM loop gain at 1 kHz"
    set stab_fail = 1
  else
    echo "lg_cm_lf_db = $lgcm_db"
    echo "lg_cm_lf_deg = $lgcm_deg"
  end
  if $ok_dr1 = 0
    echo "ERROR: $mode MHz mode: no CM loop gain at the outputs"
    set stab_fail = 1
  else
    echo "lg_cm_out_lf_db = $lg_dr1_db"
    echo "lg_cm_out_lf_deg = $lg_dr1_deg"
  end
  if $ok_dr3 = 0 or $ok_lg = 0
    echo "ERROR: $mode MHz mode: no gain of the CMFB loop alone (DR-3)"
    set stab_fail = 1
  else
    echo "DR-3, $mode MHz mode: the CMFB loop alone (OTA gates held) at 1 kHz, phase $lg_dr3_deg deg"
    echo "lg_cmfb_db = $lg_dr3_db"
    let dr3_err = ($lgcm_db) - ($lg_dr3_db)
    echo "dr3_probe_err_db = $&dr3_err"
  end
  if $ok_dr2 = 0
    echo "ERROR: $mode MHz mode: no gain of the loop through the tail alone (DR-3)"
    set stab_fail = 1
  else
    echo "lg_tail_db = $lg_dr2_db"
    echo "lg_tail_deg = $lg_dr2_deg"
  end
end
if $stab_fail = 1
  echo "ERROR: stab failed, see the lines above"
  quit 1
end
quit 0
.endc

.end
