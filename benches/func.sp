* func: the whole circuit doing its job: 200 mVpp, 2 MHz at the source, sampled at 40 MS/s
* The stage's bw10 and cal come from the configuration register giasdc_cfg (its routed
* gate netlist on the kit's standard cells, build/flow/giasdc_cfg.spice, 280 transistors,
* on the same vdd), which the host loads at the start of the run with the 20 MHz mode
* (bw10 = 0) and the calibration bit of the run's corner. The register's outputs drive the
* pins directly. The stage's outputs drive the bootstrapped sampling front end; the post
* script fits a sine to the held samples (read mid-hold) from 2.5 us and prints
* vout_diff_vpp and the track-settling error.
*
* Two circuits in one deck (.if on the parameter rule, switched by alterparam and reset):
* - rule = 1, the calibration rule (architecture.md section 4; lib/calrule.ctl, as the ac
*   and noise benches): at the run's process, supply and passives and at 27 C, the circuit
*   of the ac bench: 20 MHz mode, iref 8 uA, bw10 and cal from sources, the ADC front ends
*   held in track with their gates tied to the boot level (bench_trktie); .ac with cal = 0
*   and cal = 1, and the bit whose low-pass -3 dB corner lies nearer 20 MHz on a log scale
*   is kept. Printed: cal_bit.
* - rule = 0, the run: the ADC's clocks, giasdc_cfg driving bw10 and cal, and the host
*   sequence of benches/cfg_gates.sp (PWL sources, 100 ps edges, 0 to {vdd}, each through
*   1 kohm, the host's driver; clk stopped between transfers): rst_n low, released at
*   200 ns; two clk edges with data ignored (sdi at 1) at 300 and 320 ns; the frame on
*   edges at 340 ns (bw10 = 0) and 360 ns (cal = the bit, the parameter calbit that the
*   rule sets); le high from 500 to 600 ns with clk stopped. sdo loads 10 fF (the next
*   channel's sdi). The load is done 0.9 us before the operating-state window.
*   At the run's own temperature (read back from a B source on temper and checked in the
*   transient), tran 20p 5u. Printed after the run:
*     cfg_bw10_v, cfg_cal_v   the loaded pins' levels at the end of the run (5 us), V
*   and, from the post script, vout_diff_vpp and track_err_pct.
* Before the post script reads the run, the deck checks over 1.5 to 2.5 us, the half
* microsecond before the fit's samples (lib/opstate.ctl, with the ADC's clock), that the
* stage is in its operating state: the output CM within 40 mV of vocm (read 8 to 25 ns into
* each 25 ns period, clear of the sampling switches' kicks) and the input pair's tail 50 mV
* over its vdss at every time point; otherwise it prints "ERROR: ... not in its operating
* state ...", writes no data and ngspice exits with status 1. A corner not found, a track
* switch not at its boot level in the rule's circuit, a run temperature not taken or a
* failed measure also end the run with "ERROR: ..." and exit status 1.
* Run time at tt (signoff sim, one thread, on a shared machine): 20.2 min, against 6.1 min
* for this bench before the register (bw10 and cal from sources), with the same figures
* (vout_diff_vpp 1.1779 V, track_err_pct 0.04484 both). The register's 280 transistors are
* evaluated at every Newton iteration (the kit's OSDI models have no bypass): over the
* first 1 us (the two decks cut there, plain ngspice runs at tt), 131 k iterations in both,
* 248 s against 69 s.
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* supply as a vector for .control
.csparam vdd_v={vdd}
* which circuit (see above), and the host's two data bits: bw10 (first) and cal (second)
.param rule=1
.param bw10bit=0
.param calbit=0
* the host's edges
.param tr=100p
* the source: ac 1 for the rule's .ac runs, the sine for the run
vsig sig 0 dc {vdd/2} ac 1 sin({vdd/2} 0.1 2meg)
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
* the run's own temperature, read back in .control
bt t 0 v=temper
.if (rule == 1)
* --- the rule's circuit: the ac bench's
vbw10 bw10 0 dc 0
vcal cal 0 dc 0
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie
.else
* --- the run: ADC clocks, the register and its host
xclk trk rst trkb rstb vdd 0 bench_clk
vrst_h rst_src 0 pwl(0 0 200n 0 {200n+tr} {vdd})
* clk: rising edges at 300, 320, 340, 360 ns, 10 ns high, then stopped
vclk_h clk_src 0 pwl(0 0
+ 300n 0 {300n+tr} {vdd} 310n {vdd} {310n+tr} 0
+ 320n 0 {320n+tr} {vdd} 330n {vdd} {330n+tr} 0
+ 340n 0 {340n+tr} {vdd} 350n {vdd} {350n+tr} 0
+ 360n 0 {360n+tr} {vdd} 370n {vdd} {370n+tr} 0)
* sdi, set 5 ns before each edge: 1 for the ignored edges, bw10bit, then calbit
vsdi_h sdi_src 0 pwl(0 0 295n 0 {295n+tr} {vdd} 335n {vdd} {335n+tr} {bw10bit*vdd}
+ 355n {bw10bit*vdd} {355n+tr} {calbit*vdd})
vle_h le_src 0 pwl(0 0 500n 0 {500n+tr} {vdd} 600n {vdd} {600n+tr} 0)
rrst_h rst_src rst_n 1k
rclk_h clk_src clk 1k
rsdi_h sdi_src sdi 1k
rle_h le_src le 1k
xcfg clk rst_n sdi sdo le bw10 cal vdd 0 giasdc_cfg
csdo sdo 0 10f
.endif
* rshunt: 1 Tohm from every node to ground (pA at these voltages) lets the op of the circuit
* with giasdc_cfg's gates converge at ss 0 C, where every stepping method failed with the
* redesigned core (design-notes.md, note 28)
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )

* --- the run's temperature
op
let trv = -300
let trv = v(t)
set trun = $&trv
echo "run temperature: $trun C"

* --- the calibration rule at 27 C, in the rule's circuit
option temp=27
op
let tnow = -300
let tnow = v(t)
if abs(tnow - 27) > 1e-6
  echo "ERROR: calibration rule: analysis at $&tnow C, not at 27 C"
  quit 1
end
let ctp = 0
let ctn = 0
let ctp = v(xsp.xtrk.ct)
let ctn = v(xsn.xtrk.ct)
let vgsp = v(xsp.xtrk.g) - v(outp)
let vgsn = v(xsn.xtrk.g) - v(outn)
if ctp < vdd_v or ctn < vdd_v or vgsp < 0.8 * vdd_v or vgsn < 0.8 * vdd_v
  echo "ERROR: calibration rule: ADC track switch gates not at their boot level (ct = $&ctp, $&ctn V, Vgs = $&vgsp, $&vgsn V)"
  quit 1
end
foreach c 0 1
  let cv = $c * vdd_v
  alter vcal dc = $&cv
  ac dec 200 10k 300meg
  calrule.ctl corner
  if cr_npt < 10
    echo "ERROR: calibration rule, cal = $c: the ac analysis failed"
    quit 1
  end
  if cr_flp <= 0
    echo "ERROR: calibration rule, cal = $c at 27 C: no low-pass -3 dB crossing above 2 MHz up to 300 MHz"
    quit 1
  end
  let fmhz = cr_flp / 1e6
  echo "calibration rule, cal = $c at 27 C: gain at 2 MHz $&cr_g2 dB, low-pass corner $&fmhz MHz"
  set fc_cal{$c} = $&cr_flp
end
calrule.ctl choose $fc_cal0 $fc_cal1
echo "cal_bit = $cal_bit"

* --- the run: the register's circuit, the host loading bw10 = 0 and the bit
destroy all
option temp=$trun
alterparam rule=0
alterparam bw10bit=0
alterparam calbit=$cal_bit
reset
save v(csp) v(csn) v(outp) v(outn) v(bw10) v(cal) v(t)
opstate.ctl save
tran 20p 5u
let tnow = -300
let tnow = v(t)[0]
if abs(tnow - $trun) > 1e-6
  echo "ERROR: the run at $&tnow C, not at its own $trun C"
  quit 1
end
opstate.ctl check 1.5u 2.5u adc
let vb = -1
let vc = -1
let vb = v(bw10)[length(time) - 1]
let vc = v(cal)[length(time) - 1]
if vb < -0.5 or vc < -0.5
  echo "ERROR: the loaded pins' levels not read"
  quit 1
end
echo "cfg_bw10_v = $&vb"
echo "cfg_cal_v = $&vc"
let vcs = v(csp)-v(csn)
let vo = v(outp)-v(outn)
wrdata func.dat vcs vo
.endc
.end
