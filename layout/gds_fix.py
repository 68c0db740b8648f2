# Poly resistor markers for Magic's GDS

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# the kit's rhigh PCell draws nSD and EXTBlock 0.18 um beyond the resistor's poly
MARGIN_UM = 0.18


def layer(layout, pair):
    return layout.layer(db.LayerInfo(*pair))


def resistor_poly(layout, cell):
    """Merged poly of the resistor body and its contact heads in this cell alone."""
    body = db.Region(cell.shapes(layer(layout, POLYRES)))
    heads = db.Region(cell.shapes(layer(layout, GATPOLY))).interacting(body)
    return (body + heads).merged()


def mark(layout, cell, with_nsd):
    poly = resistor_poly(layout, cell)
    if poly.is_empty():
        return 0
    grown = poly.sized(round(MARGIN_UM / layout.dbu))
    salblock = db.Region(cell.shapes(layer(layout, SALBLOCK))).interacting(poly)
    extblock = (grown + salblock).merged()
    cell.shapes(layer(layout, EXTBLOCK)).insert(extblock)
    if with_nsd:
        cell.shapes(layer(layout, NSD)).insert(grown)
    return poly.count()


def main(argv):
    if len(argv) != 3:
        print("usage: gds_fix.py IN.gds OUT.gds")
        print("Adds EXTBlock to every cell named rhigh_* or rppd_*, and nSD to rhigh_*.")
        return 2
    source, target = argv[1], argv[2]

    layout = db.Layout()
    layout.read(source)
    print(f"gds_fix: read {source}")

    # Magic's generator names each resistor cell after its device, so the
    # resistors are found cell by cell wherever they sit in the hierarchy.
    marked = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh_"):
            count = mark(layout, cell, with_nsd=True)
        elif cell.name.startswith("rppd_"):
            count = mark(layout, cell, with_nsd=False)
        else:
            continue
        if count == 0:
            print(f"gds_fix: {cell.name} holds no resistor poly")
            return 1
        print(f"gds_fix: marked {count} resistor bodies in {cell.name}")
        marked += 1

    if marked == 0:
        print("gds_fix: no rhigh or rppd cell found, layout written unchanged")
    layout.write(target)
    print(f"gds_fix: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
