# ------------------------------------------------------------------------
# add_extblock.py   EXTBlock over the rppd resistors of Magic's GDS
# ------------------------------------------------------------------------

import argparse

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# The kit's PCell puts EXTBlock 0.18 um around the resistor poly (Rppd.d).
# Gaps under the 0.31 um EXTBlock spacing are filled, as between the bars
# of one array.
ENCLOSURE = 0.18
MERGE = 0.16


def main():
    parser = argparse.ArgumentParser(description="Add EXTBlock over rppd resistors")
    parser.add_argument("raw", help="GDS written by Magic")
    parser.add_argument("output", help="GDS with EXTBlock added")
    parser.add_argument("--top", default="forvel_core")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.raw)
    if not layout.has_cell(args.top):
        raise SystemExit(f"{args.raw} has no cell {args.top}")
    enclosure, merge = round(ENCLOSURE / layout.dbu), round(MERGE / layout.dbu)
    layers = [layout.layer(*layer) for layer in (GATPOLY, POLYRES, EXTBLOCK)]

    def region(cell, layer):
        found = db.Region()
        found.insert(cell.begin_shapes_rec(layer))
        return found.merged()

    # Each cell gets what its own subtree needs beyond its children's, so
    # that every cell, read as a top cell, is complete.
    bodies = 0
    for index in layout.each_cell_bottom_up():
        cell = layout.cell(index)
        found = region(cell, layers[1])
        if found.is_empty():
            continue
        poly = (region(cell, layers[0]) + found).merged().interacting(found)
        block = poly.sized(enclosure).sized(merge).sized(-merge)
        cell.shapes(layers[2]).insert(block - region(cell, layers[2]))
        bodies = max(bodies, found.count())
    if not bodies:
        raise SystemExit(f"{args.raw} holds no rppd body ({POLYRES[0]}/{POLYRES[1]})")
    layout.write(args.output)
    print(f"{args.output}: EXTBlock over {bodies} rppd bodies")


if __name__ == "__main__":
    main()
