"""End dummies of every row"""

from drape.checks import resistors
from drape.checks.gds import CheckError
from drape.checks.nets import require_labels, trace

RING = "B"


def judge(gds, rows, title, kind, kinds, is_dummy, wanted):
    """Violations of the leftmost and the rightmost item of each row that is not a dummy."""
    violations = []
    for number, row in enumerate(rows, 1):
        bottom = min(item.box.bottom for item in row) * gds.dbu
        top = max(item.box.top for item in row) * gds.dbu
        ends = (("left", row[0]), ("right", row[-1]))
        print(f"{title} {number} (y {bottom:.3f} to {top:.3f}): {len(row)} {kinds}, "
              + ", ".join(f"{side} end {item.nets()}" for side, item in ends))
        for side, item in ends:
            if not is_dummy(item):
                violations.append(f"{title} {number}: {side} end {kind} at ({item.x:.3f}, {item.y:.3f}) um "
                                  f"has {item.nets()}, {wanted}")
    return violations


def check(gds, groups):
    traced = trace(gds, fingers_needed=False)
    found = resistors.trace(gds, traced)
    if not traced.fingers and not found.bodies:
        raise CheckError(f"{gds.name}: no GatPoly crosses device Activ and no PolyRes body is drawn")
    require_labels(gds, traced, [RING])
    if not traced.ring:
        raise CheckError(f"{gds.name}: no tap diffusion, so the ring's net is unknown")

    violations = []
    ring = traced.ring
    if ring != {RING}:
        violations.append(f"tap diffusion is on {' '.join(sorted(ring))}, not on {RING} alone")

    # judge the rows of gate fingers, then those of resistor bodies
    violations += judge(gds, traced.rows, "row", "finger", "fingers",
                        lambda finger: finger.gate in ring or finger.shorted,
                        f"neither a gate on the tap's net {' '.join(sorted(ring))} nor a shorted device")
    violations += judge(gds, found.rows, "resistor row", "body", "bodies",
                        lambda body: (len(body.terminals) == 2 and set(body.terminals) <= ring) or body.shorted,
                        f"neither both terminals on the tap's net {' '.join(sorted(ring))} nor shorted")
    return violations
