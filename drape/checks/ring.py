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
    violations = closed(tap, "tap diffusion", gds)
    ring = max(tap.each(), key=lambda polygon: polygon.bbox().area())
    inside = holes(ring)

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
