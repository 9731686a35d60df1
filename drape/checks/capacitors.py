"""MIM capacitors traced from the drawing"""

from dataclasses import dataclass

import klayout.db as db

from drape.checks.gds import CheckError
from drape.checks.nets import Nets, centroid, inside

# The MIM is the top plate and joins TopMetal1 through Vmim only. It never joins the Metal5 under it,
# which is the bottom plate.
CONDUCTORS = ("TopMetal1", "MIM", "Metal5", "Metal4")
CUTS = (("Vmim", "TopMetal1", "MIM"), ("TopVia1", "TopMetal1", "Metal5"), ("Via4", "Metal5", "Metal4"))
LABEL_LAYERS = ("TopMetal1", "Metal5", "Metal4")


@dataclass(frozen=True)
class Plate:
    """One MIM polygon, with the net of its top plate (PLUS) and of the Metal5 under it (MINUS)."""

    plus: str
    minus: str
    area: float
    x: float
    y: float
    box: db.Box


@dataclass
class Capacitors:
    plates: list
    labels: dict


def trace(gds):
    """Extract the nets of the MIM stack and every MIM polygon with Metal5 under it."""
    regions = {name: gds.region(name) for name in CONDUCTORS + tuple(cut for cut, _, _ in CUTS)}
    if regions["MIM"].is_empty():
        raise CheckError(f"{gds.name}: layer MIM holds no shape")
    nets = Nets(gds, regions, CONDUCTORS, CUTS, LABEL_LAYERS)

    # read each plate's nets; a MIM without Metal5 under it is no capacitor
    plates = []
    for polygon in regions["MIM"].each():
        point = inside(polygon)
        minus = nets.at("Metal5", point)
        if minus is None:
            print(f"{gds.name}: MIM at {gds.where(polygon.bbox())} has no Metal5 under it and is left out")
            continue
        area, x, y = centroid(polygon)
        plates.append(Plate(plus=nets.at("MIM", point), minus=minus,
                            area=area * gds.dbu ** 2, x=x * gds.dbu, y=y * gds.dbu, box=polygon.bbox()))

    plus = sorted({plate.plus for plate in plates})
    minus = sorted({plate.minus for plate in plates})
    print(f"{gds.name}: {len(plates)} MIM plates, PLUS on {' '.join(plus) or 'nothing'}, "
          f"MINUS on {' '.join(minus) or 'nothing'}, labels {' '.join(sorted(nets.labels)) or 'none'}")
    return Capacitors(plates, nets.labels)
