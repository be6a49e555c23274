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
    (draw a wider gap between the two).
usage: $PYTHON_EXE layout/extblock.py FILE.gds   (rewrites FILE.gds in place)
"""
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
    ly.write(path)
    print("extblock.py: %d EXTBlock shapes over %d resistor poly shapes, %d nSD shapes over"
          " %d rhigh bodies in %s" % (ext.count(), res.count(), nsd.count(), rhigh.count(), path))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.stderr.write(__doc__)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
