import sys, textwrap
sys.path.insert(0, __import__('os').path.dirname(__import__('os').path.abspath(__file__)))
from schlib import Sch

s = Sch()
TIE = 6

def supply_mos(kind, name, x, y, flip, d, g, w, l, ng, m, lab_side=None):
    """MOS with source and bulk on the supply (vss for n, vdd for p): source stub with a label, bulk tied to it."""
    sup = 'vss' if kind == 'n' else 'vdd'
    p = s.mos(kind, name, x, y, flip, {'D': d, 'G': g, 'S': sup, 'B': sup}, w, l, ng, m)
    sx, sy = p['S']; bx, by = p['B']
    dirn = 1 if kind == 'n' else -1
    dx = TIE if not flip else -TIE
    s.wire((sx, sy), (sx, sy + 20 * dirn))
    s.wire((bx, by), (bx + dx, by), (bx + dx, sy + 10 * dirn), (sx, sy + 10 * dirn))
    s.lab(sx, sy + 20 * dirn, sup, lab_side or ('L' if not flip else 'R'))
    return p

def pair_mos(name, x, y, flip, d, g, src, w, l, ng, m):
    """NMOS of a pair: bulk on vss through a short tie and a label, source free for the tail."""
    p = s.mos('n', name, x, y, flip, {'D': d, 'G': g, 'S': src, 'B': 'vss'}, w, l, ng, m)
    bx, by = p['B']; dx = TIE if not flip else -TIE
    s.wire((bx, by), (bx + dx, by), (bx + dx, by + 45))
    s.lab(bx + dx, by + 45, 'vss', 'R' if not flip else 'L')
    return p

def note(x, y, txt, width=52):
    s.text(x, y, '\n'.join(textwrap.wrap(txt, width)))

# ------------------------------------------------------------------ core: P half drawn on the left, N half its mirror image
xv, xo = -1200, -650           # output column, first-stage output column (P half)
yL, y6, yP, y7, yNB = -520, -430, 40, -120, 470
xm = xo - 120                  # Miller network column
for half in ('P', 'N'):
    X = (lambda x: x) if half == 'P' else (lambda x: -x)
    F = (lambda f: f) if half == 'P' else (lambda f: 1 - f)
    Sd = (lambda d: d) if half == 'P' else (lambda d: {'L': 'R', 'R': 'L'}[d])
    n = (lambda a, b: a) if half == 'P' else (lambda a, b: b)
    o1, o1x = n('o1n', 'o1p'), n('o1p', 'o1n')
    out, vin, z = n('vop', 'von'), n('vip', 'vin'), n('zp', 'zn')
    # loads, gates on the vcm1 bus, facing the axis
    p3 = supply_mos('p', n('M3', 'M4'), X(xo + 20), yL, F(1), o1, 'vcm1', '28u', '0.35u', 8, 1)
    # second stage, gates facing the first stage
    p6 = supply_mos('p', n('M6P', 'M6N'), X(xv + 20), y6, F(1), out, o1, '140u', '0.35u', 40, 1)
    p7 = supply_mos('n', n('M7P', 'M7N'), X(xv + 20), y7, F(1), out, 'nbf', '100u', '2u', 20, 1)
    # input pair
    p1 = pair_mos(n('M1', 'M2'), X(xo - 20), yP, F(0), o1, vin, 'tail', '80u', '2u', 4, 1)
    # first-stage output: one column from the load to the pair
    s.wire(p3['D'], (X(xo), y6), (X(xo), -400), (X(xo), -370), (X(xo), -190), (X(xo), -170), p1['D'])
    s.wlab(X(xo), -215, o1, Sd('R'))
    s.wire(p6['G'], (X(xo), y6))
    # averaging network RA || CA from o1 up to the vcm1 bus
    ra = s.res('rhigh', n('RA1', 'RA2'), X(xo + 80), yL + 60, 2, F(1), {'P': o1, 'M': 'vcm1'}, '0.5u', '300u')
    ca = s.cap(n('CA1', 'CA2'), X(xo + 310), yL + 60, 2, F(0), {'c0': o1, 'c1': 'vcm1'}, '12u', '12u')
    s.wire((X(xo), -400), (X(xo + 80), -400), (X(xo + 310), -400))
    s.wire(ra['P'], (X(xo + 80), -400)); s.wire(ca['c0'], (X(xo + 310), -400))
    s.wire(ra['M'], (X(xo + 80), yL)); s.wire(ca['c1'], (X(xo + 310), yL))
    s.wire(p3['G'], (X(xo + 80), yL), (X(xo + 310), yL), (0, yL))
    # Miller compensation: o1 -> RZ -> CC -> out
    rz = s.res('rppd', n('RZP', 'RZN'), X(xm), -340, 0, F(0), {'P': o1, 'M': z}, '1u', '3u')
    cc = s.cap(n('CCP', 'CCN'), X(xm), -240, 0, F(0), {'c0': z, 'c1': out}, '14u', '14u')
    s.wire((X(xo), -370), rz['P']); s.wire(rz['M'], cc['c0']); s.wlab(X(xm), -280, z, Sd('L'))
    s.wire(cc['c1'], (X(xm), -200), (X(xv), -200))
    # output column and port
    s.wire(p6['D'], (X(xv), -280), (X(xv), -200), p7['D'])
    s.wire((X(xv), -280), (X(xv - 40), -280)); s.iopin(X(xv - 40), -280, out, Sd('L'))
    # start-up sink
    pk = supply_mos('n', n('MK1', 'MK2'), X(xm - 20), -110, F(0), o1, 'ibn', '1u', '8u', 1, 1)
    s.wire((X(xo), -170), (X(xm), -170), pk['D'])
    s.lab(*pk['G'], 'ibn', Sd('L'))
    # input port
    s.wire(p1['G'], (X(xo - 80), yP)); s.iopin(X(xo - 80), yP, vin, Sd('L'))
    # tail
    s.wire(p1['S'], (X(xo), 130), (0, 130))
    # sinks' gates down to the nbf bus
    s.wire(p7['G'], (X(xv + 60), y7), (X(xv + 60), yNB), (X(-60), yNB), (0, yNB))
    # cross-coupled pair: gates facing the axis, the gate wires cross
    px = supply_mos('p', n('MXP', 'MXN'), X(-100), -250, F(1), o1, o1x, '1u', '0.5u', 1, 1)
    s.wire(px['D'], (X(-120), -190)); s.wire((X(xo), -190), (X(-120), -190), (X(-40), -190))
    s.wire(px['G'], (X(-40), -250), (-X(-40), -190))
