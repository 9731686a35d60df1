# PCell catalogue

import json
import os
import sys

import pya

root = os.path.abspath(globals().get("root", "."))
out = os.path.abspath(globals().get("out", os.path.join(root, "build", "catalogue")))
sys.path.insert(0, root)

from drape.cells import CellError  # noqa: E402
from drape.library import CELLS, make_cell  # noqa: E402

LIBRARY = "SG13_dev"


def fail(message):
    # KLayout ends a script that raises SystemExit with status 0, so exit explicitly
    print(f"catalogue: error: {message}", file=sys.stderr)
    sys.exit(1)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "ThickGateOx": (44, 0),
          "pSD": (14, 0), "MIM": (36, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0)}


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        box = shapes.shape().bbox().transformed(shapes.trans())
        found.append([box.left, box.bottom, box.right, box.top])
        shapes.next()
    return sorted(found)


def one_box(layout, cell, layer, variant):
    found = [list(b) for b in sorted({tuple(b) for b in boxes(layout, cell, layer)})]
    if len(found) != 1:
        fail(f"{variant} drew {len(found)} {layer} shapes, expected 1")
    return found[0]


def describe_passive(unit, layout, cell):
    """Outline and terminal shapes of a cap_cmim or rppd variant."""
    bbox = cell.bbox()
    entry = {
        "variant": unit.variant,
        "library": LIBRARY,
        "pcell": unit.pcell,
        "model": unit.device,
        "params": unit.pcell_params(),
        "dbu_um": layout.dbu,
        "bbox": [bbox.left, bbox.bottom, bbox.right, bbox.top],
    }
    if unit.pcell == "cmim":
        for layer in ("MIM", "Metal5", "TopMetal1"):
            entry[layer.lower()] = one_box(layout, cell, layer, unit.variant)
        return entry

    # the rppd body and the Metal1 pad of each head, bottom first
    body = one_box(layout, cell, "PolyRes", unit.variant)
    pads = [list(b) for b in sorted({tuple(b) for b in boxes(layout, cell, "Metal1")}, key=lambda b: b[1])]
    if len(pads) != 2 or not (pads[0][3] <= body[1] and pads[1][1] >= body[3]):
        fail(f"{unit.variant} drew Metal1 pads {pads}, expected one below and one above the body {body}")
    entry.update({"body": body, "pads": pads})
    return entry


def describe(unit):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    if pya.Library.library_by_name(LIBRARY) is None:
        fail(f"library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    cell = layout.create_cell(unit.pcell, LIBRARY, unit.pcell_params())
    if cell is None:
        fail(f"PCell {unit.pcell} was not created")
    if unit.pcell in ("cmim", "rppd"):
        return describe_passive(unit, layout, cell)

    activ = [b for b in boxes(layout, cell, "Activ")]
    body = max(activ, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    gates = [b for b in boxes(layout, cell, "GatPoly") if b[1] < body[1] and b[3] > body[3]]
    strips = [b for b in boxes(layout, cell, "Metal1") if body[1] <= b[1] and b[3] <= body[3]]
    # keep one strip where Metal1 drawing and pin shapes coincide
    strips = [list(b) for b in sorted({tuple(b) for b in strips})]
    if len(gates) != unit.ng or len(strips) != unit.ng + 1:
        fail(
            f"{unit.variant} drew {len(gates)} gates and {len(strips)} diffusion strips, "
            f"expected {unit.ng} and {unit.ng + 1}"
        )
    pitch = gates[1][0] - gates[0][0]
    if any(b[0] - a[0] != pitch for a, b in zip(gates, gates[1:])):
        fail(f"{unit.variant} has gates on an uneven pitch")
    bbox = cell.bbox()
    return {
        "variant": unit.variant,
        "library": LIBRARY,
        "pcell": unit.kind.pcell,
        "model": unit.device,
        "params": unit.pcell_params(),
        "dbu_um": layout.dbu,
        "bbox": [bbox.left, bbox.bottom, bbox.right, bbox.top],
        "activ": body,
        "gates": gates,
        "strips": strips,
        "finger_pitch": pitch,
        "thick_oxide": boxes(layout, cell, "ThickGateOx"),
        "implant": boxes(layout, cell, "pSD"),
        "contacts": len(boxes(layout, cell, "Cont")),
    }


def requested_cells():
    """Cells named in -rd cells="CELL NAME=VALUE ...;CELL ...", or every cell at its own size."""
    text = globals().get("cells", "")
    requests = [part.split() for part in text.split(";") if part.strip()]
    if not requests:
        requests = [[name] for name in sorted(CELLS)]

    # hand the settings over as one text, which make_cell reads as drape.build reads a --set
    try:
        return [make_cell(request[0], [" ".join(request[1:])] if request[1:] else []) for request in requests]
    except CellError as error:
        fail(str(error))


def sized_cells():
    """The roles of a sizing file given as -rd sizing=FILE, each at its size."""
    path = globals().get("sizing", "")
    if not path:
        return []
    from drape.opamp import SizingError, read_sizing

    try:
        roles = read_sizing(os.path.join(root, path))
    except SizingError as error:
        fail(str(error))
    return list(roles.values())


def main():
    units = {}
    for cell in requested_cells() + sized_cells():
        units[cell.unit.variant] = cell.unit

    # describe every variant before writing any
    entries = {variant: describe(unit) for variant, unit in sorted(units.items())}
    os.makedirs(out, exist_ok=True)
    for variant, entry in entries.items():
        path = os.path.join(out, f"{variant}.json")
        with open(path, "w") as handle:
            json.dump(entry, handle, indent=1)
        if "gates" in entry:
            print(f"catalogue: {variant} pitch {entry['finger_pitch']} nm, {len(entry['gates'])} gates -> {path}")
        else:
            print(f"catalogue: {variant} outline {entry['bbox']} nm -> {path}")


main()
