# ----------------------------------------------------------------------------------------------
# extblock.py: EXTBlock over the rppd resistors of a GDS
# ----------------------------------------------------------------------------------------------
# Python, not Tcl: KLayout's GDS reader and writer are a Python module (the kit's $PYTHON_EXE).
# Magic writes rppd without EXTBlock (111/0), so LVS finds no resistor: the layer goes over pSD.
# Usage: extblock.py GDS

import sys

import klayout.db as db

PSD = db.LayerInfo(14, 0)
EXTBLOCK = db.LayerInfo(111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(PSD)
    block = layout.layer(EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            sys.exit(f"extblock.py: {path}: rppd cell {cell.name} has no pSD")
        for shape in cell.shapes(psd).each():
            cell.shapes(block).insert(shape.polygon)
        count += 1
    layout.write(path)
    print(f"extblock: {count} rppd cells in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
