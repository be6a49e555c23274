* ac: small-signal response of the giasdc stage, both modes, calibration bit by the rule
*
* Prints (units as the rows of signoff/giasdc.limits.toml):
*   fc_cal0_27c_mhz, fc_cal1_27c_mhz  for information: the two low-pass corners that the
*                  rule compares (the calibration step, design review DR-5)
*   cal_bit        the calibration bit chosen by the rule (architecture.md section 4):
*                  at the run's process, supply and passives and at 27 C, 20 MHz mode
*                  (bw10 = 0, iref 8 uA), cal = 0 and cal = 1 are simulated and the bit
*                  whose -3 dB corner lies nearer 20 MHz on a log scale is kept
*                  (lib/calrule.ctl, shared with noise, func and cfg)
*   then at the run's own temperature, with that bit:
*   gain_2m_db     differential gain v(outp,outn)/v(sig) at 2 MHz, 20 MHz mode
*   fc_lp_mhz      low-pass -3 dB corner, 20 MHz mode: the first frequency above 2 MHz
*                  where the gain is 3 dB below gain_2m_db
*   fc_hp_khz      high-pass -3 dB corner: the first frequency below 2 MHz (searching
*                  downward) where the gain is 3 dB below gain_2m_db
*   gain_2m_db     again, 10 MHz mode (bw10 = vdd, iref 4 uA, same bit): both modes are
*                  judged under the one name
*   fc_lp_10m_mhz  low-pass -3 dB corner, 10 MHz mode, found as fc_lp_mhz
*   fc_ratio_10m   design review DR-5: fc_lp_10m_mhz / fc_lp_mhz (about 0.5: the mode bank
*                  doubles C1 and C2 through its switches at the virtual ground)
*   dgain_inn1k_db design review DR-1: the 20 MHz mode again with inn's source resistor
*                  doubled to 1 kohm, the gain at 2 MHz less gain_2m_db. With the OTA
*                  holding its gates equal and the outputs' CM at vocm, the passband
*                  gain is vd/vin = a_p - g (a_p - a_n), a = R3/R1 per side (R1 with the
*                  source), g = a_p / (2 + a_p + a_n) the gates' share of vin: with
*                  R1 = 3.7 + 0.5 kohm and R3 = 25 kohm, R1n = 4.7 kohm moves the gain by
*                  -0.43 dB (-0.39 to -0.46 dB over rppd +-10 %)
* Operating state, before each pass's .ac (lib/opstate.ctl): a 1.5 us transient from the
* pass's operating point, over whose last 0.5 us the output CM must stay within 40 mV of
* vocm and the input pair's tail 50 mV over its vdss at every time point; then the pass's op,
* from which its .ac starts as before, must equal the transient's first point within
* 1 mV (outp, outn, tail). Otherwise "ERROR: ... not in its operating state ..." (or
* "... not the operating state ...") and ngspice exits with status 1.
* v(sig) is the open-circuit voltage of the modelled preceding stage (lib/stage.spice),
* so the gain includes the 500 ohm and 1 pF source. A corner with no crossing in the
* sweep, a failed analysis, a run temperature not taken, or a track switch not at its
* boot level prints "ERROR: ...", no figure for it, and ngspice exits with status 1.
*
* Sweep: 200 points a decade, 10 kHz to 300 MHz; gains and corners are interpolated
* linearly in dB against log f between neighbouring points (steps of 1.2 %). Checked
* once at tt, 27 C against 2000 points a decade: corners within 0.003 %, gains 0.0001 dB.
* Supply, mode level and track levels all follow {vdd}; the temperature is read back
* from the run (B source on temper), so the rows' `at` sweeps act on this deck.
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* supply as a vector for .control (mode and cal bits are set to it there)
.csparam vdd_v={vdd}

vsig sig 0 dc {vdd/2} ac 1
* 20 MHz mode and cal = 0 to start; .control sets them per analysis
vbw10 bw10 0 dc 0
vcal cal 0 dc 0

* ADC front ends held in track: track switch on, reset switch off
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
* Track switch gates tied to their boot level, the switch input plus 0.85 vdd, through
* 1 Mohm (bench_trktie of lib/adcfe.spice, which gives the reasons: at DC the boot
* capacitor holds no charge and g would float at a leakage-set level). .control checks
* the switches' Vgs and the boot capacitor's top plate ct.
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie

* the run's own temperature, read back in .control
bt t 0 v=temper

.option method=gear reltol=1e-4
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
save v(outp) v(outn) v(sig) v(t) v(xsp.xtrk.ct) v(xsn.xtrk.ct) v(xsp.xtrk.g) v(xsn.xtrk.g)
opstate.ctl save
set ac_fail = 0
* the run's own temperature, restored after the rule's two analyses at 27 C
op
let trv = 0
let trv = v(t)
set trun = $&trv
echo "run temperature: $trun C"

