#!/usr/bin/env python3
"""symmetry: the command bench of the drawn core's mirror symmetry, wires included.

Reads the capacitors of an extracted netlist of giasdc_ota (signoff gives it in
$SIGNOFF_NETLIST; Magic's wiring capacitance, lines "Cname a b value") and the twin map
that layout/giasdc_ota.tcl writes beside its GDS (build/layout/giasdc_ota.twins: one pair
of nets a line, the P half's net first; every net not listed is common to both halves and
is its own twin). The capacitances between two nets are summed (the pieces NET__k of an
extraction with resistance count as NET). Each pair {a, b} is set against its mirror
{twin(a), twin(b)}; pairs that are their own mirror (both nets common, or a net against
its twin) are left out. Among the pairs where the larger of the two is over 0.3 fF,
prints:
  mirror_cap_err_pct   the largest |C - C_mirror| / max(C, C_mirror), in %; a pair whose
                       mirror has no capacitance counts as 100 %
  mirror_cap_pairs     the number of pairs compared
and, as words, the pair that sets the figure. A missing or empty netlist or twin file, a
capacitor or twin line that can't be read, no subcircuit of the cell, a twin net that the
netlist doesn't hold, or no capacitor at all prints "ERROR: ..." and exits 1.

usage: python3 benches/symmetry.py [NETLIST [TWINS]] [--cell giasdc_ota]
       (defaults: $SIGNOFF_NETLIST, build/layout/giasdc_ota.twins)
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TWINS = os.path.join(ROOT, "build", "layout", "giasdc_ota.twins")
THRESHOLD_F = 0.3e-15
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?")


class BenchError(RuntimeError):
    pass


def parse_value(text):
    """A SPICE number (6.2e-16, 0.62f, 1.5fF) as a float."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def base_net(name):
    """The net of a piece: NET__3, NET__label15xt60 (an extraction with resistance) is NET; names are
    compared in lower case, as SPICE does."""
    return re.sub(r"__.*$", "", name.lower())


def read_lines(path):
    if not path or not os.path.isfile(path):
        raise BenchError(f"no file {path!r}")
    with open(path) as f:
        text = f.read()
    if not text.strip():
        raise BenchError(f"{path} is empty")
    # join SPICE continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_caps(path, cell):
    """{frozenset({a, b}): farad} of the capacitors in the subcircuit cell, and its nets."""
    caps = {}
    nets = set()
    inside = False
    found = False
    for lineno, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        key = fields[0].lower()
        if key == ".subckt":
            if len(fields) < 2:
                raise BenchError(f"{path}:{lineno}: a .subckt line with no name")
            inside = fields[1].lower() == cell
            found = found or inside
            if inside:
                nets.update(base_net(n) for n in fields[2:] if "=" not in n)
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if key[0] == "x" or key[0] in "mrdq":
            # devices: their nets are the netlist's nets (a twin net with no wire at all)
            nets.update(base_net(n) for n in fields[1:] if "=" not in n)
            continue
        if key[0] != "c":
            continue
        if len(fields) < 4:
            raise BenchError(f"{path}:{lineno}: capacitor line can't be read: {line.strip()}")
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise BenchError(f"{path}:{lineno}: capacitor value can't be read: {line.strip()}")
        if value < 0 or value != value:
            raise BenchError(f"{path}:{lineno}: capacitor value {fields[3]} is not a capacitance")
        a, b = base_net(fields[1]), base_net(fields[2])
        nets.update((a, b))
        if a == b:
            continue
        pair = frozenset((a, b))
        caps[pair] = caps.get(pair, 0.0) + value
    if not found:
        raise BenchError(f"{path}: no subcircuit {cell}")
    if not caps:
        raise BenchError(f"{path}: no capacitor in {cell}")
    return caps, nets


def read_twins(path):
    """{net: twin} from lines 'a b' (both ways); '#' starts a comment."""
    twins = {}
    for lineno, line in enumerate(read_lines(path), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0].lower() == fields[1].lower():
            raise BenchError(f"{path}:{lineno}: a twin line is two different nets: {line!r}")
        a, b = (f.lower() for f in fields)
        for n in (a, b):
            if n in twins:
                raise BenchError(f"{path}:{lineno}: net {n} is in two twin pairs")
        twins[a] = b
        twins[b] = a
    if not twins:
        raise BenchError(f"{path}: no twin pair")
    return twins


def compare(caps, twins, threshold=THRESHOLD_F):
    """[(err_pct, pair, c, mirror_pair, c_mirror)] for each pair over the threshold, worst
    first; each pair and its mirror once."""
    out = []
    seen = set()
    for pair, c in caps.items():
        a, b = sorted(pair)
        mirror = frozenset((twins.get(a, a), twins.get(b, b)))
        if mirror == pair or pair in seen:
            continue
        seen.add(pair)
        seen.add(mirror)
        cm = caps.get(mirror, 0.0)
        big = max(c, cm)
        if big <= threshold:
            continue
        out.append((100.0 * abs(c - cm) / big, pair, c, mirror, cm))
    out.sort(key=lambda e: (-e[0], sorted(e[1])))
    return out


def name(pair, twins):
    """a-b with the P half's net (or the common one) first."""
    a, b = sorted(pair, key=lambda n: (n not in twins, n))
    return f"{a}-{b}"


def main(argv):
    cell = "giasdc_ota"
    args = []
    it = iter(argv)
    for arg in it:
        if arg == "--cell":
            cell = next(it, "").lower()
        else:
            args.append(arg)
    netlist = args[0] if args else os.environ.get("SIGNOFF_NETLIST", "")
    twin_file = args[1] if len(args) > 1 else TWINS
    try:
        if not netlist:
            raise BenchError("no netlist: give one or set SIGNOFF_NETLIST")
        twins = read_twins(twin_file)
        caps, nets = read_caps(netlist, cell)
        missing = sorted(n for n in twins if n not in nets)
        if missing:
            raise BenchError(f"twin nets not in the netlist: {' '.join(missing)} "
                             f"(is {twin_file} from this layout?)")
        rows = compare(caps, twins)
    except BenchError as e:
        print(f"ERROR: {e}")
        return 1
    worst = rows[0][0] if rows else 0.0
    print(f"mirror_cap_err_pct = {worst:.2f}")
    print(f"mirror_cap_pairs = {len(rows)}")
    for err, pair, c, mirror, cm in rows[:5]:
        print(f"  pair {name(pair, twins)} {c * 1e15:.3f} fF against {name(mirror, twins)} "
              f"{cm * 1e15:.3f} fF: {err:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
