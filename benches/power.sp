* power: power drawn from the supply by the stage in the 20 MHz mode, iref included
* 200 mVpp, 2 MHz at the source (as the func bench), both outputs driving the sampling
* front end with its clocks running at 40 MS/s. cal = 0: the rule of the architecture
* (section 4) gives cal = 0 at tt, the only corner of the power row, and the banks are
* capacitors switched by static gates, so the bit draws no supply current.
* The supply source vdd of lib/stage.spice feeds the IP and the reference current source
* (iref hangs from vdd, so i(vdd) carries iref); the ADC front end and its clocks are the
* bench's and run from their own source vdda at the same {vdd}, so they are not counted.
* Prints:
*   p_mw   vdd times the average current from vdd over the last 1 us (1 to 2 us: two
*          periods of the 2 MHz input), mW
* It also reports, as text, the average over the first half of the window against the
* second (a difference shows a run that had not settled). A failed measure ends the run
* with exit status 1. Before it measures, the deck checks over 0.5 to 1 us
* (lib/opstate.ctl, with the ADC's clock) that the stage is in its operating state: the
* output CM within 40 mV of vocm (read 8 to 25 ns into each 25 ns period, clear of the
* sampling switches' kicks) and the input pair's tail 50 mV over its vdss at every time point;
* otherwise it prints "ERROR: ... not in its operating state ..." and exits with status 1.
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* supply as a vector for .control
.csparam vdd_v={vdd}
vsig sig 0 dc {vdd/2} sin({vdd/2} 0.1 2meg)
vbw10 bw10 0 0
vcal cal 0 0
* the bench's ADC front end: its own supply, not counted
vdda vdda 0 {vdd}
xclk trk rst trkb rstb vdda 0 bench_clk
xsp outp csp vcm trk rst trkb rstb vdda 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdda 0 bench_sampler
.option method=gear reltol=1e-4
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/lib )
save vdd#branch v(outp) v(outn)
opstate.ctl save
tran 20p 2u
opstate.ctl check 0.5u 1u adc
let iavg = 1
let iavg1 = 1
let iavg2 = 1
meas tran iavg avg i(vdd) from=1u to=2u
meas tran iavg1 avg i(vdd) from=1u to=1.5u
meas tran iavg2 avg i(vdd) from=1.5u to=2u
* i(vdd) is negative (current out of the source's + node); an unmeasured one stays 1
if iavg >= 0 or iavg1 >= 0 or iavg2 >= 0
  echo "ERROR: supply current not measured (transient failed?)"
  quit 1
end
let p_mw = -iavg * vdd_v * 1e3
let idd_ua = -iavg * 1e6
let dhalf_ua = (iavg1 - iavg2) * 1e6
echo "p_mw = $&p_mw"
echo "supply current $&idd_ua uA; first half of the window minus the second $&dhalf_ua uA"
quit 0
.endc
.end
