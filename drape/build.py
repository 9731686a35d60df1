"""Placement and routing of a cell with laygo2"""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import laygo2
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

from drape.cells import DUMMY, CellError
from drape.library import CELLS, make_cell
from drape.passives import CapArray, ResArray
from drape.plan import (GATE_BAR_ENCLOSURE, RING_CLEARANCE, RING_WIDTH, ROW_GAP, STUB_WIDTH, THICK_OXIDE_MARGIN,
                        check_plate, plan_cell)

# drawing distances, nm
STRIP_VIA_WIDTH = 210  # Via1 of 190 nm with 10 nm of Metal1 on its sides
RING_METAL_WIDTH = 500
RING_METAL_INSET = (RING_WIDTH - RING_METAL_WIDTH) // 2
RING_IMPLANT_MARGIN = 200
NWELL_ENCLOSURE = 300
COLUMN_WIDTH = 400
COLUMN_PITCH = 1000
LABEL_OFFSET = 2000
LABEL_INSET = 100
TAP_OXIDE_MARGIN = 300  # TGO.a over the tap row's Activ
ISLAND_SPACE = 3000  # frame of a cell to the island's ring
ISLAND_STRAP = 1000

# capacitor arrays, nm: MIM gaps, the TopMetal1 bus between rows and the kit's TopMetal1 space (TM1.b)
CAP_GAP = 1200
CAP_BUS_WIDTH = 2000
TOP_METAL_SPACE = 1640
CAP_LABEL_INSET = 300

# resistor arrays, nm: gap between neighbouring bodies
RES_GAP = 1000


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


def ring_metal(drawing, inner, net):
    """The Metal1 loop of a ring around the inner box, inset from its diffusion; returns the ring's outline."""
    x0, y0, x1, y1 = inner
    w, inset = RING_WIDTH, RING_METAL_INSET
    for side in ((x0 - w + inset, y0 - w + inset, x1 + w - inset, y0 - inset),
                 (x0 - w + inset, y1 + inset, x1 + w - inset, y1 + w - inset),
                 (x0 - w + inset, y0 - w + inset, x0 - inset, y1 + w - inset),
                 (x1 + inset, y0 - w + inset, x1 + w - inset, y1 + w - inset)):
        drawing.rect("Metal1", side, net)
    return (x0 - w, y0 - w, x1 + w, y1 + w)


def nwell_under(drawing, outer):
    margin = NWELL_ENCLOSURE
    drawing.rect("NWell", (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin))


