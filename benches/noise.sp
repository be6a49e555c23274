* noise: input-referred noise of the giasdc stage, 0.5 to 20 MHz, 20 MHz mode, bit by the rule
*
* Prints:
*   cal_bit        the calibration bit chosen by the rule (architecture.md section 4), as in
*                  benches/ac.sp: at the run's process, supply and passives and at 27 C,
*                  20 MHz mode, cal = 0 and cal = 1 are simulated (.ac) and the bit whose
*                  low-pass -3 dB corner lies nearer 20 MHz on a log scale is kept
*                  (lib/calrule.ctl, shared with ac, func and cfg)
*   vn_in_uvrms    input-referred noise integrated from 0.5 to 20 MHz, in uVrms: the
*                  square root of the integral of inoise_spectrum^2 (ngspice's input-
*                  referred density, onoise/|H|), from .noise at the run's own temperature
*                  with that bit; referred to v(sig), the open-circuit voltage of the modelled
*                  preceding stage (lib/stage.spice), so its 500 ohm sources are counted
*   vn_out_uvrms   differential output noise v(outp,outn), 0.5 to 20 MHz, integrated the
*                  same way from onoise_spectrum, for information
* The ADC front ends are held in track (switches on) as in benches/ac.sp: .noise is a
* small-signal analysis about one operating point and cannot see the clocked sampling;
* the noise of the sampled output (folding, kT/C) is the model's (architecture.md 9).
* The sampling capacitors and their switches load the outputs and add their own noise.
*
* Checks (each prints "ERROR: ..." and no figure, and ngspice exits with status 1): a
* failed analysis, no low-pass crossing for either bit, a run temperature not taken,
* the track switches not at their boot level, and the MFB's rppd resistors silent in
* .noise (the kit is OSDI r3_cmc; notes/kit-and-tools.md asks for the check): the six
* MFB resistors must carry at least 10 % of the output noise power (about 3/4 at tt).
*
* Operating state, before each pass's analysis (lib/opstate.ctl): a 1.5 us transient
* from the pass's operating point, over whose last 0.5 us the output CM must stay within
* 40 mV of vocm and the input pair's tail 50 mV over its vdss at every time point; then the
* pass's op, from which its .ac or .noise starts as before, must equal the transient's
* first point within 1 mV (outp, outn, tail). Otherwise "ERROR: ... not in its operating
* state ..." (or "... not the operating state ...") and exit status 1.
*
* Checked once by hand (tt, 1.2 V, 27 C, cal 0): ngspice's inoise_total against
* sqrt(integral(onoise^2 / |H|^2)), H = v(outp,outn)/v(sig) from an .ac on the same grid,
* trapezoid rule: 93.2529 against 93.2536 uV (see the comment at the noise command).
* rppd noise checked once against an ideal resistor (tt, 27 C, a 20-point-a-decade
* .noise): R2p replaced by a plain 2899 ohm resistor (the rppd's value from an op) gave
* 225.9 uVrms at the output where the rppd gave 229.7 (body thermal 223.1 plus its
* contact ends), so the kit's rppd makes its 4kTR thermal noise in .noise.
*
* Solver: Sparse 1.3 (.option sparse); KLU breaks .noise (notes/kit-and-tools.md).
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* supply as a vector for .control (the cal bit is set to it there)
.csparam vdd_v={vdd}

vsig sig 0 dc {vdd/2} ac 1
* 20 MHz mode throughout; .control sets the cal bit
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
* 1 Mohm (bench_trktie of lib/adcfe.spice, which gives the reasons)
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie

* the run's own temperature, read back in .control
bt t 0 v=temper

.option method=gear reltol=1e-4
.option sparse
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
set nz_fail = 0
op
let trv = 0
let trv = v(t)
set trun = $&trv
echo "run temperature: $trun C"

* passes: 1 rule, cal = 0, 27 C (.ac); 2 rule, cal = 1, 27 C (.ac);
*         3 .noise at the run's temperature with the bit
foreach pass 1 2 3
  if $nz_fail = 1
    break
  end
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
  set tset = $&tset

  * the operating state: a transient from the op, then the op that the analysis starts from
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
  if abs(tnow - $tset) > 1e-6
    echo "ERROR: pass $pass: analysis at $&tnow C, not at $tset C"
    set nz_fail = 1
    break
  end
  if ctp < vdd_v or ctn < vdd_v or vgsp < 0.8 * vdd_v or vgsn < 0.8 * vdd_v
    echo "ERROR: pass $pass: ADC track switch gates not at their boot level (ct = $&ctp, $&ctn V, Vgs = $&vgsp, $&vgsn V)"
    set nz_fail = 1
    break
  end

  if $pass < 3
    * the rule's .ac: low-pass -3 dB corner above 2 MHz (lib/calrule.ctl, as benches/ac.sp)
    ac dec 200 10k 300meg
    calrule.ctl corner
    if cr_npt < 10
      echo "ERROR: pass $pass: the ac analysis failed"
      set nz_fail = 1
      break
    end
    let g2 = cr_g2
    let flp = cr_flp
    let flp_mhz = flp / 1e6
    echo "pass $pass at $tset C: gain at 2 MHz $&g2 dB, low-pass corner $&flp_mhz MHz"
    if flp <= 0
      echo "ERROR: calibration rule, pass $pass at 27 C: no low-pass -3 dB crossing above 2 MHz up to 300 MHz"
      set nz_fail = 1
      break
    end
    if $pass = 1
      set fc_cal0 = $&flp
    else
      calrule.ctl choose $fc_cal0 $&flp
      echo "cal_bit = $cal_bit"
    end
  else
    * .noise on a linear grid of 25 kHz steps, so that the sweep ends on 0.5 and 20 MHz
    * (a dec 200 sweep stops at 19.905 MHz and read 0.2 % low); 781 and 3121 points agree
    * within 0.001 %. The last argument asks for the device contributions (used by the
    * rppd check below).
    noise v(outp,outn) vsig lin 781 0.5meg 20meg 1
    set p_tot = $curplot

    * The integrals are taken here from the densities (trapezoid rule), not from
    * ngspice's inoise_total: ngspice integrates each device's density as a power law
    * between points and sums the devices, and a device whose differential contribution
    * is near zero (bias, tail and CMFB devices of the symmetric stage) can overflow that
    * power law on a fine grid: at tt, 0 C inoise_total came out NaN while every density
    * was finite. Where inoise_total is finite it is printed beside the figure.
    * Hand check, once (tt, 1.2 V, 27 C, cal 0): inoise_total 93.2529 uV; an .ac on the
    * same grid gave H = v(outp,outn)/v(sig), and the trapezoid integral of
    * onoise^2/|H|^2 gave sqrt = 93.2536 uV (inoise_spectrum equals onoise/|H| point by
    * point to 1e-8); onoise_total 505.462 uV against 505.462 uV. So the trapezoid on
    * this grid and ngspice's integral agree to 1e-5 where the latter is finite.
    setplot noise1
    let nf = 0
    let nf = length(inoise_spectrum)
    if nf < 100
      echo "ERROR: the noise analysis failed (no noise densities)"
      set nz_fail = 1
      break
    end
    let fq = real(frequency)
    let si = inoise_spectrum^2
    let so = onoise_spectrum^2
    let dfv = fq[1,nf-1] - fq[0,nf-2]
    let vin = sqrt(mean(dfv * (si[1,nf-1] + si[0,nf-2]) / 2) * (nf - 1))
    let vout = sqrt(mean(dfv * (so[1,nf-1] + so[0,nf-2]) / 2) * (nf - 1))
    * NaN fails these tests too
    let ok = 0
    if vin > 0 and vout > 0 and vin < 1 and vout < 1
      let ok = 1
    end
    if ok = 0
      echo "ERROR: integrated noise not a finite positive number (in $&vin, out $&vout V)"
      set nz_fail = 1
      break
    end
    let vn_in_uv = vin * 1e6
    let vn_out_uv = vout * 1e6
    set vn_in_uv = $&vn_in_uv
    set vn_out_uv = $&vn_out_uv

    * rppd check: share of the output noise power of the six MFB resistors (means over
    * the uniform grid, so shares of the integrals)
    let sr = 0 * so
    foreach r xr1p xr1n xr2p xr2n xr3p xr3n
      let d = 0
      let d = onoise_n.xdut.xmfb.{$r}.nr1
      if length(d) < nf
        echo "ERROR: no noise contribution of xdut.xmfb.$r in .noise"
        set nz_fail = 1
      else
        let sr = sr + d^2
      end
    end
    if $nz_fail = 1
      break
    end
    let rshare = 100 * mean(sr) / mean(so)
    echo "MFB rppd resistors: $&rshare % of the output noise power"
    if rshare < 10
      echo "ERROR: the rppd resistors make (almost) no noise in .noise ($&rshare % of the output noise power)"
      set nz_fail = 1
      break
    end

    * ngspice's own integral, for information
    setplot $p_tot
    let ngin = 0
    let ngin = inoise_total * 1e6
    echo "ngspice inoise_total: $&ngin uV (NaN when a near-zero contribution overflowed)"
    echo "vn_in_uvrms = $vn_in_uv"
    echo "vn_out_uvrms = $vn_out_uv"
  end
end
if $nz_fail = 1
  echo "ERROR: noise failed, see the lines above"
  quit 1
end
quit 0
.endc
.end
