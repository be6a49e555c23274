* stage.spice -- the bench models around giasdc that every bench shares (not part of the IP)
* Preceding stage: inp and inn each through 500 ohm and 1 pF; inn's source is a stiff
* vcm = vdd/2 (DR-1). The ADC's vocm: vdd/2 through 1 kohm with 10 pF. iref: a current
* source with 20 Mohm and 0.5 pF beside it. The deck gives: node sig (inp's open-circuit
* source voltage), sources vbw10 and vcal (0 or {vdd}), and .param iref.
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
rsp sig inp 500
csp inp 0 1p
rsn vcm inn 500
csn inn 0 1p
rvo vcm vocm 1k
cvo vocm 0 10p
iiref vdd iref {iref}
rref vdd iref 20meg
cref vdd iref 0.5p
xdut inp inn outp outn vocm iref bw10 cal vdd 0 giasdc
* Operating point: the OTA's start-up detector (st, stb, st2) is a two-state node; at ss,
* 0 C the op found no solution without a hint (sfdr run of the sign-off run), so the
* state of operation is given as a nodeset (start-up released). The start-up itself is
* shown by the startup bench, which starts from 0 V everywhere.
.nodeset v(xdut.xota.st)=0 v(xdut.xota.stb)={vdd} v(xdut.xota.st2)=0
