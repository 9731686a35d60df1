"""Placement and routing of a cell with laygo2"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

import laygo2
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

from drape.cells import CELLS, CellError, make_cell

# drawing distances, nm
STRAP_HEIGHT = 440
CONTACT = 160
GATE_BAR_ENCLOSURE = 90
TRACK_WIDTH_SD = 1500
TRACK_WIDTH_G = 500
TRACK_SPACE_G = 400
STUB_WIDTH = 300
STRIP_VIA_WIDTH = 210  # Via1 of 190 nm with 10 nm of Metal1 on its sides
THICK_OXIDE_MARGIN = 340  # TGO.c over GatPoly
RING_CLEARANCE = 1000
RING_WIDTH = 700
RING_METAL_WIDTH = 500
RING_IMPLANT_MARGIN = 200


def load_catalogue(folder, variant):
    path = Path(folder) / f"{variant}.json"
    if not path.is_file():
        raise CellError(
            f"catalogue entry {path} is missing; run the catalogue step first with the same cells "
            f"and settings (klayout -zz -r layout/catalogue.py -rd out={folder} -rd cells=\"CELL NAME=VALUE ...\")"
        )
    try:
        entry = json.loads(path.read_text())
    except ValueError as error:
        raise CellError(f"catalogue entry {path} is not valid JSON: {error}") from None
    for key in ("library", "pcell", "params", "activ", "gates", "strips", "finger_pitch", "bbox"):
        if key not in entry:
            raise CellError(f"catalogue entry {path} has no {key!r}")
    return entry


def unit_template(entry):
    """laygo2 template of a unit device, with its diffusion strips and gates as pins."""
    pins = {}
    for index, (x0, y0, x1, y1) in enumerate(entry["strips"]):
        pins[f"SD{index}"] = Pin(xy=[[x0, y0], [x1, y1]], layer=["Metal1", "drawing"], netname=f"SD{index}")
    for index, (x0, y0, x1, y1) in enumerate(entry["gates"]):
        pins[f"G{index}"] = Pin(xy=[[x0, y0], [x1, y1]], layer=["GatPoly", "drawing"], netname=f"G{index}")
    x0, y0, x1, y1 = entry["activ"]
    return NativeInstanceTemplate(
        libname=entry["library"], cellname=entry["pcell"], bbox=np.array([[x0, y0], [x1, y1]]), pins=pins
    )


class Drawing:
    """What the realise step draws: devices, rectangles, via and contact fills, labels."""

    def __init__(self, name):
        self.design = laygo2.object.database.Design(name=name, libname="drape")
        self.fills = []
        self.labels = []

    def rect(self, layer, box, net=None):
        x0, y0, x1, y1 = (int(v) for v in box)
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net))

    def fill(self, kind, box, net=None):
        self.fills.append({"kind": kind, "box": [int(v) for v in box], "net": net})

    def label(self, layer, text, xy):
        self.labels.append({"layer": layer, "text": text, "xy": [int(v) for v in xy]})

    def to_json(self, cell, extra):
        instances = []
        vias = []
        for inst in self.design.instances.values():
            if inst.libname == "drape":
                vias.append({"kind": inst.cellname, "box": inst.params["box"], "net": inst.params.get("net")})
                continue
            instances.append(
                {
                    "name": inst.name,
                    "library": inst.libname,
                    "pcell": inst.cellname,
                    "params": inst.params["pcell"],
                    "variant": inst.params["variant"],
                    "xy": [int(v) for v in inst.xy],
                    "transform": inst.transform,
                }
            )
        rects = []
        for rect in self.design.rects.values():
            # a routed wire is its centre line with extensions on both axes
            (x0, y0), (x1, y1) = np.sort(np.array(rect.xy), axis=0)
            dx, dy = int(rect.hextension), int(rect.vextension)
            box = [int(x0) - dx, int(y0) - dy, int(x1) + dx, int(y1) + dy]
            if box[0] >= box[2] or box[1] >= box[3]:
                raise CellError(f"{cell.name}: {rect.layer[0]} rectangle {box} has no area")
            rects.append({"layer": rect.layer[0], "box": box, "net": rect.netname})
        data = {
            "cell": cell.name,
            "dbu_um": 0.001,
            "instances": sorted(instances, key=lambda item: item["xy"]),
            "rects": rects,
            "vias": vias,
            "fills": self.fills,
            "labels": self.labels,
        }
        data.update(extra)
        return data


def via_template(name):
    return NativeInstanceTemplate(libname="drape", cellname=name)


def ring(drawing, inner, net, implant):
    """Closed tap ring around the inner box: Activ, implant, contacts and Metal1."""
    x0, y0, x1, y1 = inner
    w = RING_WIDTH
    sides = [
        (x0 - w, y0 - w, x1 + w, y0),
        (x0 - w, y1, x1 + w, y1 + w),
        (x0 - w, y0, x0, y1),
        (x1, y0, x1 + w, y1),
    ]
    inset = (RING_WIDTH - RING_METAL_WIDTH) // 2
    for side in sides:
        drawing.rect("Activ", side, net)
        drawing.rect(implant, (side[0] - RING_IMPLANT_MARGIN, side[1] - RING_IMPLANT_MARGIN,
                               side[2] + RING_IMPLANT_MARGIN, side[3] + RING_IMPLANT_MARGIN))
    metal = [
        (x0 - w + inset, y0 - w + inset, x1 + w - inset, y0 - inset),
        (x0 - w + inset, y1 + inset, x1 + w - inset, y1 + w - inset),
        (x0 - w + inset, y0 - w + inset, x0 - inset, y1 + w - inset),
        (x1 + inset, y0 - w + inset, x1 + w - inset, y1 + w - inset),
    ]
    for side in metal:
        drawing.rect("Metal1", side, net)
    # fill contacts; the long sides run over the corners and the short sides stop short of them
    drawing.fill("cont", sides[0], net)
    drawing.fill("cont", sides[1], net)
    drawing.fill("cont", (sides[2][0], y0 + RING_WIDTH // 2, sides[2][2], y1 - RING_WIDTH // 2), net)
    drawing.fill("cont", (sides[3][0], y0 + RING_WIDTH // 2, sides[3][2], y1 - RING_WIDTH // 2), net)
    return (x0 - w, y0 - w, x1 + w, y1 + w)


def build_pair(pair, catalogue):
    entry = load_catalogue(catalogue, pair.unit.variant)
    template = unit_template(entry)
    pitch = entry["finger_pitch"]
    ng = pair.unit.ng
    activ = entry["activ"]
    strips = entry["strips"]
    gates = entry["gates"]
    strip_center = (strips[0][0] + strips[0][2]) // 2
    top = activ[3]
    slots = len(pair.pattern)

    # place the units on the finger pitch, so neighbours share a diffusion
    placement = PlacementGrid(
        name="fingers",
        vgrid=OneDimGrid(name="x", scope=[0, pitch], elements=[0]),
        hgrid=OneDimGrid(name="y", scope=[0, 100000], elements=[0]),
    )
    drawing = Drawing(pair.name)
    names = {"A": 0, "B": 0, "D": 0}
    units = []
    for slot_index, slot in enumerate(pair.pattern):
        names[slot] += 1
        inst = template.generate(name=f"{slot}{names[slot]}", params={"pcell": entry["params"], "variant": entry["variant"]})
        drawing.design.place(inst=inst, grid=placement, mn=[slot_index * ng, 0])
        units.append((slot, inst))

    # lay out the tracks, source and drains over the devices and gates above them
    strap_y0 = gates[0][3]
    strap_y1 = strap_y0 + STRAP_HEIGHT
    contact_y0 = strap_y0 + (STRAP_HEIGHT - CONTACT) // 2
    bar_y0 = contact_y0 - GATE_BAR_ENCLOSURE
    bar_y1 = contact_y0 + CONTACT + GATE_BAR_ENCLOSURE
    band = (top - activ[1]) // 3
    y_s = activ[1] + band // 2
    y_d1 = y_s + band
    y_d2 = y_d1 + band
    y_g1 = bar_y1 + TRACK_SPACE_G + TRACK_WIDTH_G // 2
    y_g2 = y_g1 + TRACK_WIDTH_G + TRACK_SPACE_G
    y_bar = (bar_y0 + bar_y1) // 2
    rows = {"S": 0, "D1": 1, "D2": 2, "bar": 3, "G1": 4, "G2": 5}
    heights = [y_s, y_d1, y_d2, y_bar, y_g1, y_g2]
    widths = [TRACK_WIDTH_SD] * 3 + [bar_y1 - bar_y0, TRACK_WIDTH_G, TRACK_WIDTH_G]
    via = via_template("via1")
    routing = RoutingGrid(
        name="m1m2",
        vgrid=OneDimGrid(name="x", scope=[0, pitch], elements=[strip_center]),
        hgrid=OneDimGrid(name="y", scope=[0, 100000], elements=heights),
        vwidth=CM([STUB_WIDTH]),
        hwidth=CM(widths),
        vextension=CM([0]),
        hextension=CM([strip_center] * len(heights)),
        vlayer=CM([["Metal1", "drawing"]], dtype=object),
        hlayer=CM([["Metal2", "drawing"]] * len(heights), dtype=object),
        pin_vlayer=CM([["Metal1", "pin"]], dtype=object),
        pin_hlayer=CM([["Metal2", "pin"]] * len(heights), dtype=object),
        viamap=CMA(elements=[[via] * len(heights)], dtype=object),
        primary_grid="horizontal",
    )

    def add_via(column, row, half_width, net):
        placed = drawing.design.via(grid=routing, mn=[column, rows[row]])
        placed = placed[0] if isinstance(placed, list) else placed
        x, y = (int(v) for v in placed.xy)
        half_height = widths[rows[row]] // 2
        placed.params = {"box": [x - half_width, y - half_height, x + half_width, y + half_height], "net": net}

    last_column = slots * ng
    for net in ("S", "D1", "D2"):
        drawing.design.route(grid=routing, mn=[[0, rows[net]], [last_column, rows[net]]])

    # connect the diffusion strips to their tracks
    drain_of = {"A": "D1", "B": "D2", "D": "S"}
    for slot_index, (slot, inst) in enumerate(units):
        for finger in range(ng + 1):
            if slot_index > 0 and finger == 0:
                continue
            column = slot_index * ng + finger
            net = "S" if finger % 2 == 0 else drain_of[slot]
            add_via(column, net, STRIP_VIA_WIDTH // 2, net)

    # strap and contact the gates of every unit
    gate_net = {"A": "G1", "B": "G2", "D": "B"}
    for slot_index, (slot, inst) in enumerate(units):
        origin = int(inst.xy[0])
        x0 = origin + gates[0][0]
        x1 = origin + gates[-1][2]
        net = gate_net[slot]
        drawing.rect("GatPoly", (x0, strap_y0, x1, strap_y1), net)
        drawing.fill("cont", (x0, strap_y0, x1, strap_y1), net)
        drawing.rect("Metal1", (x0 + GATE_BAR_ENCLOSURE, bar_y0, x1 - GATE_BAR_ENCLOSURE, bar_y1), net)

    # cover devices and straps with thick gate oxide
    bbox = entry["bbox"]
    last_origin = int(units[-1][1].xy[0])
    oxide = (bbox[0], bbox[1], last_origin + bbox[2], strap_y1 + THICK_OXIDE_MARGIN)
    drawing.rect("ThickGateOx", oxide)

    # close the substrate ring around everything
    inner = (
        oxide[0] - RING_CLEARANCE,
        oxide[1] - RING_CLEARANCE,
        oxide[2] + RING_CLEARANCE,
        y_g2 + TRACK_WIDTH_G // 2 + RING_CLEARANCE,
    )
    outer = ring(drawing, inner, "B", "pSD")
    ring_metal_y = inner[3] + RING_WIDTH // 2

    # tie active gates to their tracks and dummy gates to the ring
    middle = ng // 2
    spans = {"G1": [], "G2": []}
    for slot_index, (slot, inst) in enumerate(units):
        column = slot_index * ng + middle
        x = int(inst.xy[0]) + strips[middle][0] + (strips[middle][2] - strips[middle][0]) // 2
        if slot == "D":
            drawing.rect("Metal1", (x - STUB_WIDTH // 2, bar_y0, x + STUB_WIDTH // 2, ring_metal_y), "B")
            continue
        net = gate_net[slot]
        drawing.design.route(grid=routing, mn=[[column, rows["bar"]], [column, rows[net]]])
        add_via(column, net, STUB_WIDTH // 2, net)
        spans[net].append(column)
    for net, columns in spans.items():
        drawing.design.route(grid=routing, mn=[[min(columns), rows[net]], [max(columns), rows[net]]])

    # label the ports at the middle of each track, and B on the ring
    x_middle = (inner[0] + inner[2]) // 2
    for net, y in (("S", y_s), ("D1", y_d1), ("D2", y_d2), ("G1", y_g1), ("G2", y_g2)):
        drawing.label("Metal2", net, (x_middle, y))
    drawing.label("Metal1", "B", (x_middle, ring_metal_y))

    extra = {
        "ports": list(pair.ports),
        "pattern": list(pair.pattern),
        "outline": [int(v) for v in outer],
        "groups": {"A": ["G1", "D1"], "B": ["G2", "D2"]},
    }
    return drawing.to_json(pair, extra)


def main(argv=None):
    parser = argparse.ArgumentParser(description="place and route a cell with laygo2")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change a parameter of the cells from its default")
    parser.add_argument("--catalogue", default="build/catalogue")
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args(argv)
    names = args.cells or sorted(CELLS)
    out = Path(args.out)
    try:
        cells = [make_cell(name, args.set) for name in names]
        drawings = [(cell, build_pair(cell, args.catalogue)) for cell in cells]
    except CellError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    for cell, data in drawings:
        path = out / f"{cell.name}.json"
        path.write_text(json.dumps(data, indent=1))
        print(f"build: {cell.name}: {len(data['instances'])} devices, {len(data['rects'])} rectangles, "
              f"{len(data['vias'])} vias -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
