"""Wide-metal spacing check"""

import klayout.db as db

from drape.checks.gds import CheckError

# rule, layer, width, run and space in um (SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25)
RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# The wide part of a layer is its opening by half the width, which keeps exactly the metal wider
# than the width. It is checked against all metal of the layer, so the space to other polygons,
# notches and holes of one polygon are all covered. A narrow branch of a wide polygon is not wide
# itself. A parallel run is judged edge by edge, so a run that jogs counts as several short runs.
# The inductor regions that TM2.bR exempts are not read, so TopMetal2 inside them is checked too.


def units(gds, value):
    """A length in um as a whole number of database units."""
    count = round(value / gds.dbu)
    if abs(count * gds.dbu - value) > 1e-9:
        raise CheckError(f"{gds.path}: {value} um is off the {gds.dbu} um grid")
    return count


def facing(metal, wide, space, run):
    """Edge pairs from the wide metal to other metal closer than space, over a run above run; one per place."""
    # switch shielding off, because an edge of the metal shields the wide edge that lies on it
    # and two wide lines would go unseen; min_projection is inclusive, so one unit is added
    pairs = metal.separation_check(wide, space, False, db.Region.Euclidian, None, run + 1, None, False)

    # keep one pair of the two that two facing wide edges give
    places = {}
    for pair in pairs.each():
        box = pair.bbox()
        places.setdefault((box.left, box.bottom, box.right, box.top, pair.distance()), pair)
    return list(places.values())


def projection(pair):
    """Run of the first edge along the second, in database units."""
    edge = pair.second
    length = edge.length()
    steps = [((point.x - edge.p1.x) * edge.dx() + (point.y - edge.p1.y) * edge.dy()) / length
             for point in (pair.first.p1, pair.first.p2)]
    return max(0.0, min(max(steps), length) - max(min(steps), 0.0))


def width_behind(wide, edge, reach):
    """Width of the wide metal behind one of its edges, along the inward normal."""
    strip = db.Edges([edge]).extended_in(reach)
    piece = (wide & strip).interacting(db.Edges([edge]))
    normal = (edge.dy() / edge.length(), -edge.dx() / edge.length())
    return max((point.x - edge.p1.x) * normal[0] + (point.y - edge.p1.y) * normal[1]
               for polygon in piece.each() for point in polygon.each_point_hull())


def check(gds, groups):
    violations = []
    checked = 0
    for layer in dict.fromkeys(rule[1] for rule in RULES):
        metal = gds.region(layer)
        if metal.is_empty():
            print(f"spacing {layer}: absent")
            continue
        checked += 1
        print(f"spacing {layer}: {metal.count()} shapes")
        reach = metal.bbox().width() + metal.bbox().height()

        for rule, _, width, run, space in (rule for rule in RULES if rule[1] == layer):
            width_units, run_units, space_units = (units(gds, value) for value in (width, run, space))
            if width_units % 2:
                raise CheckError(f"{gds.path}: width {width} um of {rule} is an odd number of database units")

            # find the wide parts
            wide = metal.sized(-width_units // 2).sized(width_units // 2)
            if wide.is_empty():
                print(f"  {rule}: no line wider than {width} um")
                continue

            # count the facing pairs within twice the limit, then take those inside it
            near = facing(metal, wide, 2 * space_units, run_units)
            least = min((pair.distance() for pair in near), default=None)
            found = facing(metal, wide, space_units, run_units)
            closest = f", least space {gds.um(least):.3f} um" if near else ""
            print(f"  {rule}: {wide.count()} wide parts over {width} um, {len(near)} pairs within "
                  f"{2 * space:g} um over a run above {run:g} um{closest}, {len(found)} under {space} um")

            # name each place
            for pair in sorted(found, key=lambda pair: (pair.bbox().left, pair.bbox().bottom)):
                line = width_behind(wide, pair.second, reach)
                message = (f"{rule} {layer} at {gds.where(pair.bbox())}: space {gds.um(pair.distance()):.3f} um "
                           f"< {space} um beside a line {gds.um(line):.3f} um wide over a run of "
                           f"{gds.um(projection(pair)):.3f} um")
                print(f"    {message}")
                violations.append(message)

    if not checked:
        raise CheckError(f"{gds.path}: no Metal1 to Metal5 or TopMetal2 in {gds.name}, nothing to check")
    return violations
