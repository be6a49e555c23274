"""PNG of an xschem sheet, for the docs (docs/img/schematic_ota.png, schematic_bias.png).

xschem's --png needs a display, so the sheet is printed as SVG in batch (light colour scheme,
the sheet's own extent), its CSS classes are written out on each element (ImageMagick's own SVG
renderer does not read them), and ImageMagick turns it into an 8-bit PNG.

usage (from the project's root):
    python3 tools/schgen/sch_png.py xschem/giasdc_ota.sch docs/img/schematic_ota.png [WIDTH]
WIDTH is in pixels (3200 by default); the height follows the sheet.
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CW, CH = 0.60 * 52, 52   # text width and height per unit of scale, as in schlib


def extent(sch):
    """x1 y1 x2 y2 of wires, instances and texts, with a margin"""
    xs, ys = [], []
    text = open(sch).read()
    for m in re.finditer(r'^N (\S+) (\S+) (\S+) (\S+)', text, re.M):
        v = [float(g) for g in m.groups()]
        xs += [v[0], v[2]]; ys += [v[1], v[3]]
    for m in re.finditer(r'^C \{[^}]*\} (\S+) (\S+)', text, re.M):
        xs.append(float(m.group(1))); ys.append(float(m.group(2)))
    for m in re.finditer(r'^T \{(.*?)\} (\S+) (\S+) \S+ \S+ (\S+)', text, re.M | re.S):
        lines = m.group(1).split('\n'); s = float(m.group(4))
        x, y = float(m.group(2)), float(m.group(3))
        xs += [x, x + max(len(t) for t in lines) * CW * s]; ys += [y, y + CH * s * 1.25 * len(lines)]
    pad = 150   # instance texts reach past the instance's origin
    return min(xs) - pad, min(ys) - pad, max(xs) + pad, max(ys) + pad


def inline_styles(svg):
    styles = dict(re.findall(r'\.(l\d+)\{([^}]*)\}', svg))

    def attrs(body):
        kv = (p.split(':', 1) for p in body.split(';') if ':' in p)
        return ' '.join('%s="%s"' % (k.strip(), v.strip()) for k, v in kv)
    svg = re.sub(r'<style.*?</style>', '', svg, flags=re.S)
    svg = re.sub(r'class="(l\d+)"', lambda m: attrs(styles[m.group(1)]), svg)
    return svg.replace('<text ', '<text font-family="DejaVu Sans" ')


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit('usage: python3 sch_png.py CELL.sch OUT.png [WIDTH]')
    sch, png = os.path.abspath(argv[1]), os.path.abspath(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 3200
    x1, y1, x2, y2 = extent(sch)
    height = int(width * (y2 - y1) / (x2 - x1))
    pdk_root = os.environ.get('PDK_ROOT', '/opt/pdk')
    env = dict(os.environ, PDK='ihp-sg13g2', PDK_ROOT=pdk_root,
               XSCHEM_USER_LIBRARY_PATH=os.path.join(ROOT, 'xschem'))
    os.makedirs(os.path.join(env.get('HOME', '/tmp'), '.xschem'), exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        svg = os.path.join(tmp, 'sheet.svg')
        cmd = ['xschem', '-x', '-q', '--rcfile', os.path.join(pdk_root, 'ihp-sg13g2/libs.tech/xschem/xschemrc'),
               '--tcl', 'set undo_type memory; set dark_colorscheme 0',
               '--command', 'xschem print svg %s %d %d %g %g %g %g; xschem exit closewindow force'
               % (svg, width, height, x1, y1, x2, y2), sch]
        subprocess.run(cmd, env=env, check=True, capture_output=True)
        flat = os.path.join(tmp, 'flat.svg')
        with open(svg) as f, open(flat, 'w') as g:
            g.write(inline_styles(f.read()))
        subprocess.run(['magick', 'msvg:' + flat, '-trim', '-bordercolor', 'white', '-border', '20', '+repage',
                        '-depth', '8', '-colors', '64', 'PNG8:' + png], check=True)
    print('wrote', png)


if __name__ == '__main__':
    main(sys.argv)
