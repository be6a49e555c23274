* startup: giasdc from a 1 us supply ramp, iref following it, ADC front ends clocked
*
* Three runs of the same stage, 20 MHz mode with cal = 0 (the configuration
* register's reset state), each to 12 us:
*   normal  inp's source (sig) and inn's source ramp with the supply to vdd/2
*   gnd     both input sources held at 0 V (the specification lets the inputs rest at ground)
*   low     as normal, but outp and outn are held at ground through the ramp by two
*           kit NMOS (400/0.13 um, one per output, gates at vdd from t = 0) that are
*           released at the ramp's end (gates fall from 1 us to 1.01 us); with the
*           OTA's output stage pulling up against them they held the outputs at
*           12 mV at the ramp's end (dev run, tt 27 C). In the other runs the two
*           devices are minimum size (0.15/0.13 um) with their gates at 0 V, so they
*           load each output by about 1 fF at most (estimated from the size, not
*           simulated).
* The 10 MHz mode is not run.
* The post script benches/post/settle.py prints, for each run, the time from the end
* of the ramp until both outp and outn stay within 20 mV of vocm to the end of the
* run: settle_us (normal), settle_gnd_us, settle_low_us. It reads the outputs where
* the ADC takes them, at the end of each track phase (k*25 ns + 6 ns), clear of the
* sampling switches' kicks (up to 60 mV for under 0.5 ns at each track edge), so the
* figure's resolution is 25 ns. A run whose outputs are outside the band at its end,
* or inside it for less than the last 1 us (a latch, or no settling by about 10 us
* after the ramp), prints "NAME = failed" and the script exits 1, which fails the
* bench and its row.
* Time step: at most 1 ns (tran 1n); in a dev run (tt 27 C, 4 us) the end-of-track
* reads agreed with a 100 ps run within 0.1 mV. The clock edges set the step (tran 2.5n
* and 5n took as long). reltol = 1e-3 here, where the other benches use 1e-4: it halves
* the run, and against 1e-4 (extracted core, ss 1.08 V 0 C, all three runs) it gave the
* same settle_us, settle_gnd_us and settle_low_us (3.106, 8.081, 3.456 us) with the
* end-of-track reads within 3.1 mV (design-notes.md, note 15).
*
* Bench models as in lib/stage.spice, with every source ramped: vdd, the stiff
* vcm = vdd/2 and iref are PWL ramps from 0 at t = 0 to their final value at 1 us
* (iref: 8 uA, with 20 Mohm and 0.5 pF beside it); vocm from vcm through 1 kohm and
* 10 pF; inp and inn each through 500 ohm and 1 pF. inn's source is its own PWL
* source here (in stage.spice it is the node vcm) so that the gnd run can hold it
* at 0 V while vcm, vocm and the ADC's reset level still ramp. The ADC front ends
* (lib/adcfe.spice) are clocked from t = 0; their clock buffers and switches run
* from the ramped supply.
.include ../spice/giasdc.spice
.include lib/adcfe.spice

* per-run settings (.control sets them with alterparam): input level as a fraction
* of vdd/2, and whether the output pull-downs hold through the ramp
.param inlev=1
.param hold=0
.param wlow=0.15u
.param nglow=1

vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm 0 pwl(0 0 1u {vdd/2})
vsig sig 0 pwl(0 0 1u {inlev*vdd/2})
vsn sn 0 pwl(0 0 1u {inlev*vdd/2})
rsp sig inp 500
csp inp 0 1p
rsn sn inn 500
csn inn 0 1p
rvo vcm vocm 1k
cvo vocm 0 10p
iiref vdd iref pwl(0 0 1u 8u)
rref vdd iref 20meg
cref vdd iref 0.5p
vbw10 bw10 0 0
vcal cal 0 0
xdut inp inn outp outn vocm iref bw10 cal vdd 0 giasdc

* output pull-downs for the low run (bench devices, not part of the IP)
vhold ghold 0 pwl(0 {hold*vdd} 1u {hold*vdd} 1.01u 0)
xmlp outp ghold 0 0 sg13_lv_nmos w={wlow} l=0.13u ng={nglow} m=1
xmln outn ghold 0 0 sg13_lv_nmos w={wlow} l=0.13u ng={nglow} m=1

xclk trk rst trkb rstb vdd 0 bench_clk
xsp outp csp vcm trk rst trkb rstb vdd 0 bench_sampler
xsn outn csn vcm trk rst trkb rstb vdd 0 bench_sampler

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(outp) v(outn) v(vocm)
* normal
tran 1n 12u
wrdata startup.dat v(outp) v(outn) v(vocm)
* gnd: both input sources at 0 V
alterparam inlev=0
alterparam hold=0
reset
tran 1n 12u
wrdata startup_gnd.dat v(outp) v(outn) v(vocm)
* low: outputs held at ground until the ramp's end
alterparam inlev=1
alterparam hold=1
alterparam wlow=400u
alterparam nglow=40
reset
tran 1n 12u
wrdata startup_low.dat v(outp) v(outn) v(vocm)
.endc
.end
