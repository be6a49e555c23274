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
* Operating point: the OTA has no two-state node (its start-up is a permanent sink on each
* first-stage output, design-notes.md note 11). The nodeset below only seeds the op with
* the outputs at vdd/2: without it ngspice reached the op of the extracted core through
* gmin and source stepping (47 s against 28 s for one run of the cm bench at tt). Every
* bench but startup then checks, before it measures, that the stage holds its operating
* state (lib/opstate.ctl: output CM near vocm and the input pair's tail up, over a window
* of a transient), whatever the op did.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
* Replica of the input pair's tail MT for lib/opstate.ctl's saturation bound (design review
* R3-1): the same device as giasdc_ota's MT (sg13_lv_nmos 8/1 um, m = 12), its gate and
* drain copied from the OTA's ibf and tail by unity voltage-controlled sources, so it loads
* no node of the stage and has MT's operating point; opstate.ctl reads its vdss.
* tests/test_tailrep.py checks that its size equals MT's in xschem/giasdc_ota.sch.
eopsrg opsrg 0 xdut.xota.ibf 0 1
eopsrd opsrd 0 xdut.xota.tail 0 1
xopsrep opsrd opsrg 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=12
