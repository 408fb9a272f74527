import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

EXTBLOCK_OVER_PSD = 0.02  # um, as in the kit's own rhigh cell


# Magic writes rhigh (pSD under SalBlock) without nSD and EXTBlock, so both are added on its
# pSD outline.
def main(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    for cell in layout.each_cell():
        psd = db.Region(cell.shapes(layout.layer(*PSD)))
        salblock = db.Region(cell.shapes(layout.layer(*SALBLOCK)))
        if psd.is_empty() or salblock.is_empty():
            continue
        rhigh = psd.interacting(salblock)
        cell.shapes(layout.layer(*NSD)).insert(rhigh)
        grow = int(round(EXTBLOCK_OVER_PSD / layout.dbu))
        cell.shapes(layout.layer(*EXTBLOCK)).insert(rhigh.sized(grow))
    layout.write(path_out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
