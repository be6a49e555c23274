"""Add EXTBlock (111/0) over the rppd and rhigh resistors, and nSD (7/0) over the rhigh
resistors, of a GDS written by Magic.

Magic's IHP SG13G2 GDS output leaves EXTBlock out of rppd and rhigh, and nSD out of rhigh,
which it writes like an rppd (PolyRes, pSD, SalBlock). The kit's PCells draw EXTBlock over
the whole resistor poly (body and heads) with the same 0.18 um margin as pSD (Rppd.d,
Rhi.e), and EXTBlock regions closer than 0.31 um merge (EXTB.b); rhigh also gets nSD
identical to its pSD (Rhi.b). This script draws that in the top cell:
  - EXTBlock: the body (PolyRes, 128/0) and the GatPoly (5/0) heads that touch it, grown
    by 0.18 um, gaps under 0.31 um closed;
  - nSD: a copy of each pSD (14/0) region that holds an rhigh, found as the PolyRes of the
    cells whose name has "rhigh" in it (the kit's generator names them so, and
    layout/giasdc_ota.tcl keeps the word). A pSD region that holds both an rhigh and
    another resistor cannot get an nSD identical to it: the script then stops with status 1
    (draw a wider gap between the two);
  - names on the resistor bodies: FILE.bodies (the layout script writes it beside the GDS:
    "name x y" a line, the middle of a segment's body) gives a text on PolyRes (128/0) at
    each point, which Magic's GDS reader takes as a label of the body (Magic extracts a body
    as a node of its own, with wiring capacitance); a point on no body stops the script.
usage: $PYTHON_EXE layout/extblock.py FILE.gds   (rewrites FILE.gds in place)
"""
import os
import sys

import klayout.db as db


def region_of_cells(ly, top, layer, word):
    """The shapes of layer, flattened into the top cell, held by cells whose name has word."""
    reg = db.Region()
    it = top.begin_shapes_rec(layer)
    while not it.at_end():
        shape = it.shape()
        if word in it.cell().name and (shape.is_polygon() or shape.is_box() or shape.is_path()):
            reg.insert(shape.polygon.transformed(it.trans()))
        it.next()
    return reg.merged()


def main(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    dbu = ly.dbu
    poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0)))
    polyres = db.Region(top.begin_shapes_rec(ly.layer(128, 0)))
    if polyres.is_empty():
        print("extblock.py: no PolyRes (128/0) in %s: nothing to add" % path)
        return 0
    # Magic writes the body as PolyRes alone and the heads as GatPoly
    res = (poly.merged().interacting(polyres) + polyres).merged()
    ext = res.sized(int(round(0.18 / dbu)))
    close = int(round(0.155 / dbu))
    ext = ext.sized(close).sized(-close).merged()
    top.shapes(ly.layer(111, 0)).insert(ext)

    # rhigh: nSD identical to the pSD regions that hold its bodies
    rhigh = region_of_cells(ly, top, ly.layer(128, 0), "rhigh")
    nsd = db.Region()
    if not rhigh.is_empty():
        psd = db.Region(top.begin_shapes_rec(ly.layer(14, 0))).merged()
        nsd = psd.interacting(rhigh)
        other = polyres.merged() - rhigh
        mixed = nsd.interacting(other)
        if not mixed.is_empty():
            sys.stderr.write("extblock.py: %d pSD region(s) hold an rhigh and another resistor,"
                             " within %s: nSD cannot equal pSD there\n"
                             % (mixed.count(), mixed.bbox().to_dtype(dbu)))
            return 1
        loose = rhigh - nsd
        if not loose.is_empty():
            sys.stderr.write("extblock.py: rhigh body outside pSD at %s\n"
                             % loose.bbox().to_dtype(dbu))
            return 1
        top.shapes(ly.layer(7, 0)).insert(nsd)
    # the resistor bodies' names, on PolyRes at the middles the layout script wrote
    nbody = 0
    bodies = os.path.splitext(path)[0] + ".bodies"
    if os.path.exists(bodies):
        with open(bodies) as f:
            for lineno, line in enumerate(f, 1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    name, x, y = fields[0], float(fields[1]), float(fields[2])
                except (IndexError, ValueError):
                    sys.stderr.write("extblock.py: %s:%d can't be read: %s" % (bodies, lineno, line))
                    return 1
                pt = db.Point(int(round(x / dbu)), int(round(y / dbu)))
                if not polyres.merged().interacting(db.Region(db.Box(pt, pt).enlarged(1, 1))).count():
                    sys.stderr.write("extblock.py: %s:%d: no resistor body at (%g, %g)\n"
                                     % (bodies, lineno, x, y))
                    return 1
                top.shapes(ly.layer(128, 0)).insert(db.Text(name, db.Trans(pt)))
                nbody += 1
    ly.write(path)
    print("extblock.py: %d resistor bodies named" % nbody)
    print("extblock.py: %d EXTBlock shapes over %d resistor poly shapes, %d nSD shapes over"
          " %d rhigh bodies in %s" % (ext.count(), res.count(), nsd.count(), rhigh.count(), path))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.stderr.write(__doc__)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
