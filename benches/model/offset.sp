* model/offset: the OTA's input offset on one mismatched die in one mode (one run a seed
* and mode)
*
* A block run of the model bench (benches/model_bench.py), which writes the kit's models (the
* _mismatch sections, with .option seed=N), the cells and the mode's .param iref (8 uA for
* the 20 MHz mode, 4 uA for the 10 MHz mode) in front of this text and runs it once for
* each of its fixed seeds in each mode (the same seeds, so the same dies, in both). It
* prints "OS name value" lines that benches/model_bench.py reads, and no "name = number"
* line.
*
* giasdc_ota with giasdc_bias, fed as in the stage (iref from a current source with
* 20 Mohm and 0.5 pF beside it, vocm from vdd/2 through 1 kohm with 10 pF), in DC unity
* feedback: each output wired to the opposite gate (vop -> vin, von -> vip), as the
* stage's R3 and R2 close it at DC, where both inputs' coupling capacitors block. The
* differential output at the operating point is then the input offset times
* A0 / (1 + A0); benches/model_bench.py divides that factor out, for each state with the
* A0 fitted in that state (ota.sp). Checks, each "ERROR: ..." and exit status 1: the
* output CM within 40 mV of vocm and the input pair's tail 50 mV over its vdss (lib/opstate.ctl's
* limits, read here at the op, which has no transient to read); benches/model_bench.py
* also fails a run whose op came from ngspice's transient fallback.
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
rvo vcm vocm 1k
cvo vocm 0 10p
iiref vdd iref {iref}
rref vdd iref 20meg
cref vdd iref 0.5p
xbias iref ibn vdd vss giasdc_bias
xota von vop vop von vocm cmfb cmfb ibn vdd vss giasdc_ota

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let k = 0
let k = length(v(vop))
if k < 1
  echo "ERROR: offset: the operating point failed"
  quit 1
end
let cm = (v(vop) + v(von)) / 2 - v(vocm)
let tl = v(xota.tail)
let vd = v(vop) - v(von)
echo "OS vod $&vd"
echo "OS cm $&cm"
echo "OS tail $&tl"
if abs(cm) > 0.04 or tl < 0.05
  echo "ERROR: offset: the OTA is not in its operating state (output CM from vocm $&cm V, tail $&tl V)"
  quit 1
end
quit 0
.endc
.end
