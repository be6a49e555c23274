* cfg: the configuration register sets the stage's mode in the whole circuit
* The host loads giasdc_cfg (its routed gate netlist on the kit's standard cells,
* build/flow/giasdc_cfg.spice, 280 transistors, on the same vdd) with the 10 MHz mode
* (bw10 = 1) and the calibration bit of the run's corner, and lowers iref from 8 to 4 uA at
* the load (iref follows bw10: architecture.md, sections 2 and 8). The register's outputs
* drive the stage's bw10 and cal pins directly. Then the stage filters two tones, 2 and
* 10 MHz, into the bootstrapped sampling front end clocked at 40 MS/s; the post script
* (post/tonegain.py) fits both tones to the held samples (read mid-hold) and to the source
* and prints the gains g2_db, g10_db and
*   g10_rel_db   gain at 10 MHz less gain at 2 MHz, dB: with the 10 MHz mode loaded
*                -2.10 (tt), -3.61 (ss) and -1.79 dB (ff, cal = 1); with the 20 MHz mode
*                loaded (this deck with bw10 = 0 and iref kept at 8 uA, a check run) -0.001,
*                -0.37 and -0.010 dB (signoff sim, the extracted core)
* This deck prints:
*   cal_bit                      the calibration bit by the rule (below)
*   cfg_bw10_v, cfg_cal_v        the loaded pins' levels at the end of the run, V
*   cfg_bw10_frac, cfg_cal_frac  the same as fractions of vdd
*   cfg_bw10_err_pct, cfg_cal_err_pct
*                                their distance from the rail that the loaded bit names
*                                (vdd for bw10 = 1, cal_bit * vdd for cal), % of vdd
*
* Two circuits in one deck (.if on the parameter rule, switched by alterparam and reset),
* as benches/func.sp:
* - rule = 1, the calibration rule (architecture.md section 4; lib/calrule.ctl): at the
*   run's process, supply and passives and at 27 C, the ac bench's circuit in the 20 MHz
*   mode (bw10 = 0, iref 8 uA; bw10 and cal from sources, the ADC front ends held in track
*   with their gates tied to the boot level): .ac with cal = 0 and cal = 1, and the bit
*   whose low-pass -3 dB corner lies nearer 20 MHz on a log scale is kept. The rule is
*   defined in the 20 MHz mode; the bit is then held in both modes.
* - rule = 0, the run, at the run's own temperature (read back from a B source on temper
*   and checked in the transient): the ADC's clocks, giasdc_cfg driving bw10 and cal, and
*   the host sequence of benches/cfg_gates.sp (PWL sources, 100 ps edges, 0 to {vdd}, each
*   through 1 kohm, the host's driver; clk stopped between transfers): rst_n low, released
*   at 200 ns; two clk edges with data ignored (sdi at 1) at 300 and 320 ns; the frame on
*   edges at 340 ns (bw10 = 1) and 360 ns (cal = the bit, the parameter calbit that the
*   rule sets); le high from 500 to 600 ns with clk stopped. sdo loads 10 fF (the next
*   channel's sdi). The host's current DAC lowers iref at le's rising edge: a second
*   source beside the bench's 8 uA one (lib/stage.spice) steps from 0 to -4 uA in a
*   straight 20 ns ramp from 500 ns, so the block sinks 4 uA from 520 ns on.
*   The source: vdd/2 plus 50 mV amplitude at 2 MHz and 50 mV at 10 MHz (200 mVpp at the
*   peaks, the full scale), both starting at 0 s. tran 20p 2u; the fit takes the 20 held
*   samples from 1.5 us on (1 period of 2 MHz, 5 of 10 MHz; both tones coherent with the
*   25 ns sampling). The window was chosen on a 3 us run of this deck (cfg at tt, the
*   extracted core): fits from 0.8, 1, 1.25, 1.5 or 2 us to 3 us, and from 1 or 1.5 us to
*   2 or 2.5 us, gave g10_rel_db -2.093 to -2.117 dB.
* Before the post script reads the run, the deck checks over 1 to 1.5 us, the half
* microsecond before the fit's samples (lib/opstate.ctl, with the ADC's clock), that the
* stage is in its operating state in the loaded mode: the output CM within 40 mV of vocm
* (read 8 to 25 ns into each 25 ns period) and the input pair's tail 50 mV over its vdss at every
* time point; otherwise "ERROR: ... not in its operating state ...", no data, exit status 1.
* A corner not found, a track switch not at its boot level in the rule's circuit, a run
* temperature not taken or the pins not read also end the run with "ERROR: ..." and exit
* status 1. Run time 7.9 min at tt, 8.3 at ss, 8.0 at ff (signoff sim, one thread, shared
* machine); the register's 280 transistors take about three quarters of it (see func.sp).
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* supply as a vector for .control
.csparam vdd_v={vdd}
* which circuit (see above), and the host's two data bits: bw10 (first) and cal (second)
.param rule=1
.param bw10bit=1
.param calbit=0
* the host's edges
.param tr=100p
* the source: the 2 MHz tone with ac 1 for the rule's .ac runs, the 10 MHz tone in series
vsig2 sig2 0 dc {vdd/2} ac 1 sin({vdd/2} 0.05 2meg)
vsig10 sig sig2 dc 0 sin(0 0.05 10meg)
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
* the host's current DAC: 8 uA (the bench's iiref) less 4 uA from le's rising edge on
istep_h vdd iref pwl(0 0 500n 0 520n -4u)
.endif
* rshunt: 1 Tohm from every node to ground (pA at these voltages) lets the op of the circuit
* with giasdc_cfg's gates converge at ss 0 C with the redesigned core (as func.sp;
* design-notes.md, note 28)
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

* --- the calibration rule at 27 C, in the rule's circuit (20 MHz mode)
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

* --- the run: the register's circuit, the host loading bw10 = 1 and the bit
destroy all
option temp=$trun
alterparam rule=0
alterparam bw10bit=1
alterparam calbit=$cal_bit
reset
save v(csp) v(csn) v(sig) v(bw10) v(cal) v(t)
opstate.ctl save
tran 20p 2u
let tnow = -300
let tnow = v(t)[0]
if abs(tnow - $trun) > 1e-6
  echo "ERROR: the run at $&tnow C, not at its own $trun C"
  quit 1
end
opstate.ctl check 1u 1.5u adc
let vb = -1
let vc = -1
let vb = v(bw10)[length(time) - 1]
let vc = v(cal)[length(time) - 1]
if vb < -0.5 or vc < -0.5
  echo "ERROR: the loaded pins' levels not read"
  quit 1
end
let fb = vb / vdd_v
let fc = vc / vdd_v
let eb = 100 * abs(fb - 1)
let ec = 100 * abs(fc - $cal_bit)
echo "cfg_bw10_v = $&vb"
echo "cfg_cal_v = $&vc"
echo "cfg_bw10_frac = $&fb"
echo "cfg_cal_frac = $&fc"
echo "cfg_bw10_err_pct = $&eb"
echo "cfg_cal_err_pct = $&ec"
let vcs = v(csp) - v(csn)
wrdata cfg.dat vcs v(sig)
.endc
.end
