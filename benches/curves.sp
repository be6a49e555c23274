* curves: the datasheet's curves of the giasdc stage (docs/datasheet.md), at the run's corner
* and temperature; no row of the specification reads this bench
*
* The bench models of benches/ac.sp and benches/noise.sp (lib/stage.spice, lib/adcfe.spice
* with the ADC front ends held in track and their gates tied to the boot level), all at
* the run's own temperature. Four passes, one for each state of the pins:
*   pass 1  20 MHz mode (bw10 = 0, iref 8 uA), cal = 0: .ac, then .noise
*   pass 2  20 MHz mode, cal = 1: .ac, then .noise
*   pass 3  10 MHz mode (bw10 = vdd, iref 4 uA: iref follows bw10), cal = 0: .ac
*   pass 4  10 MHz mode, cal = 1: .ac
* Writes, in the run's folder (ngspice wrdata, one frequency column and a header line of
* vector names; read by tools/datasheet_plots.py):
*   ac_bw20_cal0.dat, ac_bw20_cal1.dat, ac_bw10_cal0.dat, ac_bw10_cal1.dat (bw20: the
*                 20 MHz mode, bw10: the 10 MHz mode)
*                 frequency (Hz), gain_db, phase_deg: the differential gain
*                 v(outp,outn)/v(sig) in dB and its continuous phase in degrees, 200
*                 points a decade from 10 kHz to 300 MHz (the ac bench's sweep)
*   noise_bw20_cal0.dat, noise_bw20_cal1.dat
*                 frequency (Hz), vn_in_nv: ngspice's input-referred noise density
*                 (inoise_spectrum, onoise/|H|) in nV/rtHz, 50 points a decade from
*                 100 kHz to 100 MHz
* Prints (for information; the rows' own figures come from the ac and noise benches):
*   gain_2m_bw20_cal0_db, gain_2m_bw20_cal1_db, gain_2m_bw10_cal0_db, gain_2m_bw10_cal1_db
*                 gain at 2 MHz of each pass
*   fc_cal0_mhz, fc_cal1_mhz
*                 the low-pass -3 dB corner in the 20 MHz mode with cal = 0 and cal = 1
*   fc_bw10_cal0_mhz, fc_bw10_cal1_mhz
*                 the same in the 10 MHz mode
*   fc_hp_cal0_khz
*                 the high-pass -3 dB corner, 20 MHz mode, cal = 0
*   vn_1m_cal0_nv, vn_10m_cal0_nv, vn_1m_cal1_nv, vn_10m_cal1_nv
*                 input-referred noise density at 1 and 10 MHz, 20 MHz mode, nV/rtHz
*   idd_bw20_ua, idd_bw10_ua
*                 the current from the supply at the operating point of each mode (cal = 0),
*                 iref included (8 and 4 uA), the ADC front ends held in track (no clock)
*   cal_bit       in a run at 27 C only: the bit that the calibration rule keeps
*                 (architecture.md section 4, lib/calrule.ctl): at 27 C the passes 1 and 2
*                 are the rule's two .ac runs
* Gains and corners are measured by lib/calrule.ctl (the rule's and the ac bench's own
* measurement: linear in dB against log f between neighbouring points); the noise
* densities at 1 and 10 MHz are read at the sweep's decade points.
* Checked once against the row benches (signoff sim at tt, extracted core): fc_cal0_mhz,
* fc_hp_cal0_khz, fc_bw10_cal0_mhz and the gains at 2 MHz equal the ac bench's fc_lp_mhz,
* fc_hp_khz, fc_lp_10m_mhz and gain_2m_db at 0, 27 and 85 C to the printed digits (22.863,
* 22.404, 21.387 MHz); noise_bw20_cal0.dat at 27 C, interpolated log-log and integrated
* from 0.5 to 20 MHz, gives 94.33 uVrms against the noise bench's vn_in_uvrms 94.325.
*
* Operating state, before each pass's analyses (lib/opstate.ctl, as in ac and noise): a
* 1.5 us transient from the pass's operating point, over whose last 0.5 us the output CM
* must stay within 40 mV of vocm and the input pair's tail 50 mV over its vdss; then the pass's
* op, from which its .ac and .noise start, must equal the transient's first point within
* 1 mV. A pass not in its state, a failed analysis, a corner not found, a run
* temperature not taken or a track switch not at its boot level prints "ERROR: ...",
* writes nothing more, and ngspice exits with status 1.
* Solver: Sparse 1.3 (.option sparse), as noise: KLU breaks .noise.
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* supply as a vector for .control (mode and cal bits are set to it there)
.csparam vdd_v={vdd}

vsig sig 0 dc {vdd/2} ac 1
* 20 MHz mode and cal = 0 to start; .control sets them per pass
vbw10 bw10 0 dc 0
vcal cal 0 dc 0

* ADC front ends held in track: track switch on, reset switch off
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
* Track switch gates tied to their boot level (bench_trktie of lib/adcfe.spice, which
* gives the reasons), as in ac and noise
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie

* the run's own temperature, read back in .control
bt t 0 v=temper

.option method=gear reltol=1e-4
.option sparse
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
save v(outp) v(outn) v(sig) v(t) v(xsp.xtrk.ct) v(xsn.xtrk.ct) v(xsp.xtrk.g) v(xsn.xtrk.g) vdd#branch
opstate.ctl save
set wr_singlescale
set wr_vecnames
set cv_fail = 0
op
let trv = 0
let trv = v(t)
set trun = $&trv
echo "run temperature: $trun C"

foreach pass 1 2 3 4
  if $cv_fail = 1
    break
  end
  * plots of earlier passes are dropped so no stale vector can be read
  destroy all
  if $pass = 1
    set mode = bw20
    set m20 = 1
    set cbit = 0
    alter vbw10 dc = 0
    alter iiref dc = 8u
    alter vcal dc = 0
  end
  if $pass = 2
    set cbit = 1
    alter vcal dc = $&vdd_v
  end
  if $pass = 3
    set mode = bw10
    set m20 = 0
    set cbit = 0
    alter vbw10 dc = $&vdd_v
    alter iiref dc = 4u
    alter vcal dc = 0
  end
  if $pass = 4
    set cbit = 1
    alter vcal dc = $&vdd_v
  end

  * the operating state: a transient from the op, then the op that the analyses start from
  tran 1n 1.5u
  opstate.ctl check 1u 1.5u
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
  let idd = 0
  let idd = -i(vdd) * 1e6
  if abs(tnow - $trun) > 1e-6
    echo "ERROR: pass $pass: analysis at $&tnow C, not at $trun C"
    set cv_fail = 1
    break
  end
  if ctp < vdd_v or ctn < vdd_v or vgsp < 0.8 * vdd_v or vgsn < 0.8 * vdd_v
    echo "ERROR: pass $pass: ADC track switch gates not at their boot level (ct = $&ctp, $&ctn V, Vgs = $&vgsp, $&vgsn V)"
    set cv_fail = 1
    break
  end
  if $cbit = 0
    if idd <= 0
      echo "ERROR: pass $pass: supply current not read ($&idd uA)"
      set cv_fail = 1
      break
    end
    echo "idd_{$mode}_ua = $&idd"
  end

  ac dec 200 10k 300meg
  calrule.ctl corner
  if cr_npt < 10
    echo "ERROR: pass $pass: the ac analysis failed"
    set cv_fail = 1
    break
  end
  let g2 = cr_g2
  let flp = cr_flp
  let fhp = cr_fhp
  if flp <= 0
    echo "ERROR: pass $pass ($mode mode, cal = $cbit): no low-pass -3 dB crossing above 2 MHz up to 300 MHz"
    set cv_fail = 1
    break
  end
  let gain_db = db((v(outp) - v(outn)) / v(sig))
  let phase_deg = 180 / pi * cph((v(outp) - v(outn)) / v(sig))
  wrdata ac_{$mode}_cal{$cbit}.dat gain_db phase_deg
  let flp_mhz = flp / 1e6
  echo "gain_2m_{$mode}_cal{$cbit}_db = $&g2"
  if $m20 = 1
    echo "fc_cal{$cbit}_mhz = $&flp_mhz"
    if $cbit = 0
      set fc20_cal0 = $&flp
    else
      set fc20_cal1 = $&flp
    end
    if $cbit = 0
      if fhp <= 0
        echo "ERROR: pass 1: no high-pass -3 dB crossing below 2 MHz down to 10 kHz"
        set cv_fail = 1
        break
      end
      let fhp_khz = fhp / 1e3
      echo "fc_hp_cal0_khz = $&fhp_khz"
    end
  else
    echo "fc_bw10_cal{$cbit}_mhz = $&flp_mhz"
  end

  if $m20 = 1
    * noise on the same operating point: 50 points a decade, so that 1 and 10 MHz are
    * points of the sweep
    noise v(outp,outn) vsig dec 50 100k 100meg
    setplot noise1
    let nf = 0
    let nf = length(inoise_spectrum)
    if nf < 100
      echo "ERROR: pass $pass: the noise analysis failed (no noise densities)"
      set cv_fail = 1
      break
    end
    let fq = real(frequency)
    let vn_in_nv = inoise_spectrum * 1e9
    * the densities at 1 and 10 MHz: the sweep's points nearest them, which must lie within
    * 1e-6 of them (NaN or a missing point fails)
    let v1 = -1
    let v10 = -1
    let k = 0
    while k < nf
      if abs(fq[k] / 1e6 - 1) < 1e-6
        let v1 = vn_in_nv[k]
      end
      if abs(fq[k] / 1e7 - 1) < 1e-6
        let v10 = vn_in_nv[k]
      end
      let k = k + 1
    end
    let ok = 0
    if v1 > 0 and v10 > 0 and v1 < 1e4 and v10 < 1e4
      let ok = 1
    end
    if ok = 0
      echo "ERROR: pass $pass: noise density at 1 or 10 MHz not read ($&v1, $&v10 nV/rtHz)"
      set cv_fail = 1
      break
    end
    wrdata noise_{$mode}_cal{$cbit}.dat vn_in_nv
    echo "vn_1m_cal{$cbit}_nv = $&v1"
    echo "vn_10m_cal{$cbit}_nv = $&v10"
  end
end

* the rule's bit, where the run is at the rule's temperature
if $cv_fail = 0
  if abs($trun - 27) < 1e-6
    calrule.ctl choose $fc20_cal0 $fc20_cal1
    echo "cal_bit = $cal_bit"
  end
end
if $cv_fail = 1
  echo "ERROR: curves failed, see the lines above"
  quit 1
end
quit 0
.endc
.end
