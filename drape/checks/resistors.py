"""Poly resistor bodies traced from the drawing"""

from dataclasses import dataclass

import klayout.db as db

from drape.checks.gds import CheckError
from drape.checks.nets import centroid, in_rows, inside


@dataclass(frozen=True)
class Body:
    """One PolyRes body, with the nets of the GatPoly heads that touch it."""

    terminals: tuple
    area: float
    x: float
    y: float
    box: db.Box
    row: int = 0

    @property
    def shorted(self):
        return len(self.terminals) == 2 and self.terminals[0] == self.terminals[1]

    def nets(self):
        return f"terminals {'/'.join(self.terminals) or 'none'}"


@dataclass
class Resistors:
    bodies: list
    rows: list
    labels: dict


def trace(gds, traced):
    """Every PolyRes body of a cell traced by nets.trace, numbered in rows like the gate fingers."""
    poly = traced.nets.regions["poly"]
    bodies = []
    for polygon in gds.region("PolyRes").each():
        body = db.Region(polygon)

        # Stop on GatPoly under a body, because the extraction would join its two ends through it.
        under = body & poly
        if not under.is_empty():
            raise CheckError(f"{gds.name}: GatPoly at {gds.where(under.bbox())} lies under the PolyRes body "
                             f"at {gds.where(polygon.bbox())}, so its terminals cannot be told apart")

        # take a terminal from each head in a collar of one database unit around the body
        heads = (body.sized(1) - body) & poly
        area, x, y = centroid(polygon)
        bodies.append(Body(
            terminals=tuple(sorted(traced.nets.at("poly", inside(head)) for head in heads.each())),
            area=area * gds.dbu ** 2, x=x * gds.dbu, y=y * gds.dbu, box=polygon.bbox()))
    bodies, rows = in_rows(bodies)
    print(f"{gds.name}: {len(bodies)} resistor bodies in {len(rows)} row{'s' * (len(rows) != 1)}")
    return Resistors(bodies, rows, traced.labels)