def ring(drawing, inner, net, implant=None):
    """Closed tap ring around the inner box: Activ, implant, contacts and Metal1."""
    x0, y0, x1, y1 = inner
    w = RING_WIDTH
    sides = [
        (x0 - w, y0 - w, x1 + w, y0),
        (x0 - w, y1, x1 + w, y1 + w),
        (x0 - w, y0, x0, y1),
        (x1, y0, x1 + w, y1),
    ]
    for side in sides:
        drawing.rect("Activ", side, net)
        if implant:
            drawing.rect(implant, (side[0] - RING_IMPLANT_MARGIN, side[1] - RING_IMPLANT_MARGIN,
                                   side[2] + RING_IMPLANT_MARGIN, side[3] + RING_IMPLANT_MARGIN))
    outer = ring_metal(drawing, inner, net)

    # fill contacts; the long sides run over the corners and the short sides stop short of them
    drawing.fill("cont", sides[0], net)
    drawing.fill("cont", sides[1], net)
    drawing.fill("cont", (sides[2][0], y0 + RING_WIDTH // 2, sides[2][2], y1 - RING_WIDTH // 2), net)
    drawing.fill("cont", (sides[3][0], y0 + RING_WIDTH // 2, sides[3][2], y1 - RING_WIDTH // 2), net)
    return outer


def ring_substrate(drawing, inner, net):
    """ptap ring of an NMOS cell."""
    return ring(drawing, inner, net, "pSD")


def ring_nwell(drawing, inner, net):
    """ntap ring of a PMOS cell, with the n-well under the whole cell."""
    outer = ring(drawing, inner, net)
    nwell_under(drawing, outer)
    return outer


RINGS = {"substrate": ring_substrate, "nwell": ring_nwell}


def frame(drawing, inner, net, nwell):
    """The Metal1 of a ring without its diffusion, on the ring's net, and the n-well of a PMOS cell."""
    outer = ring_metal(drawing, inner, net)
    if nwell:
        nwell_under(drawing, outer)
    return outer


def island_ring(drawing, outline, kind, net):
    """A ring of the given kind around a cell's frame, tied to the frame by a Metal1 strap on each side."""
    x0, y0, x1, y1 = outline
    inner = (x0 - ISLAND_SPACE, y0 - ISLAND_SPACE, x1 + ISLAND_SPACE, y1 + ISLAND_SPACE)
    outer = RINGS[kind](drawing, inner, net)
    inset = RING_METAL_INSET
    half = ISLAND_STRAP // 2
    middle_x, middle_y = (x0 + x1) // 2, (y0 + y1) // 2
    drawing.rect("Metal1", (middle_x - half, inner[1] - inset, middle_x + half, y0 + inset), net)
    drawing.rect("Metal1", (middle_x - half, y1 - inset, middle_x + half, inner[3] + inset), net)
    drawing.rect("Metal1", (inner[0] - inset, middle_y - half, x0 + inset, middle_y + half), net)
    drawing.rect("Metal1", (x1 - inset, middle_y - half, inner[2] + inset, middle_y + half), net)
    return outer


def place_rows(drawing, plan):
    """Place every unit of every row, abutted or one island each; returns each row's units, top row first."""
    entry = plan.entry
    template = unit_template(entry)
    placement = PlacementGrid(
        name="units",
        vgrid=OneDimGrid(name="x", scope=[0, plan.step], elements=[0]),
        hgrid=OneDimGrid(name="y", scope=[0, plan.rows[0].top + ROW_GAP],
                         elements=sorted(item.origin for item in plan.rows)),
    )
    counts, units = {}, []
    for row_index, item in enumerate(plan.rows):
        placed = []
        level = len(plan.rows) - 1 - row_index
        for slot_index, slot in enumerate(item.row):
            counts[slot] = counts.get(slot, 0) + 1
            inst = template.generate(name=f"{slot}{counts[slot]}",
                                     params={"pcell": entry["params"], "variant": entry["variant"]})
            drawing.design.place(inst=inst, grid=placement, mn=[slot_index, level])
            placed.append((slot, inst))
        units.append(placed)
    return units


class Routing:
    """One laygo2 routing grid that holds the Metal1 stubs and Metal2 tracks of every row."""

    def __init__(self, drawing, plan):
        self.drawing = drawing
        heights = [y for item in reversed(plan.rows) for _, _, y, _ in item.tracks]
        self.widths = [w for item in reversed(plan.rows) for _, _, _, w in item.tracks]
        xs = plan.xs
        via = via_template("via1")
        self.grid = RoutingGrid(
            name="m1m2",
            vgrid=OneDimGrid(name="x", scope=[0, xs[-1] + plan.pitch], elements=xs),
            hgrid=OneDimGrid(name="y", scope=[0, plan.rows[0].top + ROW_GAP], elements=heights),
            vwidth=CM([STUB_WIDTH] * len(xs)),
            hwidth=CM(self.widths),
            vextension=CM([0] * len(xs)),
            hextension=CM([plan.strip_center] * len(heights)),
            vlayer=CM([["Metal1", "drawing"]] * len(xs), dtype=object),
            hlayer=CM([["Metal2", "drawing"]] * len(heights), dtype=object),
            pin_vlayer=CM([["Metal1", "pin"]] * len(xs), dtype=object),
            pin_hlayer=CM([["Metal2", "pin"]] * len(heights), dtype=object),
            viamap=CMA(elements=[[via] * len(heights)] * len(xs), dtype=object),
            primary_grid="horizontal",
        )

        # number each row's tracks on the grid
        self.index = []
        for item in plan.rows:
            base = heights.index(item.tracks[0][2])
            self.index.append({(kind, net): base + offset for offset, (kind, net, _, _) in enumerate(item.tracks)})

    def route(self, start, end):
        self.drawing.design.route(grid=self.grid, mn=[list(start), list(end)])

    def via(self, column, track, half_width, net):
        placed = self.drawing.design.via(grid=self.grid, mn=[column, track])
        placed = placed[0] if isinstance(placed, list) else placed
        x, y = (int(v) for v in placed.xy)
        half_height = self.widths[track] // 2
        placed.params = {"box": [x - half_width, y - half_height, x + half_width, y + half_height], "net": net}


@dataclass(frozen=True)
class Enclosure:
    """The thick oxide over the devices and the inner edge of the ring around it, with the ring's centre lines."""

    oxide: tuple
    inner: tuple

    @property
    def ring_left(self):
        return self.inner[0] - RING_WIDTH // 2

    @property
    def ring_right(self):
        return self.inner[2] + RING_WIDTH // 2


def enclose(plan, units):
    """Thick oxide around every unit and the top row's gate strap; the ring clears it and the top row's tracks."""
    first_origin = int(units[-1][0][1].xy[0])
    last_origin = max(int(placed[-1][1].xy[0]) for placed in units)
    bbox, rows = plan.bbox, plan.rows
    oxide = (first_origin + bbox[0], rows[-1].origin + bbox[1],
             last_origin + bbox[2], rows[0].origin + plan.strap_y1 + THICK_OXIDE_MARGIN)
    inner = (oxide[0] - RING_CLEARANCE, rows[-1].bottom - RING_CLEARANCE,
             oxide[2] + RING_CLEARANCE, max(oxide[3], rows[0].top) + RING_CLEARANCE)
    return Enclosure(oxide, inner)


def route_tracks(drawing, routing, plan, row_index, enclosure):
    """Run one row's Metal2 tracks across the row; a row of dummies ties its track to the ring on both sides."""
    item, index = plan.rows[row_index], routing.index[row_index]
    tie = STUB_WIDTH // 2
    for kind, net, y, width in item.tracks:
        if kind in ("bar", "strip"):
            continue
        if item.active:
            track = index[kind, net]
            routing.route((0, track), (len(plan.xs) - 1, track))
        else:
            drawing.rect("Metal2", (enclosure.ring_left - tie, y - width // 2, enclosure.ring_right + tie,
                                    y + width // 2), net)
            for x in (enclosure.ring_left, enclosure.ring_right):
                drawing.fill("via1", (x - tie, y - width // 2, x + tie, y + width // 2), net)


def connect_strips(drawing, routing, plan, row_index, units):
    """Connect the diffusion strips of one row to their tracks, or a dummy's island to its own gate bar."""
    cell, item, index = plan.cell, plan.rows[row_index], routing.index[row_index]
    strips, y_origin = plan.strips, item.origin
    for slot_index, (slot, inst) in enumerate(units):
        drain, gate, source = cell.nets(slot, item.row)
        x_origin = int(inst.xy[0])
        for finger in range(plan.ng + 1):
            if slot_index > 0 and finger == 0 and not plan.islands:
                continue
            net = source if finger % 2 == 0 else drain
            place = plan.column[slot_index, finger]
            if slot == DUMMY and plan.islands:
                strip = strips[finger]
                drawing.rect("Metal1", (x_origin + strip[0], y_origin + strip[3],
                                        x_origin + strip[2], y_origin + plan.bar_y0 + GATE_BAR_ENCLOSURE), net)
                continue
            if ("strip", None) in index:
                routing.route((place, index["strip", None]), (place, index["sd", net]))
            routing.via(place, index["sd", net], STRIP_VIA_WIDTH // 2, net)


def strap_gates(drawing, routing, plan, row_index, units, enclosure):
    """Strap and contact the gates of every unit of one row and join each gate net along its track."""
    cell, item, index = plan.cell, plan.rows[row_index], routing.index[row_index]
    gates, y_origin = plan.gates, item.origin
    tie = STUB_WIDTH // 2
    spans = {}
    middle = plan.ng // 2
    for slot_index, (slot, inst) in enumerate(units):
        drain, gate, source = cell.nets(slot, item.row)
        x_origin = int(inst.xy[0])
        x0 = x_origin + gates[0][0]
        x1 = x_origin + gates[-1][2]
        drawing.rect("GatPoly", (x0, y_origin + plan.strap_y0, x1, y_origin + plan.strap_y1), gate)
        drawing.fill("cont", (x0, y_origin + plan.strap_y0, x1, y_origin + plan.strap_y1), gate)
        bar = [x0 + GATE_BAR_ENCLOSURE, y_origin + plan.bar_y0, x1 - GATE_BAR_ENCLOSURE, y_origin + plan.bar_y1]
        if slot == DUMMY:
            # hold a dummy off by running its gate bar into the ring beside it
            if plan.islands:
                bar[0] = min(bar[0], x_origin + plan.strips[0][0])
                bar[2] = max(bar[2], x_origin + plan.strips[-1][2])
            if slot_index == 0 or not item.active:
                bar[0] = enclosure.ring_left - tie
            if slot_index == len(units) - 1 or not item.active:
                bar[2] = enclosure.ring_right + tie
            if 0 < slot_index < len(units) - 1 and item.active:
                raise CellError(f"{cell.name}: a dummy inside a row of devices has no way to the ring")
        drawing.rect("Metal1", bar, gate)
        if slot != DUMMY:
            place = plan.column[slot_index, middle]
            routing.route((place, index["bar", None]), (place, index["gate", gate]))
            routing.via(place, index["gate", gate], STUB_WIDTH // 2, gate)
            spans.setdefault(gate, []).append(place)
    for net, places in spans.items():
        if len(places) > 1:
            track = index["gate", net]
            routing.route((min(places), track), (max(places), track))


def join_implants(drawing, plan, units):
    """Join the pSD of units on islands, whose gaps would be narrower than pSD.b."""
    for item, placed in zip(plan.rows, units):
        first, last = int(placed[0][1].xy[0]), int(placed[-1][1].xy[0])
        for box in plan.entry["implant"]:
            drawing.rect("pSD", (first + box[0], item.origin + box[1], last + box[2], item.origin + box[3]))


def draw_tap_rows(drawing, plan, enclosure):
    """Draw the tap rows inside the thick oxide, tied to the ring on Metal1."""
    cell, oxide = plan.cell, enclosure.oxide
    implant = "pSD" if cell.ring == "substrate" else None
    inset = RING_METAL_INSET
    for low, high in plan.tap_spans:
        tap = (oxide[0] + TAP_OXIDE_MARGIN, low, oxide[2] - TAP_OXIDE_MARGIN, high)
        drawing.rect("Activ", tap, cell.ring_net)
        if implant:
            drawing.rect(implant, (tap[0] - RING_IMPLANT_MARGIN, low - RING_IMPLANT_MARGIN,
                                   tap[2] + RING_IMPLANT_MARGIN, high + RING_IMPLANT_MARGIN))
        drawing.fill("cont", tap, cell.ring_net)
        drawing.rect("Metal1", (enclosure.ring_left, low + inset, enclosure.ring_right, high - inset), cell.ring_net)


def close_ring(drawing, cell, inner):
    """Close the ring around everything, or draw its Metal1 alone as the frame that a block's ring ties."""
    if cell.with_ring:
        return RINGS[cell.ring](drawing, inner, cell.ring_net)
    outer = frame(drawing, inner, cell.ring_net, cell.ring == "nwell")
    if cell.in_island:
        outer = island_ring(drawing, outer, cell.ring, cell.ring_net)
    return outer


def join_nets(drawing, plan, inner):
    """Join the tracks of a net that has more than one on Metal3 columns near the middle; returns each net's
    tracks as (y, width) and the nets joined."""
    cell = plan.cell
    x_middle = (inner[0] + inner[2]) // 2
    places = {}
    for item in plan.rows:
        for kind, net, y, width in item.tracks:
            if kind in ("sd", "gate") and net != cell.ring_net:
                places.setdefault(net, []).append((y, width))
    joined = [net for net in cell.ports if len(places.get(net, [])) > 1]
    for number, net in enumerate(joined):
        offset = (number + 1) // 2 * COLUMN_PITCH * (1 if number % 2 else -1)
        x = x_middle + offset + COLUMN_PITCH // 2 * (len(joined) % 2 == 0)
        low = min(y - width // 2 for y, width in places[net])
        high = max(y + width // 2 for y, width in places[net])
        half = COLUMN_WIDTH // 2
        drawing.rect("Metal3", (x - half, low, x + half, high), net)
        for y, width in places[net]:
            drawing.fill("via2", (x - half, y - width // 2, x + half, y + width // 2), net)
    return places, joined


def label_ports(drawing, plan, inner, places, joined):
    """Label each port on the lowest track of its net, left of the columns but never off the track's end, and
    the ring's net on the ring."""
    cell = plan.cell
    x_middle = (inner[0] + inner[2]) // 2
    label_x = max(x_middle - COLUMN_PITCH * (len(joined) + 1) // 2 - LABEL_OFFSET,
                  plan.xs[0] - plan.strip_center + LABEL_INSET)
    for net in cell.ports:
        if net == cell.ring_net:
            drawing.label("Metal1", net, (x_middle, inner[3] + RING_WIDTH // 2))
        elif net in places:
            y, _ = min(places[net])
            drawing.label("Metal2", net, (label_x, y))
        else:
            raise CellError(f"{cell.name}: port {net} has no track")


def build_array(cell, plan):
    """Rows of units with Metal2 tracks, joined across rows on Metal3, inside a closed ring."""
    drawing = Drawing(cell.name)
    units = place_rows(drawing, plan)
    routing = Routing(drawing, plan)
    enclosure = enclose(plan, units)
    for row_index, placed in enumerate(units):
        route_tracks(drawing, routing, plan, row_index, enclosure)
        connect_strips(drawing, routing, plan, row_index, placed)
        strap_gates(drawing, routing, plan, row_index, placed, enclosure)
    if plan.islands:
        join_implants(drawing, plan, units)
    drawing.rect("ThickGateOx", enclosure.oxide)
    draw_tap_rows(drawing, plan, enclosure)
    outer = close_ring(drawing, cell, enclosure.inner)
    places, joined = join_nets(drawing, plan, enclosure.inner)
    label_ports(drawing, plan, enclosure.inner, places, joined)

    groups = {letter: [gate, drain, cell.source_of(letter)] for letter, drain, gate in cell.devices}
    extra = {
        "ports": list(cell.ports),
        "pattern": list(cell.pattern),
        "rows": ["".join(row) for row in cell.rows],
        "outline": [int(v) for v in outer],
        "groups": groups,
        "tap_rows": len(plan.tap_spans),
    }
    return drawing.to_json(cell, extra)


def passive_template(entry, outline):
    x0, y0, x1, y1 = outline
    return NativeInstanceTemplate(libname=entry["library"], cellname=entry["pcell"],
                                  bbox=np.array([[x0, y0], [x1, y1]]))


def place_units(drawing, entry, outline, pitch, slots):
    """Place PCell units on a grid of the given pitch; slots are (name, column, level) with level 0 at the bottom."""
    template = passive_template(entry, outline)
    grid = PlacementGrid(
        name="units",
        vgrid=OneDimGrid(name="x", scope=[0, pitch[0]], elements=[0]),
        hgrid=OneDimGrid(name="y", scope=[0, pitch[1]], elements=[0]),
    )
    placed = {}
    for name, column, level in slots:
        inst = template.generate(name=name, params={"pcell": entry["params"], "variant": entry["variant"]})
        drawing.design.place(inst=inst, grid=grid, mn=[column, level])
        placed[name] = tuple(int(v) for v in inst.xy)
    return placed


def shifted(box, origin):
    return [box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1]]


def build_cap(cell, entry):
    """cap_cmim units on a grid over one Metal5 sheet (MINUS), their top plates joined on TopMetal1."""
    mim, plate = entry["mim"], entry["topmetal1"]
    levels = len(cell.rows)
    two = len(cell.letters) > 1
    plate_w, plate_h = check_plate(cell, entry)

    # space the units so that the top plates keep TM1.b, with room for a bus between rows of two capacitors
    gap_y = 2 * TOP_METAL_SPACE + CAP_BUS_WIDTH if two else TOP_METAL_SPACE
    pitch = (max(mim[2] - mim[0] + CAP_GAP, plate_w + TOP_METAL_SPACE),
             max(mim[3] - mim[1] + CAP_GAP, plate_h + gap_y))
    slots, letters, counts = [], {}, {}
    for row_index, row in enumerate(cell.rows):
        level = levels - 1 - row_index
        for column, letter in enumerate(row):
            counts[letter] = counts.get(letter, 0) + 1
            name = f"C{letter}{counts[letter]}"
            letters[name] = letter
            slots.append((name, column, level))
    drawing = Drawing(cell.name)
    placed = place_units(drawing, entry, mim, pitch, slots)
    where = {name: (column, level) for name, column, level in slots}
    plates = {name: shifted(plate, placed[name]) for name in placed}

    # join the bottom plates on one Metal5 sheet
    bottoms = [shifted(entry["metal5"], xy) for xy in placed.values()]
    sheet = [min(box[0] for box in bottoms), min(box[1] for box in bottoms),
             max(box[2] for box in bottoms), max(box[3] for box in bottoms)]
    drawing.rect("Metal5", sheet, "MINUS")
    outline = list(sheet)

    if not two:
        # bridge neighbouring top plates across the gaps
        at = {where[name]: plates[name] for name in plates}
        for (column, level), box in at.items():
            right = at.get((column + 1, level))
            if right:
                drawing.rect("TopMetal1", (box[2], box[1], right[0], box[3]), "PLUS")
            above = at.get((column, level + 1))
            if above:
                drawing.rect("TopMetal1", (box[0], box[3], box[2], above[1]), "PLUS")
    else:
        # a bus in every gap between rows and outside them, A and B in turn, each plate stubbed to its own
        low = min(box[1] for box in plates.values())
        step = pitch[1]
        plate_gap = step - plate_h
        bus_y = [low - plate_gap // 2 + level * step for level in range(levels + 1)]
        users = {}
        for name, box in plates.items():
            column, level = where[name]
            letter = letters[name]
            gap = level if "AB"[level % 2] == letter else level + 1
            y = bus_y[gap]
            if gap == level:
                drawing.rect("TopMetal1", (box[0], y, box[2], box[1]), cell.plus(letter))
            else:
                drawing.rect("TopMetal1", (box[0], box[3], box[2], y), cell.plus(letter))
            users.setdefault(gap, []).append(box)

        # run the buses toward their letter's joiner: A on the left, B on the right
        left = min(box[0] for box in plates.values()) - TOP_METAL_SPACE - CAP_BUS_WIDTH
        right = max(box[2] for box in plates.values()) + TOP_METAL_SPACE + CAP_BUS_WIDTH
        half = CAP_BUS_WIDTH // 2
        joined = {"A": [], "B": []}
        for gap, boxes in sorted(users.items()):
            letter = "AB"[gap % 2]
            y = bus_y[gap]
            if letter == "A":
                x0, x1 = left, max(box[2] for box in boxes)
            else:
                x0, x1 = min(box[0] for box in boxes), right
            drawing.rect("TopMetal1", (x0, y - half, x1, y + half), cell.plus(letter))
            joined[letter].append(y)
        for letter, ys in joined.items():
            if len(ys) > 1:
                x0 = left if letter == "A" else right - CAP_BUS_WIDTH
                drawing.rect("TopMetal1", (x0, min(ys) - half, x0 + CAP_BUS_WIDTH, max(ys) + half),
                             cell.plus(letter))
        outline = [min(outline[0], left), min(outline[1], bus_y[0] - half),
                   max(outline[2], right), max(outline[3], bus_y[-1] + half)]

    # label each top plate's net on its first unit and MINUS on the sheet's corner
    for letter in cell.letters:
        name = next(name for name in placed if letters[name] == letter)
        box = plates[name]
        drawing.label("TopMetal1", cell.plus(letter), ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
    drawing.label("Metal5", "MINUS", (sheet[0] + CAP_LABEL_INSET, sheet[1] + CAP_LABEL_INSET))

    extra = {
        "ports": list(cell.ports),
        "pattern": [slot for row in cell.rows for slot in row],
        "rows": ["".join(row) for row in cell.rows],
        "outline": [int(v) for v in outline],
        "groups": {letter: [cell.plus(letter)] for letter in cell.letters},
    }
    return drawing.to_json(cell, extra)


def build_res(cell, entry):
    """rppd segments side by side in series from P to N, a dummy on B at each end, in a ptap ring."""
    body, pads, bbox = entry["body"], entry["pads"], entry["bbox"]
    pitch = body[2] - body[0] + RES_GAP
    names = ["D1"] + [f"R{index}" for index in range(1, cell.count + 1)] + ["D2"]
    drawing = Drawing(cell.name)
    placed = place_units(drawing, entry, body, (pitch, body[3] - body[1]),
                         [(name, column, 0) for column, name in enumerate(names)])
    ends = {name: [shifted(pad, placed[name]) for pad in pads] for name in names}

    # ring around the segments, or its Metal1 alone
    inner = (placed["D1"][0] + bbox[0] - RING_CLEARANCE, bbox[1] - RING_CLEARANCE,
             placed["D2"][0] + bbox[2] + RING_CLEARANCE, bbox[3] + RING_CLEARANCE)
    if cell.with_ring:
        outer = ring_substrate(drawing, inner, cell.ring_net)
    else:
        outer = frame(drawing, inner, cell.ring_net, False)

    # join the segments in series, at the top after an odd segment and at the bottom after an even one
    nodes = cell.nodes()
    for index in range(1, cell.count):
        side = 1 if index % 2 else 0
        first, second = ends[f"R{index}"][side], ends[f"R{index + 1}"][side]
        drawing.rect("Metal1", (first[0], first[1], second[2], first[3]), nodes[index])

    # tie both heads of each dummy to the ring
    for name in ("D1", "D2"):
        bottom, top = ends[name]
        drawing.rect("Metal1", (bottom[0], inner[1] - RING_WIDTH // 2, bottom[2], bottom[3]), cell.ring_net)
        drawing.rect("Metal1", (top[0], top[1], top[2], inner[3] + RING_WIDTH // 2), cell.ring_net)

    # label P on the first head, N on the last free head and B on the ring
    last = ends[f"R{cell.count}"][1 if cell.count % 2 else 0]
    for net, pad in (("P", ends["R1"][0]), ("N", last)):
        drawing.label("Metal1", net, ((pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2))
    drawing.label("Metal1", cell.ring_net, ((inner[0] + inner[2]) // 2, inner[3] + RING_WIDTH // 2))

    extra = {
        "ports": list(cell.ports),
        "pattern": ["D"] + ["R"] * cell.count + ["D"],
        "rows": ["D" + "R" * cell.count + "D"],
        "outline": [int(v) for v in outer],
        "groups": {},
    }
    return drawing.to_json(cell, extra)


def build_cell(cell, catalogue):
    """Layout JSON of any cell of the library."""
    plan = plan_cell(cell, catalogue)
    if isinstance(cell, CapArray):
        return build_cap(cell, plan)
    if isinstance(cell, ResArray):
        return build_res(cell, plan)
    return build_array(cell, plan)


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
        drawings = [(cell, build_cell(cell, args.catalogue)) for cell in cells]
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
