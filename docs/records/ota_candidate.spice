* Superseded: this core was adopted, grown further, in commit e7ba3c2 (design-notes.md notes 26
* to 29); the product's netlist is xschem/giasdc_ota.sch. Kept as the record that notes 22 to 24 cite.
* ota_candidate.spice -- a record, not part of the IP: the redesigned giasdc_ota and
* giasdc_bias of design-notes.md notes 22 to 24, kept so that the next step starts from them.
* The product's core is still xschem/giasdc_ota.sch. Written by hand; the figures in note 24
* come from `signoff sim signoff/giasdc.toml BENCH --schematic` on copies of the tree with
* these subcircuits in place of build/netlist/giasdc_ota.spice and giasdc_bias.spice.
* Not adopted: the CM loop (crossing 5 to 10 MHz) lets the output CM swing 43 mV at 6 MHz
* in the sfdr bench (note 24). Its ports drop ibp; its banks need giasdc_bank of note 23.
.subckt giasdc_ota vip vin vop von vocm cmfb_o cmfb_i ibn vdd vss
* --- bias: ibn takes 16 uA from giasdc_bias (2 units); the mirrors' gates sit on ibf behind a low-pass
* (about 400 kohm and 4 pF with the gates: near 100 kHz, well below the 0.5 MHz high-pass corner)
XMBN ibn ibn vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2
XRBF ibn ibf vss rhigh w=0.5u l=150u m=1 b=0
XCBF ibf vss cap_cmim w=42u l=42u m=1
* --- first stage
* tail: 12 units of 8/1 um (the reference's unit), 96 uA; wide so vdss is about 0.12 V at ss
XMT tail ibf vss vss sg13_lv_nmos w=8u l=1u ng=1 m=12
* input pair: 80/2 um in four 20 um fingers (wide fingers lower Vth: more tail headroom), weak inversion
XM1 o1n vip tail vss sg13_lv_nmos w=80u l=2u ng=4 m=1
XM2 o1p vin tail vss sg13_lv_nmos w=80u l=2u ng=4 m=1
* loads: CM-diode loads, gates on vcm1 (average of o1n, o1p): the first stage holds its own CM;
* L = 0.7 um, 8 fingers of 7 um: four times M6's finger area for less 1/f noise (they set a quarter of the OTA's noise)
XM3 o1n vcm1 vdd vdd sg13_lv_pmos w=56u l=0.7u ng=8 m=1
XM4 o1p vcm1 vdd vdd sg13_lv_pmos w=56u l=0.7u ng=8 m=1
* averaging resistors (rhigh, about 800 kohm each: little DM load) and their HF bypass
XRA1 o1n vcm1 vss rhigh w=0.5u l=300u m=1 b=0
XRA2 o1p vcm1 vss rhigh w=0.5u l=300u m=1 b=0
XCA1 o1n vcm1 cap_cmim w=12u l=12u m=1
XCA2 o1p vcm1 cap_cmim w=12u l=12u m=1
* start-up: a permanent sink of well under 1 uA on each first-stage output (turns M6 on from rest)
XMK1 o1n ibf vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XMK2 o1p ibf vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1
* cross-coupled pair: about 17 uS of negative DM conductance, half the first stage's output conductance (gain)
XMXP o1n o1p vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMXN o1p o1n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
* --- second stage: M6 from the first stage's CM level (about 5 x the loads' current: 237 uA at tt,
* 199 at ss, 284 at ff); L = 0.35 um (was 0.13) for output resistance, 40 fingers of 4.2 um
XM6P vop o1n vdd vdd sg13_lv_pmos w=168u l=0.35u ng=40 m=1
XM6N von o1p vdd vdd sg13_lv_pmos w=168u l=0.35u ng=40 m=1
* sinks: L = 2 um for output resistance, 40 fingers of 5 um so vdss stays about 60 mV under the output trough
* at ss 85 C; gates on nbf (feed-forward)
XM7P vop nbf vss vss sg13_lv_nmos w=200u l=2u ng=40 m=1
XM7N von nbf vss vss sg13_lv_nmos w=200u l=2u ng=40 m=1
* Miller compensation with nulling resistor
XRZP o1n zp vss rppd w=1u l=3u m=1 b=0
XCCP zp vop cap_cmim w=14u l=14u m=1
XRZN o1p zn vss rppd w=1u l=3u m=1 b=0
XCCN zn von cap_cmim w=14u l=14u m=1
* --- feed-forward: M5 a replica of M6 (12 of its 40 fingers) on vcm1 into the diode M8 (13 of M7's 40 fingers):
* the sinks follow the first stage's current, so the input CM does not reach the output CM (DR-3); the
* ratio leaves the CMFB about 5 to 10 % of the output current to supply
XM5 nbf vcm1 vdd vdd sg13_lv_pmos w=50.4u l=0.35u ng=12 m=1
XM8 nbf nbf vss vss sg13_lv_nmos w=65u l=2u ng=13 m=1
* --- CMFB actuator: a PMOS source on each output from the cmfb_o diode (ratio 6: sets the CM crossing)
XM6CP vop cmfb_i vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=6
XM6CN von cmfb_i vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=6
* --- CM sense
XRCP vop vcms vss rhigh w=0.5u l=150u m=1 b=0
XRCN von vcms vss rhigh w=0.5u l=150u m=1 b=0
XCCMP vop vcms cap_cmim w=20u l=20u m=1
XCCMN von vcms cap_cmim w=20u l=20u m=1
* --- fast path: degenerated pair, cmfb_o diode on the vocm side
XM13A sa ibf vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2
XM13B sb ibf vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2
XRDG sa sb vss rppd w=1u l=30u m=1 b=0
XM11 dd vcms sa vss sg13_lv_nmos w=20u l=1u ng=8 m=1
XM12 cmfb_o vocm sb vss sg13_lv_nmos w=20u l=1u ng=8 m=1
XM14 cmfb_o cmfb_o vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM15 dd dd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2
* --- slow path: 100 kHz low-pass, five-transistor amplifier, M26 into the cmfb_o diode (DC gain)
XRLP vcms vcmsl vss rhigh w=0.5u l=150u m=1 b=0
XCLP vcmsl vss cap_cmim w=50u l=50u m=1
XM23 sc ibf vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2
XM21 so vcmsl sc vss sg13_lv_nmos w=20u l=1u ng=8 m=1
XM22 sd vocm sc vss sg13_lv_nmos w=20u l=1u ng=8 m=1
XM25 sd sd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM24 so sd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM26 cmfb_o so vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=4
.ends giasdc_ota
* giasdc_bias of the candidate: iref 8 uA mirrored twice into ibn (16 uA); no ibp branch
.subckt giasdc_bias iref ibn vdd vss
XM0 iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM2 pd iref vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2
XM3 pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2
XM4 ibn pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2
.ends giasdc_bias
