* sfdr: linearity of the stage into the sampling ADC front end, 20 MHz mode
* 200 mVpp (0.1 V amplitude) at 40e6*fin_k/128 at the source around vdd/2, fin_k cycles
* in 128 samples (coherent, no window). fin_k is 19 (5.9375 MHz, the sfdr row's 6 MHz
* tone) unless a run sets it (--at fin_k=K: make sweeps, signoff/sweeps/giasdc_sweeps.toml,
* whose post script reads the same K from $SIGNOFF_FIN_K). Both outputs drive the bootstrapped
* sampling front end with its clocks running; the post script (post/fft.py) picks the
* first 128 held samples after 3 us, read mid-hold, and prints sfdr_dbc, hd2_dbc and
* hd3_dbc. This deck prints:
*   cal_bit          the calibration bit by the rule of the architecture (section 4)
*   tail_vds_min_mv  least drain-source voltage of the input pair's tail device
*                    (giasdc_ota XMT, drain node tail, source at vss) from 3 us to the end
*   tail_sat_mv      that least voltage less MT's saturation voltage vdss (the replica of
*                    lib/stage.spice, read at the run's last point): the tail in
*                    saturation at the signal's trough (design review R3-1)
* Calibration rule: at 27 C (the run's own temperature is read back first from a B source
* V=temper and restored after), two .ac runs in the 20 MHz mode with cal = 0 and cal = 1,
* the ADC front ends held in track as in the ac bench; the bit whose -3 dB corner (from the
* gain at 2 MHz, searched upward) lies nearer 20 MHz on a log scale is kept for the
* transient, which runs at the run's own temperature. A corner not found, a track switch
* gate not at its boot level or a failed measure ends the run with exit status 1, as does
* a stage not in its operating state: before it measures, the deck checks over 2 to 3 us
* of the transient (lib/opstate.ctl, with the ADC's clock) that the output CM stays within
* 40 mV of vocm (read 8 to 25 ns into each 25 ns period, clear of the sampling switches'
* kicks) and the input pair's tail at least 50 mV over its vdss at every time point ("ERROR: ... not in
* its operating state ...", and no data for the post script).
* Run time about 7 min at tt (one thread).
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* the tone's bin: fin_k cycles in the 128 samples (odd: prime to 128, so the samples fall
* on 128 distinct phases of the tone)
.param fin_k=19
* supply as a vector for .control (alter takes numbers)
.csparam vdd_v={vdd}
* the source: ac 1 for the rule's .ac runs, the sine for the transient
vsig sig 0 dc {vdd/2} ac 1 sin({vdd/2} 0.1 {40meg*fin_k/128})
vbw10 bw10 0 0
vcal cal 0 0
xclk trk rst trkb rstb vdd 0 bench_clk
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
* Track switch gate: with the clock sources held at their
* track levels, the operating point leaves the boot capacitor without its charge and the
* gate g floats near vdd. 1 Gohm from 1.35 vdd (vcm + 0.85 vdd, the boot level) sets its
* DC level; it is open at the filter's frequencies. It stays in the transient: it leaks at
* most 1.6 nA into a gate that the switch's own devices drive (raised to 1e15 ohm, it made
* the transient's operating point fail at 0 C and fall back to a transient op).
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
tran 20p 6.2u
opstate.ctl check 2u 3u adc
let tailmin = -1
meas tran tailmin min v(xdut.xota.tail) from=3u to=6.2u
if tailmin < -0.9
  echo "ERROR: tail voltage not measured (transient failed?)"
  quit 1
end
let tail_mv = tailmin * 1000
echo "tail_vds_min_mv = $&tail_mv"
* the tail's margin over its saturation voltage at the trough (R3-1): vdss from
* lib/stage.spice's replica of MT at the run's last point
let tvdss = 1e3
let tvdss = @n.xopsrep.nsg13_lv_nmos[vdss]
if tvdss >= 1e3 or tvdss <= 0
  echo "ERROR: the tail replica's vdss not read"
  quit 1
end
let tail_sat = (tailmin - tvdss) * 1000
echo "tail_sat_mv = $&tail_sat"
let vcs = v(csp) - v(csn)
wrdata sfdr.dat vcs
quit 0
.endc
.end
