"""Row plans from the catalogue"""

import json
from dataclasses import dataclass, field
from pathlib import Path

from drape.cells import DUMMY, CellError
from drape.passives import CapArray, ResArray
from drape.taps import LATCHUP_REACH, choose_taps, farthest_from_ties, stack_rows

# drawing distances, nm
STRAP_HEIGHT = 440
CONTACT = 160
GATE_BAR_ENCLOSURE = 90
TRACK_WIDTH_SD = 1500
TRACK_SPACE_SD = 400
TRACK_WIDTH_MIN = 300  # Via1 with its Metal2 end cover
TRACK_DROP = 600
TRACK_WIDTH_G = 500
TRACK_SPACE_G = 400
STUB_WIDTH = 300
THICK_OXIDE_MARGIN = 340  # TGO.c over GatPoly
RING_CLEARANCE = 1000
RING_WIDTH = 700
ROW_GAP = 1000
ISLAND_GAP = 600  # Activ space between units of different sources
TAP_CLEARANCE = 1000

# the kit's least TopMetal1 width (TM1.a), nm
TOP_METAL_WIDTH = 1640

MOS_KEYS = ("library", "pcell", "params", "activ", "gates", "strips", "finger_pitch", "bbox", "implant")
CAP_KEYS = ("library", "pcell", "params", "bbox", "mim", "metal5", "topmetal1")
RES_KEYS = ("library", "pcell", "params", "bbox", "body", "pads")


