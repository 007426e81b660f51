"""Resistor implant layers for filter_core.gds

Magic writes the kit's rppd and rhigh cells without EXTBlock (111/0), and rhigh without
nSD (7/0). This adds both in each resistor cell as the kit's PCells draw them: over the
resistor's whole poly grown by 0.18 um. Run with $PYTHON_EXE (klayout module):
    python res_layers.py build/layout/filter_core.gds
"""

import sys

import klayout.db as db


def main(path):
    ly = db.Layout()
    ly.read(path)
    poly = ly.layer(5, 0)
    polyres = ly.layer(128, 0)
    extblock = ly.layer(111, 0)
    nsd = ly.layer(7, 0)
    grow = int(round(0.18 / ly.dbu))
    done = 0
    for cell in ly.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region(cell.begin_shapes_rec(polyres))
        res = db.Region(cell.begin_shapes_rec(poly)).interacting(body) + body
        cover = res.merged().sized(grow)
        cell.shapes(extblock).insert(cover)
        if kind == "rhigh":
            cell.shapes(nsd).insert(cover)
        done += 1
    ly.write(path)
    print(f"res_layers: EXTBlock in {done} resistor cells of {path}")


if __name__ == "__main__":
    main(sys.argv[1])
