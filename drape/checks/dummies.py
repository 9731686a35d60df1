"""End dummies of every row"""

from drape.checks.gds import CheckError
from drape.checks.nets import require_labels, trace

RING = "B"


def check(gds, groups):
    traced = trace(gds)
    require_labels(gds, traced, [RING])
    if not traced.ring:
        raise CheckError(f"{gds.name}: no tap diffusion, so the ring's net is unknown")

    violations = []
    if traced.ring != {RING}:
        violations.append(f"tap diffusion is on {' '.join(sorted(traced.ring))}, not on {RING} alone")

    # judge the leftmost and the rightmost finger of each row
    for number, row in enumerate(traced.rows, 1):
        bottom = min(finger.box.bottom for finger in row) * gds.dbu
        top = max(finger.box.top for finger in row) * gds.dbu
        ends = (("left", row[0]), ("right", row[-1]))
        print(f"row {number} (y {bottom:.3f} to {top:.3f}): {len(row)} fingers, "
              + ", ".join(f"{side} end {finger.nets()}" for side, finger in ends))
        for side, finger in ends:
            if finger.gate not in traced.ring and not finger.shorted:
                violations.append(
                    f"row {number}: {side} end finger at ({finger.x:.3f}, {finger.y:.3f}) um has {finger.nets()}, "
                    f"neither a gate on the tap's net {' '.join(sorted(traced.ring))} nor a shorted device")
    return violations
