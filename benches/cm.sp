* cm: the output common mode of the stage at rest, both modes (the CM loop on a mismatched die)
*
* Prints, first for the 20 MHz mode (bw10 = 0, iref 8 uA), then for the 10 MHz mode
* (bw10 = vdd, iref 4 uA), cal = 0:
*   cm_rest_mv  time-weighted mean of (v(outp) + v(outn))/2 - v(vocm) over 0.5 to 1.5 us, mV,
*               20 MHz mode (a mismatch row's statistic takes one value a sample, so the
*               10 MHz mode prints its own name:)
*   cm_rest_10m_mv  the same, 10 MHz mode
*   cm_pp_mv    peak-to-peak of that CM over the same window, mV (a CM loop that relaxes,
*               oscillates at rest, shows here)
*   tail_min_mv the least voltage of the input pair's tail node over the window, mV
*               (for information: the pair is on)
*   tail_sat_mv that least voltage less the tail device's vdss (lib/opstate.ctl's replica),
*               mV, the less of the two modes: the tail in saturation at rest (design
*               review R3-1; for information, no row: every bench's operating-state check
*               asks 50 mV of it)
* No start-up margin is printed: the OTA has no start-up path that switches (its start-up
* is a permanent sink of about 1 uA on each first-stage output, design-notes.md note 11),
* so there is no threshold that the CM at rest could reach.
* Set-up as the offset bench: the source sig at vdd/2 (DC), inn's source at vcm = vdd/2,
* the bench models of lib/stage.spice, the ADC front ends held in track by static
* sources (trk = vdd, rst = 0) with the shared gate tie of lib/adcfe.spice
* (bench_trktie), cal = 0. Each mode: a 1.5 us transient from its operating point, time
* step at most 1 ns (tran 1n 1.5u), read over 0.5 to 1.5 us at every time point. On the
* extracted core at tt, 0 and 85 C, 30 samples, a 3 us run read over 1.5 to 3 us gave the
* same least and greatest cm_rest_mv within 0.001 mV.
* The figures are those that every other bench checks before it measures
* (lib/opstate.ctl, which holds the inner node name): this bench measures them and does
* not stop on a CM far from vocm or a low tail, so a die whose CM relaxes prints its
* figures and its row fails. A figure that can't be computed (a failed transient, a node
* not saved) prints "ERROR: ..." and ngspice exits with status 1.
* Saves only the nodes it reads: outp, outn, vocm, the OTA's tail.
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* supply as a vector for .control (alter takes numbers)
.csparam vdd_v={vdd}
vsig sig 0 dc {vdd/2}
* 20 MHz mode to start; .control sets the 10 MHz mode
vbw10 bw10 0 dc 0
vcal cal 0 dc 0
* ADC front ends held in track (switch on, reset off), gates tied to their boot level
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie
.option method=gear reltol=1e-4
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
opstate.ctl save
foreach mode 20 10
  destroy all
  if $mode = 10
    alter vbw10 dc = $&vdd_v
    alter iiref dc = 4u
  end
  tran 1n 1.5u
  opstate.ctl measure 0.5u 1.5u
  echo "$mode MHz mode: output CM from vocm $ops_cm_min_mv to $ops_cm_max_mv mV over 0.5 to 1.5 us"
  if $mode = 20
    echo "cm_rest_mv = $ops_cm_mean_mv"
  else
    echo "cm_rest_10m_mv = $ops_cm_mean_mv"
  end
  echo "cm_pp_mv = $ops_cm_pp_mv"
  let tmin = 1e3 * $ops_tail_min_v
  echo "tail_min_mv = $&tmin"
  if $mode = 20
    set tsat_w = "$ops_tail_sat_mv"
  else
    let tsat = $ops_tail_sat_mv
    if tsat < $tsat_w
      set tsat_w = "$ops_tail_sat_mv"
    end
  end
end
echo "tail_sat_mv = $tsat_w"
quit 0
.endc
.end
