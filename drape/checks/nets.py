"""Nets and MOS fingers traced from the drawing"""

from dataclasses import dataclass, replace

import klayout.db as db

from drape.checks.gds import CheckError

# conductors and the cuts between them, top down
CONDUCTORS = ("Metal3", "Metal2", "Metal1", "poly", "diffusion", "tap")
CUTS = (("Via2", "Metal3", "Metal2"), ("Via1", "Metal2", "Metal1"),
        ("Cont", "Metal1", "poly"), ("Cont", "Metal1", "diffusion"), ("Cont", "Metal1", "tap"))
LABEL_LAYERS = ("Metal1", "Metal2", "Metal3")


@dataclass(frozen=True)
class Finger:
    """One gate stripe over device diffusion, with the nets of its gate and of the diffusion at its sides."""

    gate: str
    sides: tuple
    area: float
    x: float
    y: float
    box: db.Box
    row: int = 0

    @property
    def diffusion(self):
        return frozenset(self.sides)

    @property
    def shorted(self):
        return len(self.sides) == 2 and set(self.sides) == {self.gate}

    def nets(self):
        return f"gate {self.gate}, diffusion {'/'.join(self.sides) or 'none'}"


class Nets:
    """Connectivity of a set of layers, with each net named by its label or by $ and its number."""

    def __init__(self, gds, regions, conductors, cuts, label_layers):
        self.regions = regions
        self.l2n = db.LayoutToNetlist(gds.name, gds.dbu)
        for name in conductors + tuple(dict.fromkeys(cut for cut, _, _ in cuts)):
            self.l2n.register(regions[name], name)
            self.l2n.connect(regions[name])
        for cut, upper, lower in cuts:
            self.l2n.connect(regions[cut], regions[upper])
            self.l2n.connect(regions[cut], regions[lower])
        self.l2n.extract_netlist()

        # name the nets from the labels on metal
        self.labels, self.names, places = {}, {}, {}
        for metal in label_layers:
            for text, x, y in gds.texts(f"{metal}.text"):
                net = self.l2n.probe_net(regions[metal], db.DPoint(x, y))
                if net is None:
                    raise CheckError(f"{gds.name}: label {text} at ({x:.3f}, {y:.3f}) lands on no {metal}")
                known = self.names.setdefault(net.cluster_id, text)
                if known != text:
                    raise CheckError(f"{gds.name}: labels {known} and {text} at ({x:.3f}, {y:.3f}) name one net")
                if self.labels.setdefault(text, net.cluster_id) != net.cluster_id:
                    first = places[text]
                    raise CheckError(f"{gds.name}: label {text} names two unconnected nets, "
                                     f"at ({first[0]:.3f}, {first[1]:.3f}) and ({x:.3f}, {y:.3f})")
                places.setdefault(text, (x, y))

    def at(self, layer, point):
        """Name of the net of a layer at a point in database units, or None where the layer is absent."""
        net = self.l2n.probe_net(self.regions[layer], point)
        if net is None:
            return None
        return self.names.get(net.cluster_id, f"${net.cluster_id}")


@dataclass
class Traced:
    fingers: list
    labels: dict
    ring: set
    rows: list
    nets: Nets


def centroid(polygon):
    """Area and area-weighted centre of a polygon in database units."""
    area = cx = cy = 0.0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for points in contours:
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            area += cross
            cx += (first.x + second.x) * cross
            cy += (first.y + second.y) * cross
    return abs(area) / 2, cx / (3 * area), cy / (3 * area)


def inside(polygon):
    """A point inside a polygon, the mean corner of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def in_rows(items):
    """Number items with a box bottom up: items whose y extents overlap share a row, sorted by x."""
    items = sorted(items, key=lambda item: (item.box.bottom, item.box.left))
    rows, numbered, top = [], [], None
    for item in items:
        if top is None or item.box.bottom >= top:
            rows.append([])
            top = item.box.top
        top = max(top, item.box.top)
        numbered.append(replace(item, row=len(rows)))
        rows[-1].append(numbered[-1])
    for row in rows:
        row.sort(key=lambda item: item.x)
    return numbered, rows


def layers(gds):
    """The conducting and cut layers, with diffusion split into taps, gates and source/drain."""
    found = {name: gds.region(name) for name in ("Activ", "GatPoly", "Cont", "NWell", "pSD",
                                                   "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        if found[name].is_empty():
            raise CheckError(f"{gds.name}: layer {name} holds no shape")

    # sort the diffusion: ptap is pSD outside the well, ntap is the well without pSD
    activ, well, psd = found["Activ"], found["NWell"], found["pSD"]
    found["tap"] = ((activ & psd) - well) + ((activ & well) - psd)
    device = activ - found["tap"]
    found["gate"] = device & found["GatPoly"]
    found["diffusion"] = device - found["GatPoly"]
    found["poly"] = found.pop("GatPoly")
    return found


def trace(gds, fingers_needed=True):
    """Extract the nets of a Gds and every gate finger over device diffusion.

    With fingers_needed false, a cell without gate fingers (a resistor) is traced too."""
    regions = layers(gds)
    if fingers_needed and regions["gate"].is_empty():
        raise CheckError(f"{gds.name}: no GatPoly crosses device Activ")
    nets = Nets(gds, regions, CONDUCTORS, CUTS, LABEL_LAYERS)

    # read each finger's gate net and the diffusion on its two sides
    fingers = []
    for polygon in regions["gate"].each():
        finger = db.Region(polygon)
        sides = (finger.sized(2) - finger) & regions["diffusion"]
        area, x, y = centroid(polygon)
        fingers.append(Finger(
            gate=nets.at("poly", inside(polygon)),
            sides=tuple(sorted(nets.at("diffusion", inside(side)) for side in sides.each())),
            area=area * gds.dbu ** 2, x=x * gds.dbu, y=y * gds.dbu, box=polygon.bbox()))
    fingers, rows = in_rows(fingers)

    ring = {nets.at("tap", inside(polygon)) for polygon in regions["tap"].each()}
    print(f"{gds.name}: {len(fingers)} gate fingers in {len(rows)} row{'s' * (len(rows) != 1)}, "
          f"labels {' '.join(sorted(nets.labels)) or 'none'}, tap on {' '.join(sorted(ring)) or 'nothing'}")
    return Traced(fingers, nets.labels, ring, rows, nets)


def require_labels(gds, traced, nets):
    """Stop when a net that a check needs has no label in the drawing."""
    for net in nets:
        if net not in traced.labels:
            raise CheckError(f"{gds.name}: the GDS has no label {net}")
