* func: the whole stage doing its job: 200 mVpp, 2 MHz at the source, sampled at 40 MS/s
* 20 MHz mode, cal = 0 (the calibration rule gives cal = 0 at tt, see the ac bench;
* the gain at 2 MHz moves by under 0.05 dB with the bit). Both outputs drive the
* bootstrapped sampling front end; the post script fits a sine to the held samples
* (read mid-hold) and prints vout_diff_vpp and the track-settling error.
.include ../spice/giasdc.spice
.include lib/adcfe.spice
.include lib/stage.spice
.param iref=8u
vsig sig 0 dc {vdd/2} sin({vdd/2} 0.1 2meg)
vbw10 bw10 0 0
vcal cal 0 0
xclk trk rst trkb rstb vdd 0 bench_clk
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(csp) v(csn) v(outp) v(outn)
tran 20p 5u
let vcs = v(csp)-v(csn)
let vo = v(outp)-v(outn)
wrdata func.dat vcs vo
.endc
.end
