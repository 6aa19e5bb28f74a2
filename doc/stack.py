"""Print the vertical stack of a built cell as drawn, read from the GDS that Magic writes.

    $PYTHON_EXE doc/stack.py build/gds/pg_nand2_1_s1.gds pg_nand2_1_s1
"""
import sys

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
          "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44)}


def main(path, name):
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(name):
        sys.exit(f"stack: {path} has no cell {name}")
    cell = layout.cell(name)

    def region(layer):
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            sys.exit(f"stack: {path} has no layer {layer} {LAYERS[layer]}")
        return db.Region(cell.begin_shapes_rec(index)).merged()

    def spans(found):
        return sorted((box.bottom / 1000, box.top / 1000) for box in (polygon.bbox() for polygon in found.each()))

    diff, poly, licon = region("diff"), region("poly"), region("licon")
    gates = poly & diff
    rows = [("VGND rail, met1", spans(region("met1"))[0]),
            ("logic nMOS, ndiff", spans(diff & region("nsdm"))[0]),
            ("logic pMOS, pdiff", [span for span in spans(diff & region("psdm")) if span[1] < 2.72][0]),
            ("VPWR rail, met1", spans(region("met1"))[1]),
            ("headers, pdiff", spans(diff & region("hvtp"))[0]),
            ("nwell", spans(region("nwell"))[0]),
            ("VGND rail, met1 (top)", spans(region("met1"))[-1])]
    logic_poly = [span for span in spans(poly.interacting(gates)) if span[0] < 1.0]
    header_poly = [span for span in spans(poly.interacting(gates)) if span[0] > 2.72]
    gate_cuts = spans((licon & poly).interacting(poly.interacting(gates)))
    rows.insert(1, ("logic poly", logic_poly[0]))
    rows.insert(3, ("gate licons in the band", [span for span in gate_cuts if span[1] < 2.72][0]))
    rows.insert(6, ("header poly with the SLEEP bar", header_poly[0]))
    rows.insert(7, ("SLEEP licons", [span for span in gate_cuts if span[0] > 2.72][0]))
    rows.sort(key=lambda row: row[1][0])
    print(f"| item | y from (um) | y to (um) |\n| --- | --- | --- |")
    for label, (bottom, top) in rows:
        print(f"| {label} | {bottom:.3f} | {top:.3f} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: stack.py GDS CELL")
    main(*sys.argv[1:])
