"""Merge the parallel unit transistors of an extracted netlist into one instance with m.

Magic extracts every finger and every unit of giasdc_ota as its own transistor (221 of
them, where the schematic has 33 instances with ng and m). ngspice then evaluates the PSP
model once a unit, which made the stage's transients about four times slower than on the
schematic. Units in parallel see the same four voltages, so one instance with m = N and the
units' mean junction areas and perimeters carries the same currents and charges:

    I_total = N * I_unit(V),  Q_junction(node) = sum over units of area_i * q_A(V) + perim_i * q_P(V)
                                               = N * (mean area * q_A(V) + mean perim * q_P(V))

The script:
  - groups the MOS lines of each subcircuit by (model, gate, bulk, the unordered pair
    drain/source, w, l and every other parameter but the four junction ones) and writes one
    line per group with m = the number of units, drain and source in a fixed order, and ad,
    as, pd, ps the means of each unit's area and perimeter on that drain and that source
    (a unit drawn with drain and source the other way round adds its as to the drain's
    sum);
  - drops a transistor whose four terminals are one net (a dummy tied to a rail): it has no
    voltage across it, so it carries no current and no charge changes;
  - leaves every other line (resistors, capacitors, the wiring capacitance) as it is.
It fails on a MOS line that it can't read and on an existing m other than 1.

usage: python3 layout/merge_units.py IN.spice OUT.spice
"""
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")


def parse_value(text):
    """A SPICE number with a scale suffix (0.68p, 4.68u, 1.16322m) as a float."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def parse_mos(line):
    """Split 'Xn d g s b model k=v ...' into terminals, model and an ordered dict of params."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ValueError(f"unread MOS parameter {item!r} in: {line}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    return fields[0], fields[1:5], fields[5], params


def merge_block(lines):
    """Merge the MOS lines of one subcircuit body; return the new body lines."""
    groups = {}
    order = []
    out = []
    for line in lines:
        mos = parse_mos(line) if line[:1] in "Xx" else None
        if mos is None:
            out.append(line)
            continue
        name, (d, g, s, b), model, params = mos
        if params.get("m", "1") not in ("1", "1.0"):
            raise ValueError(f"m already set in: {line}")
        if d == g == s == b:
            continue
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION + ("m",)))
        n1, n2 = sorted((d, s))
        key = (model, g, b, n1, n2, rest)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "a1": 0.0, "p1": 0.0, "a2": 0.0, "p2": 0.0,
                           "params": params}
            order.append(key)
            out.append(key)
        grp = groups[key]
        ad, as_, pd, ps = (parse_value(params.get(k, "0")) for k in JUNCTION)
        grp["count"] += 1
        if d == n1:
            grp["a1"] += ad; grp["p1"] += pd; grp["a2"] += as_; grp["p2"] += ps
        else:
            grp["a1"] += as_; grp["p1"] += ps; grp["a2"] += ad; grp["p2"] += pd
    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, g, b, n1, n2, rest = item
        grp = groups[item]
        n = grp["count"]
        extra = " ".join(f"{k}={v}" for k, v in rest)
        result.append(
            f"{grp['name']} {n1} {g} {n2} {b} {model} "
            f"ad={grp['a1'] / n:.6g} pd={grp['p1'] / n:.6g} "
            f"as={grp['a2'] / n:.6g} ps={grp['p2'] / n:.6g} {extra} m={n}\n")
    return result


def merge(text):
    """Merge every subcircuit of a netlist (continuation lines are joined first)."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines(keepends=True)
    result, body, inside = [], [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside, body = True, []
            result.append(line)
        elif low.startswith(".ends"):
            result.extend(merge_block(body))
            result.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            result.append(line)
    if inside:
        raise ValueError("a .subckt has no .ends")
    return "".join(result)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    with open(argv[1]) as src:
        text = src.read()
    merged = merge(text)
    with open(argv[2], "w") as dst:
        dst.write("* merge_units.py: parallel unit transistors of " + argv[1]
                  + " merged into m (generated, do not edit)\n")
        dst.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
