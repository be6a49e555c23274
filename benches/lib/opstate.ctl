*ng_script
* opstate.ctl -- is the stage in its operating state? A bench script, not part of the IP.
*
* Every bench but startup runs it before it measures. A deck sets, once in its .control,
*   setcs sourcepath = ( $ROOT/benches/lib )
* ($ROOT is the project's root, which signoff writes into the deck) and then calls it by name:
*   opstate.ctl save           adds the nodes read here to the deck's save list (only in a
*                              deck that has one: with no save command every node is kept)
*   opstate.ctl check T1 T2 [adc]
*                              over T1 .. T2 of the current transient plot, at every time
*                              point: the output CM (v(outp) + v(outn))/2 within 40 mV of
*                              v(vocm), and the input pair's tail node (the OTA's inner node
*                              tail, the drain of the tail device MT) at least 50 mV over
*                              MT's saturation voltage vdss: the tail in saturation (design
*                              review R3-1; a tail at the edge of triode passed the former
*                              bound, 50 mV absolute). vdss is the PSP model's own (its
*                              instance parameter vdss), read from the replica xopsrep of
*                              lib/stage.spice or lib/tailrep_top.spice, which copies MT's
*                              gate and drain voltages, at the transient's last point (the
*                              tail current and so vdss hardly move over a run). The 50 mV
*                              are the margin that the design review asks at every corner.
*                              A stage hung with its outputs low has the pair off and its
*                              tail near 0 V, which fails the same bound. Prints one line
*                              of figures, or "ERROR: ... not in its operating state ..."
*                              with the figures, and then ngspice quits with status 1.
*                              With "adc" (a deck whose ADC front ends are clocked, as
*                              lib/adcfe.spice's bench_clk times them) it reads only 8 to
*                              25 ns of each 25 ns period: at each track edge the sampling
*                              switches kick the output CM by up to 80 mV for under 3 ns
*                              (-79 to +45 mV; 2 MHz 200 mVpp, tt 27 C), which is no state,
*                              while outside those 8 ns it stayed within -16 to +18 mV.
*   opstate.ctl measure T1 T2 [adc]
*                              the same figures, no verdict (the cm bench prints them)
*   opstate.ctl same           after an op that follows a check: the op's outp, outn and tail
*                              equal the first point of the checked transient (its own
*                              operating point) within 1 mV, or ERROR and quit 1. So the op
*                              that an .ac or .noise then starts from is the state that the
*                              check saw hold for the length of the transient.
* A figure that can't be computed (a node not saved, no transient plot, a window outside
* the run) is an ERROR and quit 1 in every mode. The figures are computed from the vectors
* (no meas), so that no line of the form name = number reaches signoff.
* Sets, as strings: ops_cm_mean_mv (time-weighted), ops_cm_min_mv, ops_cm_max_mv (output CM
* less vocm, mV), ops_cm_pp_mv (max less min), ops_tail_min_v (V), ops_tail_vdss_v (MT's
* vdss, V), ops_tail_sat_mv (the least tail voltage less vdss, mV).
* Needs: nodes outp, outn and vocm at the top; the tail replica xopsrep (lib/stage.spice or
* lib/tailrep_top.spice); the vector vdd_v (.csparam vdd_v={vdd});
* the variable ops_ota, the OTA's instance path (xdut.xota unless set; the stab deck, which
* builds the stage from its leaves, sets xota).
* The first line *ng_script makes ngspice run this file as commands on the loaded circuit;
* a file sourced without it is read as a new circuit, which then becomes the current one.
.control
* --- the one place for the OTA's inner node name (the input pair's tail) and the limits
* (the benches read it only through this)
set ops_tailnode = tail
* output CM band around vocm, V; the least tail voltage over MT's vdss, V (R3-1)
set ops_cm_band = 0.04
set ops_tail_sat_least = 0.05
if $?ops_ota = 0
  set ops_ota = xdut.xota
end
set ops_tail = "v({$ops_ota}.{$ops_tailnode})"

strcmp ops_s $argv[1] save
strcmp ops_e $argv[1] same
strcmp ops_m $argv[1] measure
strcmp ops_c $argv[1] check
if $ops_s <> 0 and $ops_e <> 0 and $ops_m <> 0 and $ops_c <> 0
  echo "ERROR: opstate.ctl: unknown mode $argv[1] (save, check, measure or same)"
  quit 1
end

if $ops_s = 0
  save v(outp) v(outn) v(vocm) $ops_tail
end