s.wlab(0, yL, 'vcm1', 'R')
s.wlab(-300, 130, 'tail', 'R'); s.wlab(300, 130, 'tail', 'L')
pt = supply_mos('n', 'MT', -20, 160, 0, 'tail', 'ibn', '8u', '1u', 1, 12)
s.lab(*pt['G'], 'ibn', 'L')
# feed-forward
p5 = supply_mos('p', 'M5', -20, 330, 0, 'nbf', 'vg5', '42u', '0.35u', 12, 1)
p8 = supply_mos('n', 'M8', -20, 530, 0, 'nbf', 'nbf', '30u', '2u', 6, 1)
s.wire(p5['D'], (0, yNB), p8['D'])
s.wire(p8['G'], (-60, 530), (-60, yNB))
s.wlab(-400, yNB, 'nbf', 'R'); s.wlab(400, yNB, 'nbf', 'L')
rf = s.res('rhigh', 'RF5', -250, 330, 3, 0, {'P': 'vcm1', 'M': 'vg5'}, '0.5u', '75u')
cf = s.cap('CF5', -120, 360, 0, 0, {'c0': 'vg5', 'c1': 'vss'}, '30u', '30u')
s.lab(*rf['P'], 'vcm1', 'L')
s.wire(rf['M'], cf['c0'], p5['G']); s.wire(cf['c1'], (-120, 410)); s.lab(-120, 410, 'vss', 'L'); s.wlab(-70, 330, 'vg5', 'L')
# bias diode and supply ports
pb = supply_mos('n', 'MBN', -600, 620, 0, 'ibn', 'ibn', '8u', '1u', 1, 8)
s.wire(pb['D'], (-580, 540), (-680, 540)); s.iopin(-680, 540, 'ibn', 'L')
s.wire(pb['G'], (-640, 620), (-640, 570), (-580, 570))
s.iopin(-900, 620, 'vdd', 'L'); s.iopin(-900, 660, 'vss', 'L')

# ------------------------------------------------------------------ CMFB, on the right
cx = 1700
yS, yl, yf, yk, yb = -520, -260, -160, 10, 120
ax = cx + 480                  # sense network: vop side left, von side right
for side in ('P', 'N'):
    X = (lambda x: x) if side == 'P' else (lambda x: 2 * ax - x)
    fl = 0 if side == 'P' else 1
    o = 'vop' if side == 'P' else 'von'
    c = s.cap('CCMP' if side == 'P' else 'CCMN', X(cx + 60), yS + 60, 0, fl, {'c0': o, 'c1': 'vcms'}, '20u', '20u')
    r = s.res('rhigh', 'RCP' if side == 'P' else 'RCN', X(cx + 260), yS + 60, 0, fl, {'P': o, 'M': 'vcms'}, '0.5u', '150u')
    s.wire((X(cx - 20), yS), (X(cx + 60), yS), (X(cx + 260), yS))
    s.wire((X(cx + 60), yS), c['c0']); s.wire((X(cx + 260), yS), r['P'])
    s.wire(c['c1'], (X(cx + 60), yS + 120)); s.wire(r['M'], (X(cx + 260), yS + 120))
    s.lab(X(cx - 20), yS, o, 'L' if side == 'P' else 'R')
