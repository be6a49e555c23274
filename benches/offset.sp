* offset: untrimmed differential output offset of the stage, inputs at rest, 20 MHz mode
* The source sig sits at vdd/2 (DC), the ADC front ends are held in track by static
* sources (trk = vdd, rst = 0), cal = 0 (the banks are capacitors: the bit has no DC
* path to the outputs). Offsets are taken from a transient, not from the operating point
* (a failed operating point would silently become a transient one): 3 us from the
* operating point, v(outp) - v(outn) averaged over the last 200 ns.
* Prints:
*   vos_out_mv      differential output offset, mV (the mismatch row's figure)
*   vos_inn100_mv   the same with inn's source 100 mV above vcm (design review DR-4:
*                   both inputs are AC-coupled, so it must move by under 1 mV)
* It also reports, as text, the drift between the averages over 1.8 to 2.0 us and over
* the last 200 ns of each run. The DC feedback runs from the outputs through R3 and R2 to
* the OTA gates and the 43 pF input capacitors only block the inputs' DC, so the output
* offset is set by the loop, which the transient starts from its operating point; a drift
* would show a run that had not settled (at tt it was under 0.01 uV in each of 30 samples).
* Before it measures, each run checks over 1.0 to 1.8 us (lib/opstate.ctl) that the stage
* is in its operating state: output CM within 40 mV of vocm and the input pair's tail
* 50 mV over its vdss at every time point; otherwise it prints "ERROR: ... not in its operating
* state ..." and ngspice exits with status 1, as it does on a failed measure.
* The bench models are those of lib/stage.spice, written out here because inn's source
* must move: vinn replaces stage.spice's tie of rsn to vcm (500 ohm and 1 pF as there).
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/tailrep.spice
.param iref=8u
* supply as a vector for .control (alter takes numbers)
.csparam vdd_v={vdd}
* --- bench models, as lib/stage.spice
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vsig sig 0 dc {vdd/2}
rsp sig inp 500
csp inp 0 1p
* inn's source: vcm's level here, moved by 100 mV for the second run
vinn nsrc 0 dc {vdd/2}
rsn nsrc inn 500
csn inn 0 1p
rvo vcm vocm 1k
cvo vocm 0 10p
iiref vdd iref {iref}
rref vdd iref 20meg
cref vdd iref 0.5p
xdut inp inn outp outn vocm iref bw10 cal vdd 0 giasdc
* --- modes: 20 MHz (bw10 = 0), cal = 0
vbw10 bw10 0 0
vcal cal 0 0
* --- ADC front ends held in track (switch on, reset off)
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
* track switch gates tied to their boot level (lib/adcfe.spice gives the reasons)
xtiep xsp.xtrk.g outp 0 bench_trktie
xtien xsn.xtrk.g outn 0 bench_trktie
.option method=gear reltol=1e-4
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
save v(outp) v(outn)
opstate.ctl save
foreach run 0 1
  if $run = 1
    let vn = vdd_v / 2 + 0.1
    alter vinn dc = $&vn
  end
  tran 1n 3u
  opstate.ctl check 1u 1.8u
  let vos_v = -1e3
  let vos_early_v = -1e3
  let vd = v(outp) - v(outn)
  meas tran vos_v avg vd from=2.8u to=3u
  meas tran vos_early_v avg vd from=1.8u to=2u
  if vos_v = -1e3 or vos_early_v = -1e3
    echo "ERROR: run $run: offset not measured (transient failed?)"
    quit 1
  end
  let vos_mv = vos_v * 1e3
  let drift_uv = (vos_v - vos_early_v) * 1e6
  if $run = 0
    echo "vos_out_mv = $&vos_mv"
    set vos0 = $&vos_mv
  else
    echo "vos_inn100_mv = $&vos_mv"
    let shift_mv = vos_mv - $vos0
    echo "DR-4: inn's source 100 mV above vcm moves the offset by $&shift_mv mV"
  end
  echo "settle: run $run: drift from 1.8-2.0 us to 2.8-3.0 us is $&drift_uv uV"
end
quit 0
.endc
.end
