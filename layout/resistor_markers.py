import sys

import klayout.db as db

PSD = (14, 0)
SALICIDE_BLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: resistor_markers.py IN.gds OUT.gds")
    layout = db.Layout()
    try:
        layout.read(arguments[0])
    except RuntimeError as error:
        sys.exit(f"resistor_markers: {error}")
    layer = {pair: layout.layer(*pair) for pair in (PSD, SALICIDE_BLOCK, NSD, EXTBLOCK)}

    # Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, which the kit's decks need
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        implant = db.Region(cell.shapes(layer[PSD]))
        if implant.is_empty():
            sys.exit(f"resistor_markers: {cell.name} has no pSD")
        cell.shapes(layer[EXTBLOCK]).insert(implant + db.Region(cell.shapes(layer[SALICIDE_BLOCK])))
        if kind == "rhigh":
            cell.shapes(layer[NSD]).insert(implant)
        marked += 1
    if marked == 0:
        sys.exit("resistor_markers: no rppd or rhigh cell found")
    layout.write(arguments[1])
    print(f"resistor_markers: {marked} resistor cells marked")


if __name__ == "__main__":
    main(sys.argv[1:])
