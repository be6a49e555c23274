* ota: giasdc_ota by itself, open-loop differential gain and unity-gain frequency
*
* Prints:
*   a0_db     open-loop DC differential gain, |(vop - von) / (vip - vin)| at 1 kHz, in dB
*   gbw_mhz   unity-gain frequency of that open-loop gain (first falling crossing of 0 dB)
*   pm_deg    phase margin of the open-loop gain at gbw_mhz, 180 deg + phase there
*             (for a unity-gain feedback loop around this load; a figure, no row)
*   vocm_err_mv  output common mode minus vocm at the operating point
*
* The loop is closed at DC only: each output drives the opposite input through 1 GH
* (vop -> vin, von -> vip: negative feedback, vop follows vip), so the operating point is
* that of a unity-gain follower with the inputs at the output common mode; for AC the
* inputs are driven through 1 F by +-0.5 V, so vip - vin = 1 V and the 1 GH chokes leave
* the loop open from well below 1 kHz on (6 Tohm at 1 kHz against the gate's few pF).
* Bias, as giasdc_bias gives it in the 20 MHz mode, from a non-ideal source: ibn fed with
* 16 uA with 20 Mohm beside it; vocm from vdd/2 through 1 kohm with 10 pF;
* cmfb_o tied to cmfb_i (the CMFB closed, as in the stage); each output loaded with 1 pF of
* cap_cmim (25.5 x 25.5 um) to vss.
* A failed analysis or a measure that does not find its point prints "ERROR: ..." and
* ngspice exits with status 1.
* Needs: .param vdd, the kit MOS, RES and CAP models, giasdc_ota.

vdd vdd 0 {vdd}
vss vss 0 0
.csparam vdd_v={vdd}

* bias current: 16 uA into ibn (giasdc_bias's two units of iref), 20 Mohm beside it
iibn vdd ibn 16u
ribn vdd ibn 20meg

* output common-mode reference
vcm vcm 0 {vdd/2}
rvo vcm vocm 1k
cvo vocm vss 10p

* DC feedback (1 GH) and AC drive (1 F) of the inputs
lfp von vip 1g
lfn vop vin 1g
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cinp acp vip 1
cinn acn vin 1

xdut vip vin vop von vocm cmfb cmfb ibn vdd vss giasdc_ota

* 1 pF loads, cap_cmim
xclp vop vss cap_cmim w=25.5u l=25.5u m=1
xcln von vss cap_cmim w=25.5u l=25.5u m=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vop) v(von) v(vocm)
op
let vocm_err_mv = ((v(vop) + v(von)) / 2 - v(vocm)) * 1e3
echo "vocm_err_mv = $&vocm_err_mv"
ac dec 40 100 20g
let ad = v(vop) - v(von)
let addb = db(ad)
let adph = 180 / pi * cph(ad)
let a0 = -1e3
let fu = -1
meas ac a0 find addb at=1e3
meas ac fu when addb=0 fall=1
if a0 = -1e3 or fu = -1
  echo "ERROR: open-loop gain at 1 kHz or its unity-gain frequency not found"
  quit 1
end
let ph = -1e3
meas ac ph find adph at=$&fu
if ph = -1e3
  echo "ERROR: phase at the unity-gain frequency not found"
  quit 1
end
* cph unwraps from 100 Hz, where the phase is near 0 deg
let pm = 180 + ph
let gbw_mhz = fu / 1e6
echo "a0_db = $&a0"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm"
quit 0
.endc
.end
