"""Closed tap ring check"""

import klayout.db as db

from drape.checks.gds import CheckError


def merged(region):
    # Shapes that touch only at a corner stay apart, since a point carries no current.
    return region.merged(True, 0)


def holes(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def closed(polygons, what, gds):
    """Violations unless the polygons are one loop: one polygon with one hole."""
    if polygons.is_empty():
        return [f"no {what}"]
    if polygons.count() > 1:
        places = ", ".join(gds.where(polygon.bbox()) for polygon in polygons.each())
        return [f"{what} is {polygons.count()} pieces, not one loop: {places}"]
    polygon = next(polygons.each())
    if polygon.holes() == 0:
        return [f"{what} at {gds.where(polygon.bbox())} is open: no hole"]
    if polygon.holes() > 1:
        places = ", ".join(gds.where(hole.bbox()) for hole in holes(polygon).each())
        return [f"{what} at {gds.where(polygon.bbox())} has {polygon.holes()} holes, not 1: {places}"]
    return []


def strays(ring, inside, gds):
    """Violations for tap diffusion that the ring grown from its hole does not cover."""
    outer, hole = ring.bbox(), inside.bbox()
    width = min(hole.left - outer.left, hole.bottom - outer.bottom, outer.right - hole.right, outer.top - hole.top)

    # Grow the hole by the ring's narrowest margin, because a strip that runs out through the ring merges
    # with it and leaves the loop closed. This takes a ring to be one width all round, as the library draws it.
    beyond = merged(db.Region(ring) - inside.sized(width))
    return [f"tap diffusion at {gds.where(polygon.bbox())} sticks out of the ring beyond its width of "
            f"{gds.um(width):.3f} um" for polygon in beyond.each()]


def check(gds, groups):
    activ = gds.region("Activ")
    if activ.is_empty():
        raise CheckError(f"{gds.name}: no Activ in the cell")
    psd, nwell = gds.region("pSD"), gds.region("NWell")
    ptap = merged((activ & psd) - nwell)
    ntap = merged((activ & nwell) - psd)
    tap = merged(ptap + ntap)
    print(f"ring: {tap.count()} tap polygons ({ptap.count()} ptap, {ntap.count()} ntap), "
          f"holes {[polygon.holes() for polygon in tap.each()]}")
    if tap.is_empty():
        return [f"no tap diffusion in the cell at {gds.where(activ.bbox())}"]

    # judge the diffusion loop on its widest piece
    pieces = list(tap.each())
    ring = max(pieces, key=lambda polygon: polygon.bbox().area())
    violations = closed(db.Region(ring), "tap diffusion", gds)
    inside = holes(ring)
    if not inside.is_empty():
        violations += strays(ring, inside, gds)

    # count the other pieces in the hole as inner taps
    inner = 0
    for polygon in pieces:
        if polygon == ring:
            continue
        if not (db.Region(polygon) - inside).is_empty():
            violations.append(f"tap diffusion at {gds.where(polygon.bbox())} lies outside the ring")
        elif polygon.holes():
            violations.append(f"tap diffusion at {gds.where(polygon.bbox())} is a second ring inside the ring")
        else:
            inner += 1
    print(f"ring: {inner} inner tap pieces")

    # look for every other Activ in the hole
    others = merged(activ - tap)
    outside = merged(others - inside)
    print(f"ring: Activ inside {others.count() - others.interacting(outside).count()} of {others.count()}")
    violations += [f"Activ at {gds.where(polygon.bbox())} lies outside the ring" for polygon in outside.each()]

    # Clip the Metal1 to the ring diffusion, because straps from the ring into the cell (device_array)
    # add holes of their own and can close a loop that is open on the ring.
    metal = merged(gds.region("Metal1") & db.Region(ring))
    print(f"ring: Metal1 over the ring {metal.count()} polygons, holes {[polygon.holes() for polygon in metal.each()]}")
    problems = closed(metal, "Metal1 over the ring", gds)
    if not problems and not (inside - holes(next(metal.each()))).is_empty():
        problems = [f"Metal1 loop at {gds.where(metal.bbox())} does not go around the ring's inside"]
    return violations + problems
