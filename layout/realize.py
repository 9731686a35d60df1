# Realise a placed and routed cell

import json
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "prBoundary": (189, 0),
}

# cut size, space, and margins of the cut array inside the fill box (x, y)
CUTS = {
    "cont": ("Cont", 160, 200, (100, 100), None),
    "via1": ("Via1", 190, 220, (10, 50), ("Metal1", "Metal2")),
    "via2": ("Via2", 190, 220, (5, 50), ("Metal2", "Metal3")),
}

TRANSFORMS = {
    "R0": pya.Trans.R0,
    "R90": pya.Trans.R90,
    "R180": pya.Trans.R180,
    "R270": pya.Trans.R270,
    "MX": pya.Trans.M0,
    "MY": pya.Trans.M90,
}

LIBRARY = "SG13_dev"


def fail(message):
    print(f"realize: error: {message}", file=sys.stderr)
    sys.exit(1)


def cut_positions(low, high, size, space):
    """Centred cut positions along one axis, or none where no cut fits."""
    length = high - low
    if length < size:
        return []
    count = (length - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = low + (length - used) // 2
    return [start + i * (size + space) for i in range(count)]


def fill_cuts(shapes_of, kind, box):
    if kind not in CUTS:
        fail(f"unknown fill kind {kind!r}")
    layer, size, space, (margin_x, margin_y), metals = CUTS[kind]
    x0, y0, x1, y1 = box
    xs = cut_positions(x0 + margin_x, x1 - margin_x, size, space)
    ys = cut_positions(y0 + margin_y, y1 - margin_y, size, space)
    if not xs or not ys:
        fail(f"no {layer} cut fits in {box}")
    for x in xs:
        for y in ys:
            shapes_of(layer).insert(pya.Box(x, y, x + size, y + size))
    if metals:
        for metal in metals:
            shapes_of(metal).insert(pya.Box(*box))
    return len(xs) * len(ys)


def main():
    source = globals().get("layout_json")
    target = globals().get("gds")
    if not source or not target:
        fail("give -rd layout_json=FILE -rd gds=FILE")
    if not os.path.isfile(source):
        fail(f"{source} is missing")
    try:
        with open(source) as handle:
            data = json.load(handle)
    except ValueError as error:
        fail(f"{source} is not valid JSON: {error}")
    for key in ("cell", "instances", "rects", "vias", "fills", "labels"):
        if key not in data:
            fail(f"{source} has no {key!r}")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = data.get("dbu_um", 0.001)
    if pya.Library.library_by_name(LIBRARY) is None:
        fail(f"library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    top = layout.create_cell(data["cell"])
    indexes = {}

    def shapes_of(name):
        if name not in LAYERS:
            fail(f"unknown layer {name!r}")
        if name not in indexes:
            indexes[name] = layout.layer(*LAYERS[name])
        return top.shapes(indexes[name])

    # place the devices
    variants = {}
    for inst in data["instances"]:
        key = (inst["library"], inst["pcell"], tuple(sorted(inst["params"].items())))
        if key not in variants:
            if inst["library"] != LIBRARY:
                fail(f"instance {inst['name']} names library {inst['library']!r}")
            device = layout.create_cell(inst["pcell"], inst["library"], dict(inst["params"]))
            if device is None:
                fail(f"PCell {inst['pcell']} could not be created")
            variants[key] = device
        if inst["transform"] not in TRANSFORMS:
            fail(f"instance {inst['name']} has transform {inst['transform']!r}")
        x, y = inst["xy"]
        trans = pya.Trans(TRANSFORMS[inst["transform"]], x, y)
        top.insert(pya.CellInstArray(variants[key].cell_index(), trans))

    # draw wires and shapes
    for rect in data["rects"]:
        shapes_of(rect["layer"]).insert(pya.Box(*rect["box"]))

    # fill vias and contacts
    cuts = 0
    for via in data["vias"]:
        cuts += fill_cuts(shapes_of, via["kind"], via["box"])
    for fill in data["fills"]:
        cuts += fill_cuts(shapes_of, fill["kind"], fill["box"])

    # label the ports, each over a pin shape on its wire
    for label in data["labels"]:
        layer = label["layer"]
        x, y = label["xy"]
        shapes_of(f"{layer}.text").insert(pya.Text(label["text"], pya.Trans(x, y)))
        shapes_of(f"{layer}.pin").insert(pya.Box(x - 100, y - 100, x + 100, y + 100))

    if "outline" in data:
        shapes_of("prBoundary").insert(pya.Box(*data["outline"]))

    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
    print(f"realize: {data['cell']}: {len(data['instances'])} devices, {cuts} cuts -> {target}")


main()
