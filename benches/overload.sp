* overload: recovery of the stage from a 2x overload (design review DR-7), 20 MHz mode
* The source rests at vdd/2 for 0.5 us, then carries 400 mVpp at 2 MHz (gain about 5.7:
* some 2.3 Vpp differential asked of the outputs, beyond the rails) until 2.5 us, then
* 200 mVpp, switched at a zero crossing, 4 periods in. Both outputs drive the sampling
* front end with its clocks running. The post script (post/recover.py) fits a 2 MHz sine
* to the held samples from 4.5 us to the end (5.5 us) and prints
*   recover_ns  sampling instant of the last held sample after 2.5 us that is more than
*               1 % of the 1.2 V full scale (12 mV) off that fit, less 2.5 us; 0 when none is
* and fails when the fit window itself is not settled. This deck prints cal_bit, chosen
* by the rule of the architecture (section 4) as in sfdr.sp, and
*   tail_vds_min_ov_mv  least drain-source voltage of the input pair's tail device
*                       during the overload (1 to 2.5 us)
* Before it measures, the deck checks over the rest at the start (0.1 to 0.5 us; the first
* two ADC periods start the front ends' clock from an op with static clock levels, a
* start-up and no state: -46.8 mV of output CM in the first 50 ns at ss 0 C with the
* redesigned core, -3.4 to +5.5 mV from 50 ns on, design-notes.md note 28) that the
* stage is in its operating state (lib/opstate.ctl, with the ADC's clock): the output CM
* within 40 mV of vocm (read 8 to 25 ns into each 25 ns period, clear of the sampling
* switches' kicks) and the input pair's tail 50 mV over its vdss at every time point; otherwise
* "ERROR: ... not in its operating state ...", no data for the post script, exit status 1.
* The rest is there for that check: in the overload itself the output CM swings by up to
* 41 mV (-36 to +41 mV at tt, 27 C). 0.5 us is a whole number of input periods and of
* ADC periods, so the stimulus and the sampling keep their phases of the runs without it
* (those gave recover_ns 756.3 and tail_vds_min_ov_mv 208.06 at tt, as this deck does).
* A corner not found, a track switch gate not at its boot level or a failed measure ends
* the run with exit status 1. Run time about 7 min at tt (one thread).
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* supply as a vector for .control (alter takes numbers)
.csparam vdd_v={vdd}
* the source: at rest until 0.5 us, amplitude 0.2 V until 2.5 us, 0.1 V after (the
* bench's ideal source, as vsig in the other benches); vac carries ac 1 for the rule's
* .ac runs
bsig sig0 0 v = {vdd/2} + (time < 0.5u ? 0 : (time < 2.5u ? 0.2 : 0.1)) * sin(12.566370614359172e6 * time)
vac sig sig0 dc 0 ac 1
vbw10 bw10 0 0
vcal cal 0 0
xclk trk rst trkb rstb vdd 0 bench_clk
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
* Track switch gate, as in sfdr.sp: 1 Gohm from 1.35 vdd sets the
* floating boot gate's DC level; it stays in the transient (at most 1.6 nA into a gate
* that the switch's own devices drive).
vgboot gboot 0 {1.35*vdd}
rgbp xsp.xtrk.g gboot 1g
rgbn xsn.xtrk.g gboot 1g
* For the rule's .ac runs only: the held-track gate tie of lib/adcfe.spice (bench_trktie,
* 1 Mohm to the switch input plus 0.85 vdd); 1 Gohm alone left ct under vdd at ff 1.32 V
* in the sign-off run. .control raises its 1 Mohm to 1e12 ohm before the transient.
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie
* the run's own temperature, read back in .control
btemp tsense 0 v=temper
.option method=gear reltol=1e-4
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
save v(sig) v(outp) v(outn) v(csp) v(csn) v(xdut.xota.tail) v(tsense) v(xsp.xtrk.ct) v(xsn.xtrk.ct)
opstate.ctl save

* --- the run's temperature
op
set trun = $&v(tsense)
echo "run temperature: $trun C"

* --- calibration rule at 27 C, ADC front ends held in track (trk = vdd, rst = 0)
option temp=27
alter v.xclk.vtrk dc = $&vdd_v
alter v.xclk.vtrkb dc = 0
alter v.xclk.vrst dc = 0
alter v.xclk.vrstb dc = $&vdd_v
* the track switches must be on with their boot level: the boot capacitor's top plate ct
* follows g above vdd only when they are (see gboot)
op
let ctp = v(xsp.xtrk.ct)
let ctn = v(xsn.xtrk.ct)
if ctp < vdd_v or ctn < vdd_v
  echo "ERROR: ADC track switch gates not at their boot level (ct = $&ctp, $&ctn V)"
  quit 1
end
foreach c 0 1
  let cv = $c * vdd_v
  alter vcal dc = $&cv
  ac dec 100 1meg 1g
  let f = real(frequency)
  let g = db(v(outp) - v(outn)) - db(v(sig))
  let npt = length(f)
  * gain at 2 MHz (log-linear interpolation), then the first fall below it - 3 dB
  let k = 1
  while f[k] < 2e6
    let k = k + 1
  end
  let x = ln(2e6 / f[k-1]) / ln(f[k] / f[k-1])
  let g2 = g[k-1] + x * (g[k] - g[k-1])
  let lvl = g2 - 3
  let fc = 0
  while k < npt
    if g[k] < lvl
      let x = (g[k-1] - lvl) / (g[k-1] - g[k])
      let fc = f[k-1] * exp(x * ln(f[k] / f[k-1]))
      break
    end
    let k = k + 1
  end
  if fc <= 0
    echo "ERROR: cal $c: no -3 dB corner above 2 MHz up to 1 GHz"
    quit 1
  end
  let fc_mhz = fc / 1e6
  set fc_cal{$c} = $&fc_mhz
  echo "cal rule: cal $c: gain at 2 MHz $&g2 dB, low-pass corner $&fc_mhz MHz"
end
let d0 = abs(ln($fc_cal0 / 20))
let d1 = abs(ln($fc_cal1 / 20))
let cal_bit = 0
if d1 < d0
  let cal_bit = 1
end
echo "cal_bit = $&cal_bit"

* --- the transient: run temperature, clocks running, the chosen bit
option temp=$trun
alter v.xclk.vtrk dc = 0
alter v.xclk.vtrkb dc = $&vdd_v
alter v.xclk.vrst dc = 0
alter v.xclk.vrstb dc = $&vdd_v
let cv = cal_bit * vdd_v
alter vcal dc = $&cv
alter r.xtiep.rtie = 1e12
alter r.xtien.rtie = 1e12
tran 20p 5.5u
opstate.ctl check 0.1u 0.5u adc
let tailmin = -1
meas tran tailmin min v(xdut.xota.tail) from=1u to=2.5u
if tailmin < -0.9
  echo "ERROR: tail voltage not measured (transient failed?)"
  quit 1
end
let tail_mv = tailmin * 1000
echo "tail_vds_min_ov_mv = $&tail_mv"
let vcs = v(csp) - v(csn)
wrdata overload.dat vcs
quit 0
.endc
.end