* passes: 1 rule, cal = 0, 27 C; 2 rule, cal = 1, 27 C;
*         3 20 MHz mode at the run's temperature; 4 10 MHz mode;
*         5 20 MHz mode with inn's source resistor doubled (DR-1)
foreach pass 1 2 3 4 5
  if $ac_fail = 1
    break
  end
  * plots of earlier passes are dropped so no stale vector can be read
  destroy all
  if $pass = 1
    option temp=27
    alter vcal dc = 0
    let tset = 27
  end
  if $pass = 2
    alter vcal dc = $&vdd_v
    let tset = 27
  end
  if $pass = 3
    option temp=$trun
    if $cal_bit = 1
      alter vcal dc = $&vdd_v
    else
      alter vcal dc = 0
    end
    let tset = $trun
  end
  if $pass = 4
    alter vbw10 dc = $&vdd_v
    alter iiref dc = 4u
    let tset = $trun
  end
  if $pass = 5
    alter vbw10 dc = 0
    alter iiref dc = 8u
    alter rsn = 1k
    let tset = $trun
  end
  set tset = $&tset

  * the operating state: a transient from the op, then the op that the .ac starts from
  tran 1n 1.5u
  opstate.ctl check 1u 1.5u
  * the temperature this pass runs at, and the track switches at their boot level
  op
  opstate.ctl same
  let tnow = -300
  let tnow = v(t)
  let ctp = 0
  let ctn = 0
  let ctp = v(xsp.xtrk.ct)
  let ctn = v(xsn.xtrk.ct)
  let vgsp = v(xsp.xtrk.g) - v(outp)
  let vgsn = v(xsn.xtrk.g) - v(outn)
  set vgsp = $&vgsp
  if abs(tnow - $tset) > 1e-6
    echo "ERROR: pass $pass: analysis at $&tnow C, not at $tset C"
    set ac_fail = 1
    break
  end
  if ctp < vdd_v or ctn < vdd_v or vgsp < 0.8 * vdd_v or vgsn < 0.8 * vdd_v
    echo "ERROR: pass $pass: ADC track switch gates not at their boot level (ct = $&ctp, $&ctn V, Vgs = $&vgsp, $&vgsn V)"
    set ac_fail = 1
    break
  end

  ac dec 200 10k 300meg
  * gain at 2 MHz and both -3 dB corners, the rule's own measurement (lib/calrule.ctl)
  calrule.ctl corner
  if cr_npt < 10
    echo "ERROR: pass $pass: the ac analysis failed"
    set ac_fail = 1
    break
  end
  let g2 = cr_g2
  let flp = cr_flp
  let fhp = cr_fhp

  let flp_mhz = flp / 1e6
  let fhp_khz = fhp / 1e3
  echo "pass $pass at $tset C: track switch Vgs $vgsp V, gain at 2 MHz $&g2 dB, low-pass corner $&flp_mhz MHz, high-pass corner $&fhp_khz kHz"

  * the rule: both corners must exist, the bit nearer 20 MHz on a log scale is kept
  if $pass = 1
    if flp <= 0
      echo "ERROR: calibration rule, cal = 0 at 27 C: no low-pass -3 dB crossing above 2 MHz up to 300 MHz"
      set ac_fail = 1
      break
    end
    set fc_cal0 = $&flp
    echo "fc_cal0_27c_mhz = $&flp_mhz"
  end
  if $pass = 2
    if flp <= 0
      echo "ERROR: calibration rule, cal = 1 at 27 C: no low-pass -3 dB crossing above 2 MHz up to 300 MHz"
      set ac_fail = 1
      break
    end
    echo "fc_cal1_27c_mhz = $&flp_mhz"
    calrule.ctl choose $fc_cal0 $&flp
    echo "cal_bit = $cal_bit"
  end

  * the figures, at the run's temperature
  if $pass = 3
    echo "gain_2m_db = $&g2"
    set g2_20m = $&g2
    if flp <= 0
      echo "ERROR: 20 MHz mode: no low-pass -3 dB crossing above 2 MHz up to 300 MHz"
      set ac_fail = 1
    else
      echo "fc_lp_mhz = $&flp_mhz"
      set flp_20m = $&flp
    end
    if fhp <= 0
      echo "ERROR: 20 MHz mode: no high-pass -3 dB crossing below 2 MHz down to 10 kHz"
      set ac_fail = 1
    else
      echo "fc_hp_khz = $&fhp_khz"
    end
  end
  if $pass = 4
    echo "gain_2m_db = $&g2"
    if flp <= 0
      echo "ERROR: 10 MHz mode: no low-pass -3 dB crossing above 2 MHz up to 300 MHz"
      set ac_fail = 1
    else
      echo "fc_lp_10m_mhz = $&flp_mhz"
      let ratio = flp / $flp_20m
      echo "fc_ratio_10m = $&ratio"
    end
  end
  if $pass = 5
    let dg = g2 - $g2_20m
    echo "gain_2m_inn1k_db = $&g2"
    echo "dgain_inn1k_db = $&dg"
  end
end
if $ac_fail = 1
  echo "ERROR: ac failed, see the lines above"
  quit 1
end
quit 0
.endc
.end
