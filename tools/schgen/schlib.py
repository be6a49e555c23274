"""Helper of the schematic generators gen_ota.py and gen_bias.py (tools/schgen/): writes xschem
schematics with wires (devices of the IHP SG13G2 kit's xschem library, labels, ports, texts) and
a subcircuit symbol, and checks the drawing's geometry before writing it: shorts and floating
pins, wires through devices or texts, texts on texts or devices, devices on devices; wire
crossings are listed for information. Not run by itself."""
import textwrap

CW = 0.60 * 52   # character width per unit of text scale (sans), xschem units
CH = 52          # text height per unit of scale
TIE = 6          # length of a bulk tie stub

def tf(rot, flip, x, y):
    if flip: x = -x
    for _ in range(rot % 4):
        x, y = -y, x
    return x, y

class Sch:
    def __init__(self):
        self.inst = []; self.wires = []; self.texts = []; self.boxes = []; self.tboxes = []
        self.pins = []   # (x, y, net or None, owner)
        self.nl = 0; self.np = 0
    # ---------- text boxes
    def _tbox(self, x0, y0, rot, flip, tx, ty, s, n, tflip=0, trot=0, owner='', lines=1):
        w = n * CW * s; h = CH * s * lines
        # box in symbol-local coordinates
        if trot == 0 and not tflip: bx = (tx, ty, tx + w, ty + h)
        elif trot == 0 and tflip: bx = (tx - w, ty, tx, ty + h)
        elif trot == 2 and tflip: bx = (tx, ty - h, tx + w, ty)
        elif trot == 2 and not tflip: bx = (tx - w, ty - h, tx, ty)
        else: raise ValueError
        pts = [tf(rot, flip, bx[0], bx[1]), tf(rot, flip, bx[2], bx[3])]
        xs = [p[0] + x0 for p in pts]; ys = [p[1] + y0 for p in pts]
        self.tboxes.append((min(xs), min(ys), max(xs), max(ys), owner))
    # ---------- devices
    def mos(self, kind, name, x, y, flip, nets, w, l, ng, m):
        """nets: dict D G S B. kind 'n' or 'p'."""
        sym = 'sg13g2_pr/sg13_lv_%smos.sym' % kind
        model = 'sg13_lv_%smos' % kind
        loc = {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)} if kind == 'n' else \
              {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)}
        self.inst.append('C {%s} %g %g 0 %d {name=%s l=%s w=%s ng=%d m=%d model=%s spiceprefix=X}'
                         % (sym, x, y, flip, name, l, w, ng, m, model))
        pins = {}
        for p, (px, py) in loc.items():
            X, Y = tf(0, flip, px, py); pins[p] = (x + X, y + Y)
            self.pins.append((x + X, y + Y, nets[p], name + '.' + p))
        bx = [tf(0, flip, -19, -29), tf(0, flip, 19, 29)]
        self.boxes.append((x + min(bx[0][0], bx[1][0]), y - 29, x + max(bx[0][0], bx[1][0]), y + 29, name))
        self._tbox(x, y, 0, flip, 5, -30, 0.2, len(name), tflip=1, owner=name + ':name')
        self._tbox(x, y, 0, flip, 30, 31.25, 0.2, len(model), tflip=1, trot=2, owner=name + ':model')
        for t, ty in (('m=%d' % m, 6.25), ('ng=%d' % ng, -2.5), ('l=' + l, -15), ('w=' + w, -26.25)):
            self._tbox(x, y, 0, flip, 31.25, ty, 0.2, len(t), owner=name + ':' + t)
        return pins
    def res(self, model, name, x, y, rot, flip, nets, w, l):
        val = rvalue(model, w, l)
        self.inst.append('C {sg13g2_pr/%s.sym} %g %g %d %d {name=%s w=%s l=%s model=%s body=vss spiceprefix=X b=0 m=1 value=%s}'
                         % (model, x, y, rot, flip, name, w, l, model, val))
        pins = {}
        for p, (px, py) in (('P', (0, -30)), ('M', (0, 30))):
            X, Y = tf(rot, flip, px, py); pins[p] = (x + X, y + Y); self.pins.append((x + X, y + Y, nets[p], name + '.' + p))
        b = [tf(rot, flip, -8, -29), tf(rot, flip, 8, 29)]
        self.boxes.append((x + min(b[0][0], b[1][0]), y + min(b[0][1], b[1][1]), x + max(b[0][0], b[1][0]), y + max(b[0][1], b[1][1]), name))
        for t, ty in (('w/l = %s / %s' % (w, l), -3.75), (model, -16.25), (name, -28.75), ('R=' + val, 30), ('b=0', 6.25), ('m=1', 16.25)):
            self._tbox(x, y, rot, flip, 15, ty, 0.2, len(t), owner=name + ':' + t)
        return pins
    def cap(self, name, x, y, rot, flip, nets, w, l):
        self.inst.append('C {sg13g2_pr/cap_cmim.sym} %g %g %d %d {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}'
                         % (x, y, rot, flip, name, w, l))
        pins = {}
        for p, (px, py) in (('c0', (0, -30)), ('c1', (0, 30))):
            X, Y = tf(rot, flip, px, py); pins[p] = (x + X, y + Y); self.pins.append((x + X, y + Y, nets[p], name + '.' + p))
        b = [tf(rot, flip, -12, -29), tf(rot, flip, 12, 29)]
        self.boxes.append((x + min(b[0][0], b[1][0]), y + min(b[0][1], b[1][1]), x + max(b[0][0], b[1][0]), y + max(b[0][1], b[1][1]), name))
        for t, ty in ((name, -28.75), ('%s / %s' % (w, l), 6.25), ('cap_cmim', -11.25), ('m=1', 16.25)):
            self._tbox(x, y, rot, flip, 15, ty, 0.2, len(t), owner=name + ':' + t)
        self._tbox(x, y, rot, flip, -7.5, 8.75, 0.2, 48, tflip=1, owner=name + ':C=')
        return pins
    # ---------- devices with their supply ties (drawing conventions of the generators)
    def supply_mos(self, kind, name, x, y, flip, d, g, size, lab_side=None):
        """MOS with source and bulk on the supply (vss for n, vdd for p): source stub with a label,
        bulk tied to it. size: (w, l, ng, m)."""
        sup = 'vss' if kind == 'n' else 'vdd'
        p = self.mos(kind, name, x, y, flip, {'D': d, 'G': g, 'S': sup, 'B': sup}, *size)
        sx, sy = p['S']; bx, by = p['B']
        dirn = 1 if kind == 'n' else -1
        dx = TIE if not flip else -TIE
        self.wire((sx, sy), (sx, sy + 20 * dirn))
        self.wire((bx, by), (bx + dx, by), (bx + dx, sy + 10 * dirn), (sx, sy + 10 * dirn))
        self.lab(sx, sy + 20 * dirn, sup, lab_side or ('L' if not flip else 'R'))
        return p
    def pair_mos(self, name, x, y, flip, d, g, src, size):
        """NMOS of a differential pair: bulk on vss through a short tie and a label, source free."""
        p = self.mos('n', name, x, y, flip, {'D': d, 'G': g, 'S': src, 'B': 'vss'}, *size)
        bx, by = p['B']; dx = TIE if not flip else -TIE
        self.wire((bx, by), (bx + dx, by), (bx + dx, by + 45))
        self.lab(bx + dx, by + 45, 'vss', 'R' if not flip else 'L')
        return p
    def note(self, x, y, txt, width=52):
        """a reason beside a device group, wrapped to width characters"""
        self.text(x, y, '\n'.join(textwrap.wrap(txt, width)))
    # ---------- labels and pins
    def lab(self, x, y, net, side):
        """lab_pin at (x,y); side 'L': text to the left, 'R': to the right."""
        self.nl += 1; f = 0 if side == 'L' else 1
        self.inst.append('C {devices/lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, f, self.nl, net))
        self.pins.append((x, y, net, 'lab:' + net))
        self._tbox(x, y, 0, f, -7.5, -8.125, 0.33, len(net), tflip=1, owner='lab:' + net)
    def wlab(self, x, y, net, side='L'):
        """lab_wire on a wire point: text above, to the left or right."""
        self.nl += 1; f = 0 if side == 'L' else 1
        self.inst.append('C {devices/lab_wire.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, f, self.nl, net))
        self.pins.append((x, y, net, 'wlab:' + net))
        self._tbox(x, y, 0, f, -2.5, -1.25, 0.27, len(net), tflip=0, trot=2, owner='wlab:' + net)
    def iopin(self, x, y, net, side):
        """side 'R': arrow and text to the right of (x,y); 'L': to the left."""
        self.np += 1; f = 0 if side == 'R' else 1
        self.inst.append('C {devices/iopin.sym} %g %g 0 %d {name=p%d lab=%s}' % (x, y, f, self.np, net))
        self.pins.append((x, y, net, 'pin:' + net))
        self._tbox(x, y, 0, f, 3, -5, 0.33, len(net) + 1.5, owner='pin:' + net)
    def text(self, x, y, s, size=0.2):
        lines = s.split('\n')
        self.texts.append('T {%s} %g %g 0 0 %g %g {}' % (s, x, y, size, size))
        self.tboxes.append((x, y, x + max(len(t) for t in lines) * CW * size, y + CH * size * 1.25 * len(lines), 'text:' + lines[0][:20]))
    # ---------- wires
    def wire(self, *pts):
        for a, b in zip(pts, pts[1:]):
            self.wires.append((a[0], a[1], b[0], b[1]))
    # ---------- finish
    def _split(self):
        pts = set()
        for w in self.wires: pts.add((w[0], w[1])); pts.add((w[2], w[3]))
        for p in self.pins: pts.add((p[0], p[1]))
        out = []
        for (x1, y1, x2, y2) in self.wires:
            inner = []
            for (px, py) in pts:
                if (px, py) in ((x1, y1), (x2, y2)): continue
                if onseg(px, py, x1, y1, x2, y2):
                    inner.append((px, py))
            seq = [(x1, y1)] + sorted(inner, key=lambda p: (p[0] - x1) ** 2 + (p[1] - y1) ** 2) + [(x2, y2)]
            out += [(a[0], a[1], b[0], b[1]) for a, b in zip(seq, seq[1:])]
        self.wires = out
    def nets(self):
        """union-find over wire endpoints and pins; returns {point: netname} and a list of problems"""
        par = {}
        def f(a):
            par.setdefault(a, a)
            while par[a] != a:
                par[a] = par[par[a]]; a = par[a]
            return a
        def u(a, b): par[f(a)] = f(b)
        for (x1, y1, x2, y2) in self.wires: u((x1, y1), (x2, y2))
        groups = {}
        for (x, y, net, own) in self.pins:
            f((x, y))
        for (x, y, net, own) in self.pins:
            groups.setdefault(f((x, y)), []).append((net, own))
        probs = []
        name = {}
        for g, lst in groups.items():
            ns = set(n for n, o in lst if n)
            if len(ns) > 1: probs.append('short %s: %s' % (ns, lst))
            if len(lst) == 1 and lst[0][1].split(':')[0] not in ('pin', 'lab'):
                probs.append('floating pin %s' % (lst,))
            name[g] = ns.pop() if ns else None
        for (x1, y1, x2, y2) in self.wires:
            if f((x1, y1)) not in groups: probs.append('wire touching no pin %s' % ((x1, y1, x2, y2),))
        return {p: name.get(f(p)) for p in par}, probs, f
    def check(self):
        self._split()
        probs = []
        nm, p2, f = self.nets(); probs += p2
        # wire through device body
        for w in self.wires:
            for b in self.boxes:
                if seg_box(w, b): probs.append('wire %s crosses %s' % (w, b[4]))
        # text overlaps text, text overlaps device, wire crosses text
        tb = self.tboxes
        for i in range(len(tb)):
            for j in range(i + 1, len(tb)):
                if ov(tb[i], tb[j]) and tb[i][4].split(':')[0] != tb[j][4].split(':')[0]:
                    probs.append('text %s overlaps %s' % (tb[i][4], tb[j][4]))
            for b in self.boxes:
                if ov(tb[i], b) and not tb[i][4].startswith(b[4] + ':'):
                    probs.append('text %s on device %s' % (tb[i][4], b[4]))
            for w in self.wires:
                if seg_box(w, tb[i], shrink=1):
                    probs.append('wire %s through text %s' % (w, tb[i][4]))
        for i in range(len(self.boxes)):
            for j in range(i + 1, len(self.boxes)):
                if ov(self.boxes[i], self.boxes[j]): probs.append('device %s overlaps %s' % (self.boxes[i][4], self.boxes[j][4]))
        # crossing wires (not at endpoints) are reported for information
        cross = []
        W = self.wires
        for i in range(len(W)):
            for j in range(i + 1, len(W)):
                c = seg_cross(W[i], W[j])
                if c: cross.append((W[i], W[j]))
        return probs, cross
    def write(self, path):
        """write the .sch (wires split at every pin and wire end on them, each labelled with its net)"""
        self._split()
        nm, probs, f = self.nets()
        with open(path, 'w') as fh:
            fh.write('v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            for t in self.texts: fh.write(t + '\n')   # the title first: it names the generator
            for (x1, y1, x2, y2) in self.wires:
                fh.write('N %g %g %g %g {lab=%s}\n' % (x1, y1, x2, y2, nm.get((x1, y1)) or ''))
            for i in self.inst: fh.write(i + '\n')

def onseg(px, py, x1, y1, x2, y2):
    if min(x1, x2) - 1e-9 <= px <= max(x1, x2) + 1e-9 and min(y1, y2) - 1e-9 <= py <= max(y1, y2) + 1e-9:
        return abs((x2 - x1) * (py - y1) - (y2 - y1) * (px - x1)) < 1e-6
    return False

def ov(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]

def seg_box(w, b, shrink=0):
    x1, y1, x2, y2 = w
    bx0, by0, bx1, by1 = b[0] + shrink, b[1] + shrink, b[2] - shrink, b[3] - shrink
    # Liang-Barsky, open box
    dx, dy = x2 - x1, y2 - y1
    t0, t1 = 0.0, 1.0
    for p, q in ((-dx, x1 - bx0), (dx, bx1 - x1), (-dy, y1 - by0), (dy, by1 - y1)):
        if p == 0:
            if q <= 0: return False
        else:
            r = q / p
            if p < 0: t0 = max(t0, r)
            else: t1 = min(t1, r)
    return t1 - t0 > 1e-6

def seg_cross(a, b):
    def o(p, q, r): return (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
    p1, p2, p3, p4 = (a[0], a[1]), (a[2], a[3]), (b[0], b[1]), (b[2], b[3])
    d1, d2, d3, d4 = o(p3, p4, p1), o(p3, p4, p2), o(p1, p2, p3), o(p1, p2, p4)
    return d1 * d2 < 0 and d3 * d4 < 0

def si(v):
    return float(v.replace('u', 'e-6'))

def rvalue(model, w, l):
    """the kit symbol's own formula (b = 0, m = 1), shown as R= (xschem 3.4.7 does not evaluate expr_eng)"""
    W, L = si(w), si(l)
    r = 70.0e-6 / W + 260.0 * L / (W + 6.0e-9) if model == 'rppd' else 1.6e-4 / W + 1360.0 * L / (W - 0.04e-6)
    for div, suf in ((1e6, 'M'), (1e3, 'k'), (1, '')):
        if r >= div:
            return ('%.3g' % (r / div)) + suf


def write_sym(path, ports):
    """a subcircuit symbol: a box with the ports on its left side, in the order given (the
    subcircuit's port order, sim_pinnumber 1, 2, ...)"""
    h = 20 * len(ports)
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
           'K {type=subcircuit', 'format="@name @pinlist @symname"', 'template="name=x1"', '}',
           'V {}', 'S {}', 'E {}',
           'L 4 -80 -20 80 -20 {}', 'L 4 -80 %g 80 %g {}' % (h, h),
           'L 4 -80 -20 -80 %g {}' % h, 'L 4 80 -20 80 %g {}' % h]
    for i, p in enumerate(ports):
        y = 20 * i
        out += ['B 5 -102.5 %g -97.5 %g {name=%s dir=inout sim_pinnumber=%d}' % (y - 2.5, y + 2.5, p, i + 1),
                'L 4 -100 %g -80 %g {}' % (y, y), 'T {%s} -75 %g 0 0 0.2 0.2 {}' % (p, y - 6)]
    out += ['T {@symname} -60 %g 0 0 0.25 0.25 {}' % (h + 10), 'T {@name} -60 -40 0 0 0.25 0.25 {}']
    with open(path, 'w') as fh:
        fh.write('\n'.join(out) + '\n')


def run(sheet, ports, argv, usage):
    """command line of a generator: OUT.sch [OUT.sym]; prints the drawing's problems and crossings,
    writes nothing and exits 1 when there is a problem"""
    if len(argv) not in (2, 3) or not argv[1].endswith('.sch') or (len(argv) == 3 and not argv[2].endswith('.sym')):
        raise SystemExit(usage)
    probs, cross = sheet.check()
    for p in probs: print('PROBLEM', p)
    for c in cross: print('cross', c)
    if probs:
        raise SystemExit('%d problems: nothing written' % len(probs))
    sheet.write(argv[1]); print('wrote', argv[1])
    if len(argv) == 3:
        write_sym(argv[2], ports); print('wrote', argv[2])