def micrometres(nm):
    """A distance in nm as um, with every digit that it has."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def load_catalogue(folder, variant, keys=MOS_KEYS):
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
    for key in keys:
        if key not in entry:
            raise CellError(f"catalogue entry {path} has no {key!r}")
    return entry


def row_tracks(cell, row):
    """Metal2 nets over the diffusion and above the gate strap of one row, bottom first."""
    diffusion, gates = [], []
    for slot in row:
        drain, gate, source = cell.nets(slot, row)
        if slot == DUMMY and cell.unit_islands:
            continue
        for net in (source, drain):
            if net not in diffusion:
                diffusion.append(net)
        if slot != DUMMY and gate not in gates:
            gates.append(gate)
    return diffusion, gates


@dataclass
class RowPlan:
    """One row of units: its tracks as (kind, net, y, width) about its origin, and its extent below and above."""

    row: tuple
    offsets: list
    below: int
    above: int
    origin: int = 0
    tracks: list = field(default_factory=list)

    @property
    def top(self):
        return self.origin + self.above

    @property
    def bottom(self):
        return self.origin - self.below

    @property
    def active(self):
        return any(slot != DUMMY for slot in self.row)


class ArrayPlan:
    """Columns, rows, tap rows and gate strap heights of a MOS cell, from its unit's catalogue entry."""

    def __init__(self, cell, entry):
        self.cell = cell
        self.entry = entry
        self.pitch = entry["finger_pitch"]
        self.ng = cell.unit.ng
        self.activ = entry["activ"]
        self.strips = entry["strips"]
        self.gates = entry["gates"]
        self.bbox = entry["bbox"]
        self.strip_center = (self.strips[0][0] + self.strips[0][2]) // 2
        self.islands = cell.unit_islands
        self.plan_columns()
        self.plan_straps()
        rows = [self.plan_row(row) for row in reversed(cell.rows)]
        self.tap_spans = self.stack(rows)

        # keep the rows top first, as the cell's pattern reads
        self.rows = rows[::-1]

    def plan_columns(self):
        """Finger columns of every slot; abutted units share a diffusion, units of different sources stand apart."""
        activ, ng, pitch = self.activ, self.ng, self.pitch
        self.step = activ[2] - activ[0] + ISLAND_GAP if self.islands else ng * pitch
        columns = {}
        for slot_index in range(max(len(row) for row in self.cell.rows)):
            for finger in range(ng + 1):
                columns[slot_index, finger] = slot_index * self.step + self.strip_center + finger * pitch
        self.xs = sorted(set(columns.values()))
        self.column = {key: self.xs.index(x) for key, x in columns.items()}

    def plan_straps(self):
        """Heights of the gate strap, its contacts and the Metal1 bar over them."""
        self.strap_y0 = self.gates[0][3]
        self.strap_y1 = self.strap_y0 + STRAP_HEIGHT
        contact_y0 = self.strap_y0 + (STRAP_HEIGHT - CONTACT) // 2
        self.bar_y0 = contact_y0 - GATE_BAR_ENCLOSURE
        self.bar_y1 = contact_y0 + CONTACT + GATE_BAR_ENCLOSURE

    def plan_row(self, row):
        """Tracks of one row: source and drain, the gate bar, then the gate tracks above it."""
        activ = self.activ
        diffusion, gate_nets = row_tracks(self.cell, row)
        offsets = []
        if diffusion:
            band = (activ[3] - activ[1]) // len(diffusion) // 20 * 20
            width = min(TRACK_WIDTH_SD, band - TRACK_SPACE_SD)

            # run source and drain over the diffusion, or below the row where the finger is too narrow
            if width >= TRACK_WIDTH_MIN:
                offsets = [("sd", net, activ[1] + band * index + band // 2, width) for index, net in enumerate(diffusion)]
            else:
                offsets = [("sd", net, activ[1] - TRACK_DROP - TRACK_WIDTH_G // 2 - index * (TRACK_WIDTH_G + TRACK_SPACE_G),
                            TRACK_WIDTH_G) for index, net in enumerate(diffusion)]
                offsets.reverse()
                offsets.append(("strip", None, (activ[1] + activ[3]) // 2, STUB_WIDTH))
        offsets.append(("bar", None, (self.bar_y0 + self.bar_y1) // 2, self.bar_y1 - self.bar_y0))
        y = self.bar_y1 + TRACK_SPACE_G + TRACK_WIDTH_G // 2
        for net in gate_nets:
            offsets.append(("gate", net, y, TRACK_WIDTH_G))
            y += TRACK_WIDTH_G + TRACK_SPACE_G
        below = max(-self.bbox[1], -(offsets[0][2] - offsets[0][3] // 2))
        above = offsets[-1][2] + offsets[-1][3] // 2
        return RowPlan(row, offsets, below, above)

    def stack(self, rows):
        """Stack the rows, bottom first, with tap rows in the fewest symmetric gaps that keep every Activ
        within reach of a tie; returns the tap rows' spans."""
        activ = self.activ
        extents = [(item.below, item.above) for item in rows]

        def reach_of(taps):
            origins, spans = stack_rows(extents, taps, ROW_GAP, TAP_CLEARANCE, RING_WIDTH)
            ring_low = origins[0] - rows[0].below - RING_CLEARANCE
            ring_high = max(origins[-1] + rows[-1].above,
                            origins[-1] + self.strap_y1 + THICK_OXIDE_MARGIN) + RING_CLEARANCE
            ties = [(ring_low - RING_WIDTH, ring_low)] + spans + [(ring_high, ring_high + RING_WIDTH)]
            return max(farthest_from_ties((origin + activ[1], origin + activ[3]), ties) for origin in origins)

        taps, reach = choose_taps(len(rows), reach_of)
        if taps is None:
            raise CellError(f"{self.cell.name}: a finger of {self.cell.unit.finger_w:g} um leaves its diffusion "
                            f"{micrometres(reach)} um from the nearest tap, over the {LATCHUP_REACH / 1000:g} um of "
                            f"LU.a and LU.b; use narrower fingers")
        origins, spans = stack_rows(extents, taps, ROW_GAP, TAP_CLEARANCE, RING_WIDTH)
        for item, origin in zip(rows, origins):
            item.origin = origin
            item.tracks = [(kind, net, origin + y, w) for kind, net, y, w in item.offsets]
        return spans


def check_plate(cell, entry):
    """Refuse a capacitor unit whose top plate, as the kit's PCell draws it, is narrower than TopMetal1 allows."""
    plate = entry["topmetal1"]
    plate_w, plate_h = plate[2] - plate[0], plate[3] - plate[1]
    if min(plate_w, plate_h) < TOP_METAL_WIDTH:
        raise CellError(f"{cell.name}: the kit draws the top plate of a {cell.unit.w:g} by {cell.unit.l:g} um "
                        f"cap_cmim {micrometres(plate_w)} by {micrometres(plate_h)} um, narrower than the least "
                        f"TopMetal1 width of {micrometres(TOP_METAL_WIDTH)} um (TM1.a); use larger units")
    return plate_w, plate_h


def plan_cell(cell, catalogue):
    """Everything the place-and-route step refuses before it draws: the catalogue entry of the cell's unit, the
    plate of a capacitor and the rows and tap rows of a MOS cell. Returns the MOS cell's plan, or the entry."""
    if isinstance(cell, CapArray):
        entry = load_catalogue(catalogue, cell.unit.variant, CAP_KEYS)
        check_plate(cell, entry)
        return entry
    if isinstance(cell, ResArray):
        return load_catalogue(catalogue, cell.unit.variant, RES_KEYS)
    return ArrayPlan(cell, load_catalogue(catalogue, cell.unit.variant))
