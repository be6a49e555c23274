"""Generator of xschem/giasdc_ota.sch and xschem/giasdc_ota.sym: the OTA core of giasdc (fully
differential two-stage Miller OTA with its CMFB) drawn as a designer reads it: the P half (vip,
o1n, vop) on the left and the N half (vin, o1p, von) its mirror image about a vertical axis, the
input pair over its tail, the loads above, the second stage and the Miller network beside each
first-stage output, the feed-forward and the bias below, the CMFB (sense, fast path, slow path,
actuators) on the right; wires on the signal and feedback paths, labels for the supplies and
bias, each device group's reason beside it.

usage (from the project's root):
    python3 tools/schgen/gen_ota.py xschem/giasdc_ota.sch xschem/giasdc_ota.sym
The symbol argument is optional. The drawing is checked before it is written (schlib.Sch.check):
a short, a floating pin, a wire through a device or a text, or overlapping texts stops it.
Every device size is in SIZES below (one line per matched group); `make netlist` and
tests/test_schematics.py then check the netlist against the expected device lines.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch, run  # noqa: E402

PORTS = ['vip', 'vin', 'vop', 'von', 'vocm', 'cmfb_o', 'cmfb_i', 'ibn', 'vdd', 'vss']

# Device sizes: MOS (w, l, ng, m), resistors and MIM capacitors (w, l). One line per group of
# matched devices (the two halves share it).
SIZES = {
    'MBN':         ('8u', '1u', 1, 2),        # bias diode, 2 units of 8/1 um
    'RBF':         ('0.5u', '150u'),          # rhigh: gate low-pass of the mirrors (ibf)
    'CBF':         ('42u', '42u'),
    'MT':          ('8u', '1u', 1, 12),       # tail
    'M1 M2':       ('80u', '2u', 4, 1),       # input pair
    'M3 M4':       ('56u', '0.7u', 8, 1),     # loads
    'RA1 RA2':     ('0.5u', '300u'),          # rhigh: CM averaging of the first stage
    'CA1 CA2':     ('12u', '12u'),
    'MK1 MK2':     ('1u', '8u', 1, 1),        # start-up sinks
    'MXP MXN':     ('1u', '0.5u', 1, 1),      # cross-coupled pair
    'M6P M6N':     ('142.8u', '0.35u', 34, 1),  # second stage
    'M7P M7N':     ('200u', '2u', 40, 1),     # sinks
    'RZP RZN':     ('1u', '3u'),              # rppd: Miller nulling resistors
    'CCP CCN':     ('14u', '14u'),            # Miller capacitors
    'M5':          ('42u', '0.35u', 10, 1),   # feed-forward replica of M6
    'M8':          ('65u', '2u', 13, 1),      # feed-forward diode, replica of M7
    'MF1':         ('8u', '1u', 1, 1),        # fixed current into nbf
    'MF2 MF3':     ('4u', '1u', 1, 2),
    'M6CP M6CN':   ('2u', '0.5u', 1, 6),      # CMFB actuators
    'RCP RCN':     ('0.5u', '150u'),          # rhigh: CM sense
    'CCMP CCMN':   ('20u', '20u'),
    'M13A M13B':   ('8u', '1u', 1, 4),        # fast path: sources of the pair
    'RDG':         ('2u', '2u'),              # rppd: fast path degeneration
    'M11 M12':     ('20u', '1u', 8, 1),       # fast path pair
    'M14':         ('2u', '0.5u', 1, 1),      # cmfb_o diode
    'M15':         ('2u', '0.5u', 1, 2),
    'RLP RLR':     ('0.5u', '150u'),          # rhigh: slow path low-passes, one on each gate
    'CLP':         ('35.4u', '35.4u'),        # MIM between the two low-passes' outputs
    'M23':         ('8u', '1u', 1, 2),        # slow path tail
    'M21 M22':     ('20u', '1u', 8, 1),       # slow path pair
    'M24 M25':     ('2u', '0.5u', 1, 1),      # slow path mirror load
    'M26':         ('2u', '0.5u', 1, 4),      # slow path into the cmfb_o diode
}
_SZ = {n: v for k, v in SIZES.items() for n in k.split()}
_used = set()


def sz(name):
    _used.add(name)
    return _SZ[name]


# The reasons beside the device groups (from the netlist's comments)
R_TITLE = ('giasdc_ota: fully differential two-stage Miller OTA. P half (vip, o1n, vop) on the left, '
           'N half (vin, o1p, von) its mirror image; CMFB on the right. Written by tools/schgen/gen_ota.py '
           '(python3 tools/schgen/gen_ota.py xschem/giasdc_ota.sch xschem/giasdc_ota.sym): '
           'edit the generator and its size table, not this file.')
R_BIAS = ('bias: ibn takes 16 uA from giasdc_bias (2 units); the mirrors\' gates sit on ibf behind a low-pass '
          '(about 400 kohm and 4 pF with the gates: near 100 kHz, well below the 0.5 MHz high-pass corner)')
R_TAIL = 'tail: 12 units of 8/1 um (the reference\'s unit), 96 uA; wide so vdss is about 0.12 V at ss'
R_PAIR = ('input pair: 80/2 um in four 20 um fingers (wide fingers lower Vth: more tail headroom), '
          'weak inversion')
R_LOAD = ('loads: CM-diode loads, gates on vcm1 (average of o1n, o1p): the first stage holds its own CM; '
          'L = 0.7 um, 8 fingers of 7 um: four times M6\'s finger area for less 1/f noise '
          '(they set a quarter of the OTA\'s noise)')
R_AVG = 'averaging resistors (rhigh, about 800 kohm each: little DM load) and their HF bypass'
R_START = 'start-up: a permanent sink of well under 1 uA on each first-stage output (turns M6 on from rest)'
R_CROSS = ('cross-coupled pair: about 17 uS of negative DM conductance, half the first stage\'s output '
           'conductance (gain)')
R_M6 = ('second stage: M6 from the first stage\'s CM level (about 4.2 x the loads\' current: 223 uA at tt); '
        'L = 0.35 um for output resistance, 34 fingers of 4.2 um')
R_M7 = ('sinks: L = 2 um for output resistance, 40 fingers of 5 um so vdss stays about 60 mV under the '
        'output trough at ss 85 C; gates on nbf (feed-forward)')
R_MILLER = 'Miller compensation with nulling resistor'
R_FF = ('feed-forward: M5 a replica of M6 (10 of its 34 fingers) on vcm1 into the diode M8 (13 of M7\'s '
        '40 fingers): the sinks follow the first stage\'s current in M6\'s ratio (small-signal 0.9), so the '
        'input CM does not reach the output CM (DR-3)')
R_MF = ('fixed current into the diode M8 (8 uA through MF2 to MF3, about 10 uA): the sinks take (40/13) x '
        'that more than the feed-forward gives, about 30 uA a side, which the CMFB\'s sources M6C supply; '
        'so M6C and its diode M14 run at a current that puts the cmfb_o pole far above the CM crossing, '
        'with no change of the feed-forward\'s small-signal ratio (note 26)')
R_ACT = 'CMFB actuator: a PMOS source on each output from the cmfb_o diode (ratio 6: sets the CM crossing)'
R_SENSE = 'CM sense: vcms, the average of vop and von'
R_FAST = ('fast path: a pair of 20/1 um in weak inversion, 32 uA each side, a 2/2 um rppd between the '
          'sources (about 0.3 kohm: a light degeneration; the CM loop crosses near 20 MHz), cmfb_o diode '
          'on the vocm side')
R_SLOW = ('slow path: the difference vcms - vocm low-passed near 100 kHz (rhigh on each gate, one MIM between '
          'them: a step of vocm reaches both gates alike, so the slow path does not push the CM past it), '
          'five-transistor amplifier, M26 into the cmfb_o diode (DC gain)')

s = Sch()

# ------------------------------------------------------------------ core: P half on the left, N half its mirror image
xv, xo = -1200, -650           # output column, first-stage output column (P half)
yL, y6, yP, y7, yNB = -520, -430, 40, -120, 560
xm = xo - 120                  # Miller network column
for half in ('P', 'N'):
    X = (lambda x: x) if half == 'P' else (lambda x: -x)
    F = (lambda f: f) if half == 'P' else (lambda f: 1 - f)
    Sd = (lambda d: d) if half == 'P' else (lambda d: {'L': 'R', 'R': 'L'}[d])
    n = (lambda a, b: a) if half == 'P' else (lambda a, b: b)
    o1, o1x = n('o1n', 'o1p'), n('o1p', 'o1n')
    out, vin, z = n('vop', 'von'), n('vip', 'vin'), n('zp', 'zn')
    # loads, gates on the vcm1 bus, facing the axis
    nm = n('M3', 'M4'); p3 = s.supply_mos('p', nm, X(xo + 20), yL, F(1), o1, 'vcm1', sz(nm))
    # second stage, gates facing the first stage
    nm = n('M6P', 'M6N'); p6 = s.supply_mos('p', nm, X(xv + 20), y6, F(1), out, o1, sz(nm))
    nm = n('M7P', 'M7N'); p7 = s.supply_mos('n', nm, X(xv + 20), y7, F(1), out, 'nbf', sz(nm))
    # input pair
    nm = n('M1', 'M2'); p1 = s.pair_mos(nm, X(xo - 20), yP, F(0), o1, vin, 'tail', sz(nm))
    # first-stage output: one column from the load to the pair
    s.wire(p3['D'], (X(xo), y6), (X(xo), -400), (X(xo), -370), (X(xo), -190), (X(xo), -170), p1['D'])
    s.wlab(X(xo), -215, o1, Sd('R'))
    s.wire(p6['G'], (X(xo), y6))
    # averaging network RA || CA from o1 up to the vcm1 bus
    nm = n('RA1', 'RA2')
    ra = s.res('rhigh', nm, X(xo + 80), yL + 60, 2, F(1), {'P': o1, 'M': 'vcm1'}, *sz(nm))
    nm = n('CA1', 'CA2')
    ca = s.cap(nm, X(xo + 310), yL + 60, 2, F(0), {'c0': o1, 'c1': 'vcm1'}, *sz(nm))
    s.wire((X(xo), -400), (X(xo + 80), -400), (X(xo + 310), -400))
    s.wire(ra['P'], (X(xo + 80), -400)); s.wire(ca['c0'], (X(xo + 310), -400))
    s.wire(ra['M'], (X(xo + 80), yL)); s.wire(ca['c1'], (X(xo + 310), yL))
    s.wire(p3['G'], (X(xo + 80), yL), (X(xo + 310), yL), (0, yL))
    # Miller compensation: o1 -> RZ -> CC -> out
    nm = n('RZP', 'RZN'); rz = s.res('rppd', nm, X(xm), -340, 0, F(0), {'P': o1, 'M': z}, *sz(nm))
    nm = n('CCP', 'CCN'); cc = s.cap(nm, X(xm), -240, 0, F(0), {'c0': z, 'c1': out}, *sz(nm))
    s.wire((X(xo), -370), rz['P']); s.wire(rz['M'], cc['c0']); s.wlab(X(xm), -280, z, Sd('L'))
    s.wire(cc['c1'], (X(xm), -200), (X(xv), -200))
    # output column and port
    s.wire(p6['D'], (X(xv), -280), (X(xv), -200), p7['D'])
    s.wire((X(xv), -280), (X(xv - 40), -280)); s.iopin(X(xv - 40), -280, out, Sd('L'))
    # start-up sink
    nm = n('MK1', 'MK2'); pk = s.supply_mos('n', nm, X(xm - 20), -110, F(0), o1, 'ibf', sz(nm))
    s.wire((X(xo), -170), (X(xm), -170), pk['D'])
    s.lab(*pk['G'], 'ibf', Sd('L'))
    # input port
    s.wire(p1['G'], (X(xo - 80), yP)); s.iopin(X(xo - 80), yP, vin, Sd('L'))
    # tail
    s.wire(p1['S'], (X(xo), 130), (0, 130))
    # sinks' gates down to the nbf bus
    s.wire(p7['G'], (X(xv + 60), y7), (X(xv + 60), yNB), (X(-60), yNB), (0, yNB))
    # cross-coupled pair: gates facing the axis, the gate wires cross
    nm = n('MXP', 'MXN'); px = s.supply_mos('p', nm, X(-100), -250, F(1), o1, o1x, sz(nm))
    s.wire(px['D'], (X(-120), -190)); s.wire((X(xo), -190), (X(-120), -190), (X(-40), -190))
    s.wire(px['G'], (X(-40), -250), (-X(-40), -190))
s.wlab(0, yL, 'vcm1', 'R')
s.wlab(-300, 130, 'tail', 'R'); s.wlab(300, 130, 'tail', 'L')
pt = s.supply_mos('n', 'MT', -20, 160, 0, 'tail', 'ibf', sz('MT'))
s.lab(*pt['G'], 'ibf', 'L')

# feed-forward: M5 (on vcm1) into the diode M8, whose gate line nbf is the sinks' bus;
# MF1 -> MF2 -> MF3: a fixed current into nbf
p5 = s.supply_mos('p', 'M5', -20, 360, 0, 'nbf', 'vcm1', sz('M5'))
s.lab(*p5['G'], 'vcm1', 'L')
p8 = s.supply_mos('n', 'M8', -20, 620, 0, 'nbf', 'nbf', sz('M8'))
s.wire(p5['D'], (0, yNB), p8['D'])
s.wire(p8['G'], (-60, 620), (-60, yNB))
s.wlab(-400, yNB, 'nbf', 'R'); s.wlab(400, yNB, 'nbf', 'L')
pf3 = s.supply_mos('p', 'MF3', 220, 360, 1, 'nbf', 'pf', sz('MF3'))
pf2 = s.supply_mos('p', 'MF2', 340, 360, 0, 'pf', 'pf', sz('MF2'))
pf1 = s.supply_mos('n', 'MF1', 340, 470, 0, 'pf', 'ibf', sz('MF1'))
s.wire(pf3['D'], (200, yNB))
s.wire(pf3['G'], (280, 360), pf2['G']); s.wire((280, 360), (280, 410), (360, 410))
s.wire(pf2['D'], (360, 410), pf1['D'])
s.wlab(360, 435, 'pf', 'R')
s.lab(*pf1['G'], 'ibf', 'L')

# bias: ibn diode, gate low-pass RBF/CBF to ibf
pb = s.supply_mos('n', 'MBN', -600, 790, 0, 'ibn', 'ibn', sz('MBN'))
s.wire(pb['D'], (-580, 730), (-700, 730)); s.iopin(-700, 730, 'ibn', 'L')
s.wire(pb['G'], (-640, 790), (-640, 730))
rbf = s.res('rhigh', 'RBF', -480, 760, 0, 0, {'P': 'ibn', 'M': 'ibf'}, *sz('RBF'))
cbf = s.cap('CBF', -380, 850, 0, 1, {'c0': 'ibf', 'c1': 'vss'}, *sz('CBF'))
s.wire((-580, 730), rbf['P']); s.wire(rbf['M'], (-480, 820), (-380, 820), cbf['c0'])
s.wire(cbf['c1'], (-380, 900)); s.lab(-380, 900, 'vss', 'L')
s.wlab(-430, 820, 'ibf', 'L')
s.iopin(-1000, 730, 'vdd', 'L'); s.iopin(-1000, 770, 'vss', 'L')

# ------------------------------------------------------------------ CMFB, on the right
cx = 1700
yS, yl, yf, yk, yb = -520, -260, -160, 10, 120
ax = cx + 480                  # sense network: vop side left, von side right
for side in ('P', 'N'):
    X = (lambda x: x) if side == 'P' else (lambda x: 2 * ax - x)
    fl = 0 if side == 'P' else 1
    o = 'vop' if side == 'P' else 'von'
    nm = 'CCMP' if side == 'P' else 'CCMN'
    c = s.cap(nm, X(cx + 60), yS + 60, 0, fl, {'c0': o, 'c1': 'vcms'}, *sz(nm))
    nm = 'RCP' if side == 'P' else 'RCN'
    r = s.res('rhigh', nm, X(cx + 260), yS + 60, 0, fl, {'P': o, 'M': 'vcms'}, *sz(nm))
    s.wire((X(cx - 20), yS), (X(cx + 60), yS), (X(cx + 260), yS))
    s.wire((X(cx + 60), yS), c['c0']); s.wire((X(cx + 260), yS), r['P'])
    s.wire(c['c1'], (X(cx + 60), yS + 120)); s.wire(r['M'], (X(cx + 260), yS + 120))
    s.lab(X(cx - 20), yS, o, 'L' if side == 'P' else 'R')
s.wire((cx + 20, yS + 120), (cx + 60, yS + 120), (cx + 260, yS + 120), (ax, yS + 120),
       (2 * ax - cx - 260, yS + 120), (2 * ax - cx - 60, yS + 120))
s.wlab(ax, yS + 120, 'vcms', 'R')
# fast path
m11 = s.pair_mos('M11', cx + 120, yf, 0, 'dd', 'vcms', 'sa', sz('M11'))
m12 = s.pair_mos('M12', cx + 460, yf, 1, 'cmfb_o', 'vocm', 'sb', sz('M12'))
m15 = s.supply_mos('p', 'M15', cx + 120, yl, 0, 'dd', 'dd', sz('M15'))
m14 = s.supply_mos('p', 'M14', cx + 460, yl, 1, 'cmfb_o', 'cmfb_o', sz('M14'))
s.wire(m15['D'], (cx + 140, yl + 50), m11['D'])
s.wire(m15['G'], (cx + 80, yl), (cx + 80, yl + 50), (cx + 140, yl + 50))
s.wire(m14['D'], (cx + 440, yl + 50), m12['D'])
s.wire(m14['G'], (cx + 500, yl), (cx + 500, yl + 50), (cx + 440, yl + 50))
s.wlab(cx + 140, yl + 50, 'dd', 'R'); s.wlab(cx + 440, yl + 50, 'cmfb_o', 'L')
s.wire((cx + 20, yS + 120), (cx + 20, yf), (cx + 20, yb))
s.wire((cx + 20, yf), m11['G'])
s.wire(m12['G'], (cx + 520, yf)); s.iopin(cx + 520, yf, 'vocm', 'R')
rdg = s.res('rppd', 'RDG', cx + 290, yf + 100, 0, 0, {'P': 'sa', 'M': 'sb'}, *sz('RDG'))
m13a = s.supply_mos('n', 'M13A', cx + 120, yk, 0, 'sa', 'ibf', sz('M13A'))
m13b = s.supply_mos('n', 'M13B', cx + 460, yk, 1, 'sb', 'ibf', sz('M13B'))
s.wire(m11['S'], (cx + 140, yf + 70), m13a['D']); s.wire((cx + 140, yf + 70), rdg['P'])
s.wire(m12['S'], (cx + 440, yf + 70), (cx + 440, yf + 130), m13b['D']); s.wire(rdg['M'], (cx + 440, yf + 130))
s.wlab(cx + 140, yf + 70, 'sa', 'L'); s.wlab(cx + 440, yf + 70, 'sb', 'R')
s.lab(*m13a['G'], 'ibf', 'L'); s.lab(*m13b['G'], 'ibf', 'R')
# slow path: the pair M21, M22 mirrored about x = sx + 140; each gate behind its own rhigh (RLP from
# vcms, RLR from vocm, mirror images), CLP on the axis between the two low-passes' outputs (vcmsl
# from the left into its top plate, vocml from the right into its bottom plate)
sx = cx + 760
MS = lambda x: 2 * (sx + 140) - x
rlp = s.res('rhigh', 'RLP', sx - 140, yb + 30, 0, 1, {'P': 'vcms', 'M': 'vcmsl'}, *sz('RLP'))
rlr = s.res('rhigh', 'RLR', MS(sx - 140), yb + 30, 0, 0, {'P': 'vocm', 'M': 'vocml'}, *sz('RLR'))
clp = s.cap('CLP', sx + 140, yb + 110, 0, 0, {'c0': 'vcmsl', 'c1': 'vocml'}, *sz('CLP'))
s.wire((cx + 20, yb), rlp['P']); s.wire(rlp['M'], (sx - 140, yb + 80), (sx - 40, yb + 80), clp['c0'])
s.wire(rlr['P'], (MS(sx - 220), yb)); s.lab(MS(sx - 220), yb, 'vocm', 'R')
s.wire(rlr['M'], (MS(sx - 140), yb + 80), (MS(sx - 40), yb + 80))
s.wire(clp['c1'], (MS(sx - 40), yb + 140), (MS(sx - 40), yb + 80))
m21 = s.pair_mos('M21', sx + 20, yf, 0, 'so', 'vcmsl', 'sc', sz('M21'))
m22 = s.pair_mos('M22', MS(sx + 20), yf, 1, 'sd', 'vocml', 'sc', sz('M22'))
s.wire((sx - 40, yb + 80), (sx - 40, yf), m21['G']); s.wlab(sx - 40, yb - 40, 'vcmsl', 'R')
s.wire((MS(sx - 40), yb + 80), (MS(sx - 40), yf), m22['G']); s.wlab(MS(sx - 40), yb - 40, 'vocml', 'L')
m24 = s.supply_mos('p', 'M24', sx + 60, yl, 1, 'so', 'sd', sz('M24'))
m25 = s.supply_mos('p', 'M25', sx + 220, yl, 0, 'sd', 'sd', sz('M25'))
s.wire(m24['D'], (sx + 40, yl + 50), m21['D']); s.wire(m25['D'], (sx + 240, yl + 50), m22['D'])
s.wire(m24['G'], (sx + 140, yl), m25['G']); s.wire((sx + 140, yl), (sx + 140, yl + 50), (sx + 240, yl + 50))
s.wlab(sx + 240, yl + 50, 'sd', 'R')
m23 = s.supply_mos('n', 'M23', sx + 120, yf + 100, 0, 'sc', 'ibf', sz('M23'))
s.wire(m21['S'], (sx + 40, yf + 70), m23['D'], (sx + 240, yf + 70), m22['S'])
s.lab(*m23['G'], 'ibf', 'L'); s.wlab(sx + 200, yf + 70, 'sc', 'L')
xm26 = cx + 620
m26 = s.supply_mos('p', 'M26', xm26 + 20, yl, 1, 'cmfb_o', 'so', sz('M26'))
s.wire(m26['G'], (xm26 + 60, yl), (xm26 + 60, yl + 50), (sx + 40, yl + 50))
s.wlab(sx + 40, yl + 50, 'so', 'L')
s.wire(m26['D'], (xm26, yl + 50), (cx + 500, yl + 50))
s.wire((xm26, yl + 50), (xm26, yf + 40)); s.iopin(xm26, yf + 40, 'cmfb_o', 'R')
# actuators
ac = cx + 1350
m6cp = s.supply_mos('p', 'M6CP', ac - 60, yS + 20, 1, 'vop', 'cmfb_i', sz('M6CP'))
m6cn = s.supply_mos('p', 'M6CN', ac + 60, yS + 20, 0, 'von', 'cmfb_i', sz('M6CN'))
s.wire(m6cp['G'], (ac, yS + 20), m6cn['G']); s.wire((ac, yS + 20), (ac, yS + 110))
s.iopin(ac, yS + 110, 'cmfb_i', 'R')
s.wire(m6cp['D'], (ac - 80, yS + 80)); s.lab(ac - 80, yS + 80, 'vop', 'L')
s.wire(m6cn['D'], (ac + 80, yS + 80)); s.lab(ac + 80, yS + 80, 'von', 'R')

# ------------------------------------------------------------------ reasons beside the groups
s.note(-1290, -760, R_TITLE, 110)
s.note(-1000, 860, R_BIAS, 60)
s.note(110, 150, R_TAIL)
s.note(-1000, 150, R_PAIR, 48)
s.note(-330, -690, R_LOAD, 64)
s.note(-300, -385, R_AVG, 48)
s.note(-1110, -150, R_START, 48)
s.note(-330, -160, R_CROSS, 56)
s.note(-1130, -560, R_M6, 44)
s.note(-1120, -50, R_M7, 44)
s.note(-1130, -330, R_MILLER, 48)
s.note(-430, 300, R_FF, 52)
s.note(470, 300, R_MF, 60)
s.note(ac - 200, yS + 140, R_ACT, 48)
s.note(cx + 300, yS - 60, R_SENSE, 48)
s.note(cx + 40, yb + 30, R_FAST, 34)
s.note(sx + 350, yl - 20, R_SLOW, 40)

missing = set(_SZ) - _used
assert not missing, 'sizes not drawn: %s' % sorted(missing)

if __name__ == '__main__':
    run(s, PORTS, sys.argv, 'usage: python3 gen_ota.py OUT.sch [OUT.sym]')
