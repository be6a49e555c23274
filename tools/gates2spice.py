#!/usr/bin/env python3
"""Gate netlist (structural Verilog on the kit's standard cells) to a SPICE subcircuit.

Reads the flow's final netlist (OpenROAD write_verilog: one module, cell instances with
named pin connections) and writes one .subckt whose ports are the module's ports in the
order given by --ports, then the supplies vdd and vss. Each instance becomes
    X<instance> <nets in the order of the cell's .subckt ports> <cell>
with the cell's VDD and VSS pins on vdd and vss. The cells' port orders are read from the
kit's transistor netlists (--cells); their definitions are not copied: the simulator
(signoff) supplies the kit's cells by name. Cells whose .subckt holds no device (the
kit's sg13g2_fill_1 and sg13g2_fill_2) are dropped and listed in the header. An
unconnected output pin gets a net of its own (nc_<instance>_<pin>); an input pin left
out, a constant, or an assign between two ports is an error.

    python3 tools/gates2spice.py --cells $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
        --top giasdc_cfg -o build/flow/giasdc_cfg.spice build/flow/giasdc_cfg.v
"""
import argparse
import re
import sys
from collections import Counter

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


def read_cells(path):
    """{cell: (ports, devices)} from a SPICE library: port order and device count."""
    cells, name = {}, None
    with open(path) as f:
        for raw in f:
            line = raw.strip()
            low = line.lower()
            if low.startswith(".subckt"):
                words = line.split()
                name, ports = words[1], [w for w in words[2:] if "=" not in w]
                cells[name] = (ports, 0)
            elif low.startswith(".ends"):
                name = None
            elif name and line and line[0].upper() in "XMDRCQ" and not line.startswith("*"):
                ports, n = cells[name]
                cells[name] = (ports, n + 1)
    return cells


def transistors(path):
    """{cell: MOS count} (sg13_lv_nmos, sg13_lv_pmos and other *mos* instances)."""
    counts, name = {}, None
    with open(path) as f:
        for raw in f:
            words = raw.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                counts[name] = 0
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "XxMm" and any("mos" in w.lower() for w in words[1:]):
                counts[name] += 1
    return counts


def spice_name(net):
    """A SPICE-safe net or instance name: escaped Verilog names lose their backslash, and
    brackets, $ and dots become underscores."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\").replace("]", ""))


def parse_verilog(text, top):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    # escaped identifiers: \name ends at white space
    esc = {}

    def hide(m):
        key = f"__esc{len(esc)}__"
        esc[key] = m.group(1)
        return key + " "
    text = re.sub(r"\\(\S+)\s", hide, text)
    unhide = lambda s: esc.get(s, s)

    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m or m.group(1) != top:
        sys.exit(f"gates2spice: module {top} not found")
    ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
    body = m.group(3)
    directions = {}
    instances, assigns = [], []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        head = stmt.split()[0]
        if head in ("input", "output", "inout"):
            if "[" in stmt:
                sys.exit(f"gates2spice: bus port not handled: {stmt}")
            for p in stmt.split()[1:]:
                directions[p.strip(",")] = head
        elif head in ("wire", "supply0", "supply1", "tri"):
            continue
        elif head == "assign":
            a = re.match(r"assign (\S+) = (\S+)$", stmt)
            if not a:
                sys.exit(f"gates2spice: assign not handled: {stmt}")
            assigns.append((unhide(a.group(1)), unhide(a.group(2))))
        else:
            im = re.match(r"(\w+) (\S+) \((.*)\)$", stmt)
            if not im:
                sys.exit(f"gates2spice: statement not understood: {stmt}")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", im.group(3)):
                pins[pin] = unhide(net) if net else None
            instances.append((im.group(1), unhide(im.group(2)), pins))
    return ports, directions, instances, assigns


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("--cells", required=True, help="the kit's standard-cell SPICE library")
    ap.add_argument("--top", required=True)
    ap.add_argument("--ports", default="clk rst_n sdi sdo le bw10 cal",
                    help="subcircuit port order (signal ports; vdd vss follow)")
    ap.add_argument("-o", "--output", required=True)
    args = ap.parse_args()

    cells = read_cells(args.cells)
    mos = transistors(args.cells)
    with open(args.netlist) as f:
        ports, directions, instances, assigns = parse_verilog(f.read(), args.top)
    order = args.ports.split()
    if sorted(order) != sorted(ports):
        sys.exit(f"gates2spice: --ports {order} are not the module's ports {ports}")

    # assign a = b: a is an inner net, renamed to b; anything else is refused
    alias = {}
    for lhs, rhs in assigns:
        if lhs in ports or re.match(r"\d+'", rhs):
            sys.exit(f"gates2spice: assign {lhs} = {rhs} not handled (port or constant)")
        alias[lhs] = rhs

    seen = {}  # SPICE name -> Verilog name, to refuse two nets that map to one name

    def net_of(n):
        while n in alias:
            n = alias[n]
        if re.match(r"\d+'", n):
            sys.exit(f"gates2spice: constant {n} not handled (the flow ties with tie cells)")
        s = n if n in ports else spice_name(n)
        if seen.setdefault(s.lower(), n) != n:
            sys.exit(f"gates2spice: nets {seen[s.lower()]} and {n} both become {s}")
        return s

    lines, dropped, used = [], Counter(), Counter()
    total_mos = 0
    for cell, inst, pins in instances:
        if cell not in cells:
            sys.exit(f"gates2spice: cell {cell} ({inst}) is not in {args.cells}")
        cports, ndev = cells[cell]
        if ndev == 0:
            dropped[cell] += 1
            continue
        nets = []
        for p in cports:
            if p in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[p])
            elif pins.get(p):
                nets.append(net_of(pins[p]))
            elif p in pins:  # .PIN() left open: an output the design does not use
                nets.append(f"nc_{spice_name(inst)}_{p}")
            else:
                sys.exit(f"gates2spice: {inst} ({cell}) has no connection for pin {p}")
        extra = set(pins) - set(cports)
        if extra:
            sys.exit(f"gates2spice: {inst} ({cell}) pins {sorted(extra)} are not in the cell")
        lines.append(f"X{spice_name(inst)} {' '.join(nets)} {cell}")
        used[cell] += 1
        total_mos += mos.get(cell, 0)

    with open(args.output, "w") as f:
        f.write(f"* {args.top}: gate netlist on the IHP SG13G2 standard cells, for ngspice.\n")
        f.write(f"* Generated by tools/gates2spice.py from {args.netlist}; do not edit.\n")
        f.write("* The cells are instantiated by name; their transistor netlists are the kit's\n")
        f.write("* (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice), supplied by the simulator.\n")
        f.write(f"* {sum(used.values())} cells, {total_mos} transistors: "
                + ", ".join(f"{c} x{n}" for c, n in sorted(used.items())) + "\n")
        f.write("* Dropped (no devices in the kit's netlist): "
                + (", ".join(f"{c} x{n}" for c, n in sorted(dropped.items())) or "none") + "\n")
        f.write(f".subckt {args.top} {' '.join(order)} vdd vss\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {args.top}\n")
    print(f"gates2spice: {args.output}: {sum(used.values())} cells, {total_mos} transistors, "
          f"dropped {sum(dropped.values())}")


if __name__ == "__main__":
    main()
