# Cases of audit/spacing.py, written as GDS files into the folder given:
#   $PYTHON_EXE tests/cases/spacing.py FOLDER

import sys
from pathlib import Path

import klayout.db as db

CUT = 0.17
LAYERS = {"licon": (66, 44), "mcon": (67, 44), "met1": (68, 20)}


# Two cut tiles side by side, SPACING apart, the left one at (x, y).
def pair(layer, x, y, spacing):
    return [(layer, x, y), (layer, x + CUT + spacing, y)]


# Each case: its tiles, in the order they are written.
CASES = {
    "licon_past": pair("licon", 0, 0, 0.185) + pair("mcon", 0, 1, 0.30),
    "licon_at": pair("licon", 0, 0, 0.19) + pair("mcon", 0, 1, 0.30),
    "mcon_past": pair("licon", 0, 0, 0.30) + pair("mcon", 0, 1, 0.205),
    "mcon_at": pair("licon", 0, 0, 0.30) + pair("mcon", 0, 1, 0.21),
    "licon_diagonal": [("licon", 0, 0), ("licon", 0.30, 0.30)] + pair("mcon", 0, 1, 0.30),
    "closer_first": pair("licon", 0, 0, 0.20) + pair("licon", 2, 0, 0.25)
        + pair("mcon", 0, 1, 0.22) + pair("mcon", 2, 1, 0.26),
    "closer_last": pair("licon", 0, 0, 0.25) + pair("licon", 2, 0, 0.20)
        + pair("mcon", 0, 1, 0.26) + pair("mcon", 2, 1, 0.22),
    "no_cuts": [("met1", 0, 0)],
}


def write(folder, name, tiles):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cuts")
    for layer, x, y in tiles:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x, y, x + CUT, y + CUT))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, tiles in CASES.items():
        write(folder, name, tiles)

    # A file cut off halfway through
    data = (folder / "licon_at.gds").read_bytes()
    (folder / "garbled.gds").write_bytes(data[: len(data) // 2])


if __name__ == "__main__":
    main(sys.argv[1])
