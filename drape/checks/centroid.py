"""Common-centroid check of matched devices"""

from drape.checks.gds import CheckError
from drape.checks.nets import require_labels, trace

LIMIT = 0.005


def device_name(device):
    return "/".join(device)


def check(gds, groups):
    if not groups:
        raise CheckError(f"{gds.name}: no matched group is declared for this cell (give --group)")
    traced = trace(gds)
    require_labels(gds, traced, [net for group in groups for device in group for net in device])

    violations = []
    for number, group in enumerate(groups, 1):
        # gather each device's fingers by gate net and the set of its drain and source nets
        centres, counted = {}, set()
        for device in group:
            gate, drain, source = device
            fingers = [finger for finger in traced.fingers
                       if finger.gate == gate and len(finger.sides) == 2 and finger.diffusion == {drain, source}]
            if not fingers:
                violations.append(f"group {number}: device {device_name(device)} has no gate finger in the GDS")
                print(f"group {number}: device {device_name(device)}: no finger found")
                continue
            counted.update(map(id, fingers))
            area = sum(finger.area for finger in fingers)
            x = sum(finger.area * finger.x for finger in fingers) / area
            y = sum(finger.area * finger.y for finger in fingers) / area
            centres[device] = (x, y)
            print(f"group {number}: device {device_name(device)}: {len(fingers)} fingers, "
                  f"{area:.3f} um2, centroid ({x:.4f}, {y:.4f})")

        # show fingers on a group's gate net that no device took, such as one with an unlabelled drain
        gates = {device[0] for device in group}
        stray = [finger for finger in traced.fingers if finger.gate in gates and id(finger) not in counted]
        for finger in stray:
            print(f"group {number}: finger at ({finger.x:.3f}, {finger.y:.3f}) with {finger.nets()} is in no device")

        if len(centres) < 2:
            violations.append(f"group {number}: {len(centres)} of {len(group)} devices found, 2 or more are needed")
            continue

        # compare the spread of the centroids on each axis
        for axis, name in ((0, "x"), (1, "y")):
            low = min(centres, key=lambda device: centres[device][axis])
            high = max(centres, key=lambda device: centres[device][axis])
            spread = centres[high][axis] - centres[low][axis]
            between = f", {device_name(low)} to {device_name(high)}" if round(spread, 4) else ""
            print(f"group {number}: largest difference in {name} {spread:.4f} um{between}")
            # allow 1e-9 um of rounding, so a spread of exactly the limit passes
            if spread > LIMIT + 1e-9:
                violations.append(
                    f"group {number}: centroid of {device_name(low)} at ({centres[low][0]:.4f}, {centres[low][1]:.4f}) um "
                    f"and of {device_name(high)} at ({centres[high][0]:.4f}, {centres[high][1]:.4f}) um "
                    f"differ by {spread:.4f} um in {name}, more than {LIMIT} um")
    return violations