s.wire((cx + 20, yS + 120), (cx + 60, yS + 120), (cx + 260, yS + 120), (ax, yS + 120), (2 * ax - cx - 260, yS + 120), (2 * ax - cx - 60, yS + 120))
s.wlab(ax, yS + 120, 'vcms', 'R')
# fast path
m11 = pair_mos('M11', cx + 120, yf, 0, 'dd', 'vcms', 'sa', '20u', '1u', 8, 1)
m12 = pair_mos('M12', cx + 460, yf, 1, 'cmfb_o', 'vocm', 'sb', '20u', '1u', 8, 1)
m15 = supply_mos('p', 'M15', cx + 120, yl, 0, 'dd', 'dd', '2u', '0.5u', 1, 2)
m14 = supply_mos('p', 'M14', cx + 460, yl, 1, 'cmfb_o', 'cmfb_o', '2u', '0.5u', 1, 1)
s.wire(m15['D'], (cx + 140, yl + 50), m11['D']); s.wire(m15['G'], (cx + 80, yl), (cx + 80, yl + 50), (cx + 140, yl + 50))
s.wire(m14['D'], (cx + 440, yl + 50), m12['D']); s.wire(m14['G'], (cx + 500, yl), (cx + 500, yl + 50), (cx + 440, yl + 50))
s.wlab(cx + 140, yl + 50, 'dd', 'R'); s.wlab(cx + 440, yl + 50, 'cmfb_o', 'L')
s.wire((cx + 20, yS + 120), (cx + 20, yf), (cx + 20, yb))
s.wire((cx + 20, yf), m11['G'])
s.wire(m12['G'], (cx + 520, yf)); s.iopin(cx + 520, yf, 'vocm', 'R')
rdg = s.res('rppd', 'RDG', cx + 290, yf + 70, 3, 0, {'P': 'sa', 'M': 'sb'}, '1u', '30u')
m13a = supply_mos('n', 'M13A', cx + 120, yk, 0, 'sa', 'ibn', '8u', '1u', 1, 2)
m13b = supply_mos('n', 'M13B', cx + 460, yk, 1, 'sb', 'ibn', '8u', '1u', 1, 2)
s.wire(m11['S'], (cx + 140, yf + 70), m13a['D']); s.wire((cx + 140, yf + 70), rdg['P'])
s.wire(m12['S'], (cx + 440, yf + 70), m13b['D']); s.wire((cx + 440, yf + 70), rdg['M'])
s.wlab(cx + 140, yf + 70, 'sa', 'L'); s.wlab(cx + 440, yf + 70, 'sb', 'R')
s.lab(*m13a['G'], 'ibn', 'L'); s.lab(*m13b['G'], 'ibn', 'R')
# slow path
sx = cx + 760
rlp = s.res('rhigh', 'RLP', sx - 140, yb, 3, 0, {'P': 'vcms', 'M': 'vcmsl'}, '0.5u', '150u')
clp = s.cap('CLP', sx - 40, yb + 60, 0, 1, {'c0': 'vcmsl', 'c1': 'vss'}, '50u', '50u')
s.wire((cx + 20, yb), rlp['P']); s.wire(rlp['M'], (sx - 40, yb), clp['c0'])
s.wire(clp['c1'], (sx - 40, yb + 110)); s.lab(sx - 40, yb + 110, 'vss', 'R')
m21 = pair_mos('M21', sx + 20, yf, 0, 'so', 'vcmsl', 'sc', '20u', '1u', 8, 1)
m22 = pair_mos('M22', sx + 260, yf, 1, 'sd', 'vocm', 'sc', '20u', '1u', 8, 1)
s.wire((sx - 40, yb), (sx - 40, yf), m21['G']); s.wlab(sx - 40, yb - 40, 'vcmsl', 'R')
s.lab(*m22['G'], 'vocm', 'R')
m24 = supply_mos('p', 'M24', sx + 60, yl, 1, 'so', 'sd', '2u', '0.5u', 1, 1)
m25 = supply_mos('p', 'M25', sx + 220, yl, 0, 'sd', 'sd', '2u', '0.5u', 1, 1)
s.wire(m24['D'], (sx + 40, yl + 50), m21['D']); s.wire(m25['D'], (sx + 240, yl + 50), m22['D'])
s.wire(m24['G'], (sx + 140, yl), m25['G']); s.wire((sx + 140, yl), (sx + 140, yl + 50), (sx + 240, yl + 50))
s.wlab(sx + 240, yl + 50, 'sd', 'R')
m23 = supply_mos('n', 'M23', sx + 120, yf + 100, 0, 'sc', 'ibn', '8u', '1u', 1, 2)
s.wire(m21['S'], (sx + 40, yf + 70), m23['D'], (sx + 240, yf + 70), m22['S'])
s.lab(*m23['G'], 'ibn', 'L'); s.wlab(sx + 200, yf + 70, 'sc', 'L')
xm26 = cx + 620
m26 = supply_mos('p', 'M26', xm26 + 20, yl, 1, 'cmfb_o', 'so', '2u', '0.5u', 1, 4)
s.wire(m26['G'], (xm26 + 60, yl), (xm26 + 60, yl + 50), (sx + 40, yl + 50))
s.wlab(sx + 40, yl + 50, 'so', 'L')
s.wire(m26['D'], (xm26, yl + 50), (cx + 500, yl + 50))
s.wire((xm26, yl + 50), (xm26, yf + 40)); s.iopin(xm26, yf + 40, 'cmfb_o', 'R')
# actuator
ac = cx + 1350
m6cp = supply_mos('p', 'M6CP', ac - 60, yS + 20, 1, 'vop', 'cmfb_i', '2u', '0.5u', 1, 3)
m6cn = supply_mos('p', 'M6CN', ac + 60, yS + 20, 0, 'von', 'cmfb_i', '2u', '0.5u', 1, 3)
s.wire(m6cp['G'], (ac, yS + 20), m6cn['G']); s.wire((ac, yS + 20), (ac, yS + 110)); s.iopin(ac, yS + 110, 'cmfb_i', 'R')
s.wire(m6cp['D'], (ac - 80, yS + 80)); s.lab(ac - 80, yS + 80, 'vop', 'L')
s.wire(m6cn['D'], (ac + 80, yS + 80)); s.lab(ac + 80, yS + 80, 'von', 'R')

