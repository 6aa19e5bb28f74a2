# Least spacing of licon and mcon cuts in one cell of a GDS file, against
# our rules licon.2 and ct.2:
#   $PYTHON_EXE audit/spacing.py build/gds/pg_nand2_1_s1.gds pg_nand2_1_s1

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CUTS = (
    ("licon", 66, 44, "licon.2"),
    ("mcon", 67, 44, "ct.2"),
)


class Failure(Exception):
    pass


# Our values, read through rules/relaxed.tcl's own procs.
def limits():
    rules = [rule for *_, rule in CUTS]
    script = "if {[catch {\n"
    script += f"    source {{{ROOT / 'rules' / 'relaxed.tcl'}}}\n"
    script += "".join(f"    puts [relaxed::value {rule}]\n" for rule in rules)
    script += "} message]} {\n    puts stderr $message\n    exit 1\n}\n"
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"tclsh could not run: {error}")
    values = result.stdout.split()
    if result.returncode or len(values) != len(rules):
        raise Failure(f"rules/relaxed.tcl gave no values for {', '.join(rules)}: {result.stderr.strip()}")
    try:
        return dict(zip(rules, (float(value) for value in values)))
    except ValueError:
        raise Failure(f"rules/relaxed.tcl gave '{' '.join(values)}' for {', '.join(rules)}")


def load(path, name):
    if not Path(path).is_file():
        raise Failure(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"{path} could not be read: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"{path} has no cell {name}")
    return layout, cell


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"


# The two cuts an edge pair runs between, in a fixed order.
def cut_pair(pair, cuts):
    boxes = []
    for edge in (pair.first, pair.second):
        for cut in cuts:
            box = cut.bbox()
            if box.contains(edge.p1) and box.contains(edge.p2):
                boxes.append(box)
                break
        else:
            boxes.append(edge.bbox())
    return tuple(sorted(boxes, key=lambda box: (box.left, box.bottom)))


def between(boxes, dbu):
    return " and ".join(place(box, dbu) for box in boxes)


def audit(layout, cell, values):
    dbu = layout.dbu
    offences = 0
    for name, layer, datatype, rule in CUTS:
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        cuts = list(region.merged().each())
        if not cuts:
            raise Failure(f"{cell.name} has no {name} cuts ({layer}/{datatype})")
        if len(cuts) == 1:
            print(f"{name}: 1 cut, no pair")
            continue

        # Each cut pair's facing edges, within the cut area's extent
        box = region.bbox()
        reach = box.width() + box.height() + 1
        pairs = list(region.isolated_check(reach, False, db.Metrics.Euclidian).each())
        if not pairs:
            raise Failure(f"the space check found no pair among {len(cuts)} {name} cuts")
        least = min(pairs, key=lambda pair: pair.distance())
        print(f"{name}: {len(cuts)} cuts, least spacing {least.distance() * dbu:.3f} um "
              f"between {between(cut_pair(least, cuts), dbu)}")

        # A diagonal pair yields two edge pairs, so each cut pair is reported once
        limit = round(values[rule] / dbu)
        closest = {}
        for pair in region.isolated_check(limit, False, db.Metrics.Euclidian).each():
            boxes = cut_pair(pair, cuts)
            closest[boxes] = min(closest.get(boxes, limit), pair.distance())
        for boxes, distance in sorted(closest.items(), key=lambda item: item[1]):
            print(f"{rule}: {distance * dbu:.3f} um under {limit * dbu:.3f} um "
                  f"between {between(boxes, dbu)}")
        offences += len(closest)
    return offences


def main(arguments):
    if len(arguments) != 2:
        print("usage: spacing.py GDS CELL", file=sys.stderr)
        return 2
    path, name = arguments
    try:
        values = limits()
        layout, cell = load(path, name)
        offences = audit(layout, cell, values)
    except Failure as failure:
        print(f"spacing: {failure}")
        return 1
    if offences:
        print(f"spacing: {name} breaks licon.2 or ct.2")
        return 1
    print(f"spacing: {name} keeps licon.2 and ct.2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