if $ops_e = 0
  let ops_dp = 1e3
  let ops_dn = 1e3
  let ops_ds = 1e3
  let ops_dp = abs(v(outp) - ($ops_p0))
  let ops_dn = abs(v(outn) - ($ops_n0))
  let ops_ds = abs($ops_tail - ($ops_s0))
  let ops_op = v(outp)
  if ops_dp > 1e-3 or ops_dn > 1e-3 or ops_ds > 1e-3
    echo "ERROR: the op is not the operating state that the transient started from and held: outp $&ops_op V (transient $ops_p0 V), outn from it by $&ops_dn V, tail by $&ops_ds V"
    quit 1
  end
  echo "operating state: the op equals the checked transient's first point (outp $&ops_op V)"
end

if $ops_m = 0 or $ops_c = 0
  set ops_t1 = $argv[2]
  set ops_t2 = $argv[3]
  * the time points read: T1 .. T2, and with "adc" only 8 to 25 ns of each 25 ns period
  let ops_in = (time ge $ops_t1) and (time le $ops_t2)
  if $argc > 3
    strcmp ops_a $argv[4] adc
    if $ops_a <> 0
      echo "ERROR: opstate.ctl: unknown option $argv[4] (adc or nothing)"
      quit 1
    end
    let ops_ph = time - 25e-9 * floor(time / 25e-9)
    let ops_in = ops_in and (ops_ph ge 8e-9)
  end
  let ops_np = 0
  let ops_np = mean(ops_in) * length(ops_in)
  let ops_cmv = (v(outp) + v(outn)) / 2 - v(vocm)
  let ops_s2v = $ops_tail
  * sentinels: a vector that can't be computed leaves them, and they fail below
  let ops_cmin = 1e3
  let ops_cmax = -1e3
  let ops_cavg = -1e3
  let ops_smin = 1e3
  let ops_cmin = vecmin(ops_cmv * ops_in + 1e3 * (1 - ops_in))
  let ops_cmax = vecmax(ops_cmv * ops_in - 1e3 * (1 - ops_in))
  let ops_smin = vecmin(ops_s2v * ops_in + 1e3 * (1 - ops_in))
  * MT's saturation voltage from the replica (a missing replica leaves the sentinel)
  let ops_vdss = 1e3
  let ops_vdss = @n.xopsrep.nsg13_lv_nmos[vdss]
  * time-weighted mean (trapezoids whose two ends are read)
  let ops_n = length(time)
  let ops_dt = (time[1,ops_n-1] - time[0,ops_n-2]) * ops_in[1,ops_n-1] * ops_in[0,ops_n-2]
  let ops_cavg = mean(ops_dt * (ops_cmv[1,ops_n-1] + ops_cmv[0,ops_n-2]) / 2) / mean(ops_dt)
  if ops_np < 2 or ops_cmin = 1e3 or ops_cmax = -1e3 or ops_cavg = -1e3 or ops_smin = 1e3 or ops_vdss >= 1e3 or ops_vdss <= 0
    echo "ERROR: operating state over $ops_t1 to $ops_t2 s not measured (no transient plot, a node not saved, the window outside the run, or no tail replica xopsrep)"
    quit 1
  end
  let ops_v = ops_cmin * 1e3
  set ops_cm_min_mv = "$&ops_v"
  let ops_v = ops_cmax * 1e3
  set ops_cm_max_mv = "$&ops_v"
  let ops_v = ops_cavg * 1e3
  set ops_cm_mean_mv = "$&ops_v"
  let ops_v = (ops_cmax - ops_cmin) * 1e3
  set ops_cm_pp_mv = "$&ops_v"
  set ops_tail_min_v = "$&ops_smin"
  set ops_tail_vdss_v = "$&ops_vdss"
  let ops_v = (ops_smin - ops_vdss) * 1e3
  set ops_tail_sat_mv = "$&ops_v"
  * the transient's first point, its own operating point, for a later "same"
  let ops_v = v(outp)[0]
  set ops_p0 = "$&ops_v"
  let ops_v = v(outn)[0]
  set ops_n0 = "$&ops_v"
  let ops_v = ops_s2v[0]
  set ops_s0 = "$&ops_v"
  if $ops_c = 0
    let ops_lim = ops_vdss + $ops_tail_sat_least
    let ops_band = $ops_cm_band
    let ops_band_mv = ops_band * 1e3
    if ops_cmin < -ops_band or ops_cmax > ops_band or ops_smin < ops_lim
      echo "ERROR: the stage is not in its operating state over $ops_t1 to $ops_t2 s: output CM from vocm $ops_cm_min_mv to $ops_cm_max_mv mV (allowed +-$&ops_band_mv mV), input pair tail down to $ops_tail_min_v V (allowed from $&ops_lim V: the tail's vdss $ops_tail_vdss_v V and 50 mV)"
      quit 1
    end
    echo "operating state over $ops_t1 to $ops_t2 s: output CM from vocm $ops_cm_min_mv to $ops_cm_max_mv mV, input pair tail down to $ops_tail_min_v V, $ops_tail_sat_mv mV over the tail's vdss $ops_tail_vdss_v V"
  end
end
.endc
