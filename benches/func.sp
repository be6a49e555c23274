* func: the whole stage doing its job: 200 mVpp, 2 MHz at the source, sampled at 40 MS/s
* 20 MHz mode, cal = 0 (the calibration rule gives cal = 0 at tt, see the ac bench;
* the gain at 2 MHz moves by under 0.05 dB with the bit). Both outputs drive the
* bootstrapped sampling front end; the post script fits a sine to the held samples
* (read mid-hold) and prints vout_diff_vpp and the track-settling error.
* Before the post script reads the run, the deck checks over 1.5 to 2.5 us, the half
* microsecond before the fit's samples (lib/opstate.ctl, with the ADC's clock), that the
* stage is in its operating state: the output CM within 40 mV of vocm (read 8 to 25 ns into
* each 25 ns period, clear of the sampling switches' kicks) and the input pair's tail above
* 50 mV at every time point; otherwise it prints "ERROR: ... not in its operating
* state ...", writes no data and ngspice exits with status 1.
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
* supply as a vector for .control
.csparam vdd_v={vdd}
vsig sig 0 dc {vdd/2} sin({vdd/2} 0.1 2meg)
vbw10 bw10 0 0
vcal cal 0 0
xclk trk rst trkb rstb vdd 0 bench_clk
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
.option method=gear reltol=1e-4
.control
set num_threads=1
set sourcepath = ( $ROOT/benches/lib )
save v(csp) v(csn) v(outp) v(outn)
opstate.ctl save
tran 20p 5u
opstate.ctl check 1.5u 2.5u adc
let vcs = v(csp)-v(csn)
let vo = v(outp)-v(outn)
wrdata func.dat vcs vo
.endc
.end
