"""rhigh markers for Magic's GDS"""

import sys

import klayout.db as db

PSD, SALBLOCK, POLYRES = (14, 0), (28, 0), (128, 0)
NSD, EXTBLOCK = (7, 0), (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    index = {pair: layout.layer(*pair) for pair in (PSD, SALBLOCK, POLYRES, NSD, EXTBLOCK)}
    marked = 0

    # give each rhigh body the nSD and EXTBlock of its pSD outline; an rppd body
    # would match as well, and this block has none
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(index[POLYRES])) & db.Region(cell.shapes(index[SALBLOCK]))
        if bodies.is_empty():
            continue
        outline = db.Region(cell.shapes(index[PSD])).interacting(bodies)
        cell.shapes(index[NSD]).insert(outline)
        cell.shapes(index[EXTBLOCK]).insert(outline)
        marked += outline.count()

    if not marked:
        sys.exit(f"rhigh_marks: no rhigh body in {path}")
    layout.write(path)
    print(f"rhigh_marks: {marked} resistor outlines marked in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
