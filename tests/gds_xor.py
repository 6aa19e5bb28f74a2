# XOR of the top cells of GDS files, pair by pair and layer by layer over
# the union of their layers; prints each pair's layer count and each layer
# on which the pair differs:
#   $PYTHON_EXE tests/gds_xor.py A.gds B.gds ...

import itertools
import sys

import klayout.db as db


def load(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path} has {len(tops)} top cells; one is expected")
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layers[(info.layer, info.datatype)] = db.Region(tops[0].begin_shapes_rec(index)).merged()
    return tops[0].name, layers


cells = [load(path) for path in sys.argv[1:]]
for (first, first_layers), (second, second_layers) in itertools.combinations(cells, 2):
    union = sorted(set(first_layers) | set(second_layers))
    print(f"compared {first} {second} {len(union)}")
    for key in union:
        difference = first_layers.get(key, db.Region()) ^ second_layers.get(key, db.Region())
        if not difference.is_empty():
            print(f"differ {first} {second} {key[0]}/{key[1]}")
