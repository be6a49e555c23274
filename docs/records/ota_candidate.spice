* ota_candidate.spice -- a record, not part of the IP: the first candidate for giasdc_ota's
* redesign (design-notes.md, note 22), kept so that the next step starts from it. The
* product's core is still xschem/giasdc_ota.sch. Written by hand; figures in note 22 come
* from `signoff sim signoff/giasdc.toml stab --corner tt --schematic` on a copy of the tree
* with this netlist in place of build/netlist/giasdc_ota.spice, and from a plain ngspice
* deck of the OTA alone (ota bench's load and DC loop, op and .ac).
* Not met with it: pm_cm (32.5 deg at tt 0 C, 20 MHz mode, cal 0; 55 asked); pm_dm
* 61.8 deg at tt 85 C (was 94.6 at worst); the other corners, the bias (R3-3) and the
* layout not tried.
.subckt giasdc_ota vip vin vop von vocm cmfb_o cmfb_i ibn ibp vdd vss
* bias
XMBN ibn ibn vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
XMBP ibp ibp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
* first stage
XMT tail ibn vss vss sg13_lv_nmos w=8u l=1u ng=1 m=12
XM1 o1n vip tail vss sg13_lv_nmos w=80u l=2u ng=4 m=1
XM2 o1p vin tail vss sg13_lv_nmos w=80u l=2u ng=4 m=1
XM3 o1n vcm1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XM4 o1p vcm1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XRA1 o1n vcm1 vss rhigh w=0.5u l=300u m=1 b=0
XRA2 o1p vcm1 vss rhigh w=0.5u l=300u m=1 b=0
XCA1 o1n vcm1 cap_cmim w=12u l=12u m=1
XCA2 o1p vcm1 cap_cmim w=12u l=12u m=1
XMK1 o1n ibn vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XMK2 o1p ibn vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XMXP o1n o1p vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMXN o1p o1n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
* second stage
XM6P vop o1n vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 m=1
XM6N von o1p vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 m=1
XM7P vop nbf vss vss sg13_lv_nmos w=100u l=2u ng=20 m=1
XM7N von nbf vss vss sg13_lv_nmos w=100u l=2u ng=20 m=1
XRZP o1n zp vss rppd w=1u l=3u m=1 b=0
XCCP zp vop cap_cmim w=14u l=14u m=1
XRZN o1p zn vss rppd w=1u l=3u m=1 b=0
XCCN zn von cap_cmim w=14u l=14u m=1
* feed-forward replica: M5 copies M6 (1/6.67), M8 copies M7 (1/6.67)
XM5 nbf vg5 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 m=1
XM8 nbf nbf vss vss sg13_lv_nmos w=30u l=2u ng=6 m=1
XRF5 vcm1 vg5 vss rhigh w=0.5u l=75u m=1 b=0
XCF5 vg5 vss cap_cmim w=30u l=30u m=1
* CMFB actuator: M6C sources, M7S sinks a fixed current
XM6CP vop cmfb_i vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=3
XM6CN von cmfb_i vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=3
* CM sense
XRCP vop vcms vss rhigh w=0.5u l=150u m=1 b=0
XRCN von vcms vss rhigh w=0.5u l=150u m=1 b=0
XCCMP vop vcms cap_cmim w=20u l=20u m=1
XCCMN von vcms cap_cmim w=20u l=20u m=1
* fast path: degenerated pair, cmfb_o diode on the vocm side
XM13A sa ibn vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2
XM13B sb ibn vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2
XRDG sa sb vss rppd w=1u l=45u m=1 b=0
XM11 dd vcms sa vss sg13_lv_nmos w=20u l=1u ng=8 m=1
XM12 cmfb_o vocm sb vss sg13_lv_nmos w=20u l=1u ng=8 m=1
XM14 cmfb_o cmfb_o vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM15 dd dd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2
* slow path: low-pass, 5T amplifier, transconductor M26 into cmfb_o
XRLP vcms vcmsl vss rhigh w=0.5u l=150u m=1 b=0
XCLP vcmsl vss cap_cmim w=50u l=50u m=1
XM23 sc ibn vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2
XM21 so vcmsl sc vss sg13_lv_nmos w=20u l=1u ng=8 m=1
XM22 sd vocm sc vss sg13_lv_nmos w=20u l=1u ng=8 m=1
XM25 sd sd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM24 so sd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM26 cmfb_o so vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=4
.ends giasdc_ota
