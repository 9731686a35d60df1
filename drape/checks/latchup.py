"""Latch-up checks LU.a and LU.b"""

import math
from fractions import Fraction

import klayout.db as db

from drape.checks.gds import CheckError

LIMIT = 20.0  # um from every part of a diffusion area to its nearest tie, LU.a and LU.b alike
SIDES = 1024


def disc(center, radius):
    step = 2 * math.pi / SIDES
    return db.Polygon([db.Point(center.x + round(radius * math.cos(step * k)), center.y + round(radius * math.sin(step * k)))
                       for k in range(SIDES)])


def reach(ties, radius, corner, slant):
    """The ties grown by radius (dbu): each edge swept to a strip, a disc of radius corner at each corner.

    A Manhattan strip lands on the grid, so it is exact; a slanted strip is drawn at radius + slant.
    """
    region = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            width = radius if dx == 0 or dy == 0 else radius + slant
            length = math.hypot(dx, dy)
            nx, ny = -dy * width / length, dx * width / length
            corners = [(edge.p1.x + nx, edge.p1.y + ny), (edge.p2.x + nx, edge.p2.y + ny),
                       (edge.p2.x - nx, edge.p2.y - ny), (edge.p1.x - nx, edge.p1.y - ny)]
            region.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in corners]))
            region.insert(disc(edge.p1, corner))
    return region.merged()


def inner(ties, radius):
    """Part of the ground within radius of the ties: discs drawn inside the circle."""
    return reach(ties, radius, radius - 1, -1)


def outer(ties, radius):
    """All of the ground within radius of the ties and a little more: discs drawn outside the circle."""
    return reach(ties, radius, radius / math.cos(math.pi / SIDES) + 1, 1)


def squared_distance(point, ties):
    """Exact squared distance in dbu from a grid point to the nearest tie."""
    best = None
    for polygon in ties.each():
        if polygon.inside(point):
            return 0
        for edge in polygon.each_edge():
            ax, ay = point.x - edge.p1.x, point.y - edge.p1.y
            dx, dy = edge.dx(), edge.dy()
            along, length = ax * dx + ay * dy, dx * dx + dy * dy
            if along <= 0:
                value = Fraction(ax * ax + ay * ay)
            elif along >= length:
                value = Fraction((point.x - edge.p2.x) ** 2 + (point.y - edge.p2.y) ** 2)
            else:
                value = Fraction((ax * ax + ay * ay) * length - along * along, length)
            best = value if best is None else min(best, value)
    return best


def within(area, ties, radius):
    """True when every point of the area lies within radius (dbu) of a tie."""
    left = area - inner(ties, radius)
    if left.is_empty():
        return True
    if not (left - outer(ties, radius)).is_empty():
        return False

    # settle the thin band between the two by the exact distance of its corners
    return all(squared_distance(edge.p1, ties) <= radius * radius for polygon in left.each() for edge in polygon.each_edge())


def worst_distance(area, ties):
    """The largest distance in dbu from a point of the area to the nearest tie, rounded up."""
    box = area.bbox() + ties.bbox()
    near, far = 0, math.ceil(math.hypot(box.width(), box.height()))
    while far - near > 1:
        middle = (near + far) // 2
        if within(area, ties, middle):
            far = middle
        else:
            near = middle
    return far


def measure(gds, rule, areas, name, ties, tie):
    """Violations of one rule: every part of every area within LIMIT of a tie."""
    if ties.is_empty():
        print(f"latchup: worst distance unbounded, no {tie}")
        return [f"{rule}: {name} at {gds.where(area.bbox())} has no {tie} in the cell" for area in areas.each()]

    # measure every area
    limit = round(LIMIT / gds.dbu)
    violations, worst = [], (0, None)
    for polygon in areas.each():
        area = db.Region(polygon)
        distance = worst_distance(area, ties)
        worst = max(worst, (distance, polygon.bbox()), key=lambda item: item[0])
        if distance > limit:
            beyond = area - inner(ties, limit)
            violations.append(f"{rule}: {name} at {gds.where(polygon.bbox())} reaches {gds.um(distance):.3f} um from "
                              f"the nearest {tie}, over {LIMIT:g} um at {gds.where(beyond.bbox())}")
    print(f"latchup: worst distance {gds.um(worst[0]):.3f} um from {name} at {gds.where(worst[1])} (limit {LIMIT:g} um)")
    return violations


def check(gds, groups):
    activ = gds.region("Activ")
    if activ.is_empty():
        raise CheckError(f"{gds.name}: no Activ in the cell")
    psd, nwell = gds.region("pSD"), gds.region("NWell")
    violations = []

    # check LU.b, N+ outside NWell against substrate ties
    nplus = activ - psd - nwell
    substrate = (activ & psd) - nwell
    print(f"latchup: {nplus.count()} N+ areas outside NWell, {substrate.count()} substrate ties")
    if nplus.is_empty():
        print("latchup: no N+ Activ outside NWell, nothing to check")
    else:
        violations += measure(gds, "LU.b", nplus, "N+ Activ", substrate, "substrate tie")

    # check LU.a, P+ in NWell against n-well ties
    pplus = activ & psd & nwell
    wells = (activ & nwell) - psd
    print(f"latchup: {pplus.count()} P+ areas in NWell, {wells.count()} n-well ties")
    if pplus.is_empty():
        print("latchup: no P+ Activ in NWell, nothing to check")
    else:
        # The kit's deck grows n-well ties inside NWell only, while this check measures straight-line distance,
        # so it is the looser of the two where an NWell is not convex or a tie sits in another NWell.
        violations += measure(gds, "LU.a", pplus, "P+ Activ in NWell", wells, "n-well tie")
    return violations