# ------------------------------------------------------------------ reasons for the sizes (from the redesign)
note(-1290, -700, 'giasdc_ota: fully differential two-stage Miller OTA. P half (vip, o1n, vop) on the left, N half (vin, o1p, von) its mirror image; CMFB on the right', 90)
note(-500, 600, 'bias: ibn takes 64 uA from giasdc_bias (8 units), so its pole lies near 80 MHz, above the band')
note(110, 150, 'tail: 12 units of 8/1 um (the reference\'s unit), 96 uA; wide so vdss is about 0.12 V at ss')
note(-1110, 100, 'input pair: 80/2 um in four 20 um fingers (wide fingers lower Vth: more tail headroom), weak inversion')
note(-330, -640, 'loads: CM-diode loads, gates on vcm1 (average of o1n, o1p): the first stage holds its own CM; 8 fingers of 3.5 um', 60)
note(-300, -385, 'averaging resistors (rhigh, about 800 kohm each: little DM load) and their HF bypass', 48)
note(-1110, -150, 'start-up: a permanent sink of well under 1 uA on each first-stage output (turns M6 on from rest)', 48)
note(-330, -160, 'cross-coupled pair: about 17 uS of negative DM conductance, half the first stage\'s output conductance (gain)', 56)
note(-1130, -505, 'second stage: M6 a mirror of the loads (5x, same L and finger), about 245 uA', 44)
note(-1120, -50, 'sinks: L = 2 um for output resistance, gates on nbf (feed-forward)', 44)
note(-1130, -330, 'Miller compensation with nulling resistor', 48)
note(110, 320, 'feed-forward: M5 a replica of M6 (1/3.33) on vcm1 behind a low-pass, into the diode M8 (1/3.33 of M7)', 48)
note(ac - 200, yS + 140, 'CMFB actuator: a PMOS source on each output from the cmfb_o diode (ratio 3)', 48)
note(cx + 300, yS - 60, 'CM sense', 48)
note(cx + 40, yb + 30, 'fast path: degenerated pair, cmfb_o diode on the vocm side', 34)
note(sx + 350, yl - 20, 'slow path: 100 kHz low-pass, five-transistor amplifier, M26 into the cmfb_o diode (DC gain)', 40)

if __name__ == '__main__':
    s.write(sys.argv[1])
    probs, cross = s.check()
    for p in probs: print('PROBLEM', p)
    for c in cross: print('cross', c)
