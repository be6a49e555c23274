* model/stage: the whole stage's .noise and .ac at the corner, for the model's comparison
*
* A block run of the model bench (benches/model_bench.py), which writes the kit's models and the
* cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in front of this text and $ROOT into it. It
* prints lines "SP name value" that benches/model_bench.py reads, and no "name = number" line.
*
* The stage, its bench models (lib/stage.spice), the ADC front ends held in track, the
* calibration rule and the .noise are those of benches/noise.sp: at the run's process,
* supply and passives and at 27 C, the 20 MHz mode with cal = 0 and cal = 1 (.ac), and the
* bit whose low-pass -3 dB corner lies nearer 20 MHz on a log scale is kept (SP cal_bit;
* lib/calrule.ctl reads the corners and chooses, as for the other benches); then at the
* run's own temperature with that bit:
*   pass 3  20 MHz mode (iref 8 uA): .ac dec 200 10k 300meg -> stage_ac_20.dat (frequency,
*           Re H, Im H; H = v(outp,outn) / v(sig)); .noise v(outp,outn) from vsig, lin 781
*           0.5meg 20meg as benches/noise.sp -> stage_noise.dat (frequency, inoise, onoise,
*           and the output noise of the six MFB resistors and of the two 500 ohm sources,
*           each pair summed in power: R1, R2, R3, Rs); .noise dec 50 1k 1g ->
*           stage_noise_wide.dat (frequency, onoise), the output noise that the sampling
*           folds into 0 to 20 MHz
*   pass 4  10 MHz mode (bw10 = vdd, iref 4 uA), same bit: .ac as pass 3 -> stage_ac_10.dat
* The integrals are taken by benches/model_bench.py from these densities (trapezoid rule on the
* same grid as benches/noise.sp; the deck also echoes its own, SP vn_in_uvrms, which the
* script compares with its reading).
* Each pass first checks the operating state as benches/noise.sp does (lib/opstate.ctl: a
* 1.5 us transient, then the op equal to its first point), the run temperature and the
* track switches' boot level. A failed analysis or check prints "ERROR: ..." and ngspice
* exits with status 1. Solver: Sparse 1.3 (KLU breaks .noise).
.include $ROOT/spice/giasdc.spice
.include $ROOT/benches/lib/adcfe.spice
.include $ROOT/benches/lib/stage.spice
.param iref=8u
.csparam vdd_v={vdd}

vsig sig 0 dc {vdd/2} ac 1
vbw10 bw10 0 dc 0
vcal cal 0 dc 0

* ADC front ends held in track: track switch on, reset switch off
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie

* the run's own temperature, read back in .control
bt t 0 v=temper

.option method=gear reltol=1e-4
.option sparse
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
set st_fail = 0
op
let trv = 0
let trv = v(t)
set trun = $&trv
echo "SP run_temp $trun"

foreach pass 1 2 3 4
  if $st_fail = 1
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
  if $pass = 4
    alter vbw10 dc = $&vdd_v
    alter iiref dc = 4u
    let tset = $trun
  end
  set tset = $&tset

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
  if abs(tnow - $tset) > 1e-6
    echo "ERROR: pass $pass: analysis at $&tnow C, not at $tset C"
    set st_fail = 1
    break
  end
  if ctp < vdd_v or ctn < vdd_v or vgsp < 0.8 * vdd_v or vgsn < 0.8 * vdd_v
    echo "ERROR: pass $pass: ADC track switch gates not at their boot level (ct = $&ctp, $&ctn V, Vgs = $&vgsp, $&vgsn V)"
    set st_fail = 1
    break
  end

  ac dec 200 10k 300meg
  let npt = 0
  let npt = length(frequency)
  if npt < 10
    echo "ERROR: pass $pass: the ac analysis failed"
    set st_fail = 1
    break
  end
  let hd = (v(outp) - v(outn)) / v(sig)
  if $pass < 3
    * the rule's corner and choice (lib/calrule.ctl, as benches/noise.sp)
    calrule.ctl corner
    let flp = cr_flp
    if flp <= 0
      echo "ERROR: calibration rule, pass $pass at 27 C: no low-pass -3 dB crossing above 2 MHz up to 300 MHz"
      set st_fail = 1
      break
    end
    if $pass = 1
      echo "SP fc_27c_cal0_hz $&flp"
      set fc_cal0 = $&flp
    else
      echo "SP fc_27c_cal1_hz $&flp"
      calrule.ctl choose $fc_cal0 $&flp
      echo "SP cal_bit $cal_bit"
    end
  else
    let hr = real(hd)
    let hi = imag(hd)
    if $pass = 3
      wrdata stage_ac_20.dat hr hi
    else
      wrdata stage_ac_10.dat hr hi
    end
  end

  if $pass = 3
    * .noise as benches/noise.sp, with the device contributions
    noise v(outp,outn) vsig lin 781 0.5meg 20meg 1
    setplot previous
    let nf = 0
    let nf = length(inoise_spectrum)
    if nf < 100
      echo "ERROR: the noise analysis failed (no noise densities)"
      set st_fail = 1
      break
    end
    let nzi = inoise_spectrum
    let nzo = onoise_spectrum
    * the MFB's resistors and the sources, each pair summed in power (V^2/Hz)
    let n1 = 0 * nzo
    let n2 = 0 * nzo
    let n3 = 0 * nzo
    let ns = 0 * nzo
    let n1 = onoise_n.xdut.xmfb.xr1p.nr1^2 + onoise_n.xdut.xmfb.xr1n.nr1^2
    let n2 = onoise_n.xdut.xmfb.xr2p.nr1^2 + onoise_n.xdut.xmfb.xr2n.nr1^2
    let n3 = onoise_n.xdut.xmfb.xr3p.nr1^2 + onoise_n.xdut.xmfb.xr3n.nr1^2
    let ns = onoise_rsp^2 + onoise_rsn^2
    let k = 0
    let k = length(n1) + length(n2) + length(n3) + length(ns)
    if k < 4 * nf
      echo "ERROR: the MFB resistors' or the sources' noise contributions are missing in .noise"
      set st_fail = 1
      break
    end
    wrdata stage_noise.dat nzi nzo n1 n2 n3 ns
    * the deck's own integral (benches/noise.sp's trapezoid), for a cross-check
    let fq = real(frequency)
    let si = nzi^2
    let dfv = fq[1,nf-1] - fq[0,nf-2]
    let vin = sqrt(mean(dfv * (si[1,nf-1] + si[0,nf-2]) / 2) * (nf - 1))
    let vin_uv = vin * 1e6
    echo "SP vn_in_uvrms $&vin_uv"

    noise v(outp,outn) vsig dec 50 1k 1g
    setplot previous
    let nw = 0
    let nw = length(onoise_spectrum)
    if nw < 100
      echo "ERROR: the wide-band noise analysis failed (no noise densities)"
      set st_fail = 1
      break
    end
    let nwo = onoise_spectrum
    wrdata stage_noise_wide.dat nwo
  end
  echo "SP pass_done $pass"
end
if $st_fail = 1
  echo "ERROR: model stage failed, see the lines above"
  quit 1
end
quit 0
.endc
.end
