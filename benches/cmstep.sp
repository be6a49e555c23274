* cmstep: the output CM's step response to a 50 mV step of vocm (design review R3-1)
*
* The ADC's vocm comes from vcm through 1 kohm and 10 pF (lib/stage.spice, a 10 ns time
* constant); a current step of 50 uA into vocm at 0.5 us moves it by 50 mV along that time
* constant, as a step of the ADC's reference would. Both modes (bw10 = 0, iref 8 uA, then
* bw10 = vdd, iref 4 uA), cal = 0, the source sig at vdd/2, the ADC front ends held in track
* by static sources with the shared gate tie (bench_trktie), as the cm bench.
* Prints, each the worse of the two modes:
*   cmstep_overshoot_pct  the output CM's (v(outp)+v(outn))/2 greatest excursion beyond its
*                         final value, in % of its total move (final less the value before
*                         the step); 0 when it never passes the final value
*   cmstep_settle_ns      from the step to the last time the output CM is more than 1 % of
*                         its move (0.5 mV) from its final value, ns
*   cmstep_track_mv       output CM less vocm at the end (2.5 us), mV: the loop follows
* The final value is the mean over 2.3 to 2.5 us. Each mode: tran 0.2n 2.5u from its operating
* point (opstate.ctl checks the state over 0.2 to 0.5 us, before the step). A figure that
* can't be computed prints "ERROR: ..." and ngspice exits with status 1.
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
.csparam vdd_v={vdd}
vsig sig 0 dc {vdd/2}
vbw10 bw10 0 dc 0
vcal cal 0 dc 0
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie
* the step: 50 uA into vocm (through the 1 kohm of lib/stage.spice: +50 mV), 0.2 ns edge
istep 0 vocm pwl(0 0 0.5u 0 0.5002u 50u)
.option method=gear reltol=1e-4
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
save v(outp) v(outn) v(vocm)
opstate.ctl save
set os_w = 0
set st_w = 0
set tr_w = 0
foreach mode 20 10
  destroy all
  if $mode = 10
    alter vbw10 dc = $&vdd_v
    alter iiref dc = 4u
  end
  tran 0.2n 2.5u
  opstate.ctl check 0.2u 0.5u
  let ocm = (v(outp) + v(outn)) / 2
  let t = time
  let npt = 0
  let npt = length(t)
  if npt < 10
    echo "ERROR: cmstep: $mode MHz mode: no transient"
    quit 1
  end
  * time-weighted means over 0.3 to 0.5 us (before) and 2.3 to 2.5 us (final), from the
  * vectors (no meas, so no line of the form name = number reaches signoff)
  let w0 = (t ge 0.3u) and (t le 0.5u)
  let w1 = (t ge 2.3u) and (t le 2.5u)
  let dt = (t[1,npt-1] - t[0,npt-2])
  let om = (ocm[1,npt-1] + ocm[0,npt-2]) / 2
  let vm = (v(vocm)[1,npt-1] + v(vocm)[0,npt-2]) / 2
  let d0 = dt * w0[1,npt-1] * w0[0,npt-2]
  let d1 = dt * w1[1,npt-1] * w1[0,npt-2]
  if mean(d0) <= 0 or mean(d1) <= 0
    echo "ERROR: cmstep: $mode MHz mode: the averaging windows are empty"
    quit 1
  end
  let cm0 = mean(d0 * om) / mean(d0)
  let cm1 = mean(d1 * om) / mean(d1)
  let vo1 = mean(d1 * vm) / mean(d1)
  let mv = cm1 - cm0
  if abs(mv) < 0.02
    echo "ERROR: cmstep: $mode MHz mode: the output CM moved $&mv V for a 50 mV step"
    quit 1
  end
  let after = t ge 0.5u
  let ex = after * (ocm - cm1) / mv
  let os = vecmax(ex) * 100
  if os < 0
    let os = 0
  end
  let dev = after * abs(ocm - cm1) / abs(mv)
  let k = npt - 1
  while k > 0
    if dev[k] > 0.01
      break
    end
    let k = k - 1
  end
  let st = (t[k] - 0.5u) * 1e9
  let tr = (cm1 - vo1) * 1e3
  echo "cmstep: $mode MHz mode: move $&mv V, overshoot $&os %, settle $&st ns, CM less vocm $&tr mV"
  if os > $os_w
    set os_w = $&os
  end
  if st > $st_w
    set st_w = $&st
  end
  if abs(tr) > abs($tr_w)
    set tr_w = $&tr
  end
end
echo "cmstep_overshoot_pct = $os_w"
echo "cmstep_settle_ns = $st_w"
echo "cmstep_track_mv = $tr_w"
quit 0
.endc
.end
