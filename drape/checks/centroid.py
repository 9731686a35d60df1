"""Common-centroid check of matched devices"""

from drape.checks import capacitors, resistors
from drape.checks.gds import CheckError
from drape.checks.nets import require_labels, trace

LIMIT = 0.005


def device_name(device):
    return "/".join(device)


KINDS = {3: "mos", 2: "resistor", 1: "capacitor"}


def kind(number, group):
    """A group holds MOS devices (GATE, DRAIN, SOURCE), resistors (two terminals) or capacitors (PLUS) alone."""
    sizes = {len(device) for device in group}
    if len(sizes) == 1 and sizes <= set(KINDS):
        return KINDS[sizes.pop()]
    raise CheckError(f"group {number}: a device is GATE/DRAIN/SOURCE, a resistor's two terminals or a capacitor's "
                     f"PLUS net, all of one kind, not {', '.join(device_name(device) for device in group)}")


def mos_pieces(number, group, traced):
    """Each device's gate fingers, by gate net and the set of its drain and source nets."""
    pieces, missing, counted = {}, [], set()
    for device in group:
        gate, drain, source = device
        fingers = [finger for finger in traced.fingers
                   if finger.gate == gate and len(finger.sides) == 2 and finger.diffusion == {drain, source}]
        if not fingers:
            missing.append(f"group {number}: device {device_name(device)} has no gate finger in the GDS")
            print(f"group {number}: device {device_name(device)}: no finger found")
            continue
        counted.update(map(id, fingers))
        pieces[device] = fingers

    # show fingers on a group's gate net that no device took, such as one with an unlabelled drain
    gates = {device[0] for device in group}
    for finger in traced.fingers:
        if finger.gate in gates and id(finger) not in counted:
            print(f"group {number}: finger at ({finger.x:.3f}, {finger.y:.3f}) with {finger.nets()} is in no device")
    return pieces, missing, "fingers"


def capacitor_pieces(number, group, traced):
    """Each capacitor's MIM plates, by the net of its top plate."""
    pieces, missing = {}, []
    for device in group:
        plates = [plate for plate in traced.plates if plate.plus == device[0]]
        if not plates:
            missing.append(f"group {number}: capacitor {device[0]} reaches no MIM over Metal5 in the GDS")
            print(f"group {number}: capacitor {device[0]}: no MIM found")
            continue
        pieces[device] = plates

    # show plates that no capacitor of the group took
    plus = {device[0] for device in group}
    for plate in traced.plates:
        if plate.plus not in plus:
            print(f"group {number}: MIM at ({plate.x:.3f}, {plate.y:.3f}) with PLUS {plate.plus} is in no capacitor")
    return pieces, missing, "MIM plates"


def resistor_pieces(number, group, traced):
    """Each resistor's bodies, by the nets of their two heads."""
    pieces, missing = {}, []
    for device in group:
        bodies = [body for body in traced.bodies
                  if len(body.terminals) == 2 and sorted(body.terminals) == sorted(device)]
        if not bodies:
            missing.append(f"group {number}: resistor {device_name(device)} has no body in the GDS")
            print(f"group {number}: resistor {device_name(device)}: no body found")
            continue
        pieces[device] = bodies

    # show bodies on a group's nets that no resistor of the group took
    nets = {net for device in group for net in device}
    taken = {id(body) for found in pieces.values() for body in found}
    for body in traced.bodies:
        if nets & set(body.terminals) and id(body) not in taken:
            print(f"group {number}: body at ({body.x:.3f}, {body.y:.3f}) with {body.nets()} is in no resistor")
    return pieces, missing, "bodies"


def check(gds, groups):
    if not groups:
        raise CheckError(f"{gds.name}: no matched group is declared for this cell (give --group)")
    kinds = [kind(number, group) for number, group in enumerate(groups, 1)]

    # trace the MOS stack and the MIM stack only for the groups that need them
    traced = {}
    if "mos" in kinds:
        traced["mos"] = trace(gds)
    if "capacitor" in kinds:
        traced["capacitor"] = capacitors.trace(gds)
    if "resistor" in kinds:
        traced["resistor"] = resistors.trace(gds, trace(gds, fingers_needed=False))
    for what, found in traced.items():
        require_labels(gds, found, [net for group, of in zip(groups, kinds) if of == what
                                    for device in group for net in device])

    violations = []
    for number, (group, of) in enumerate(zip(groups, kinds), 1):
        gather = {"mos": mos_pieces, "resistor": resistor_pieces, "capacitor": capacitor_pieces}[of]
        pieces, missing, what = gather(number, group, traced[of])
        violations += missing

        # weigh each device's pieces by area
        centres = {}
        for device, found in pieces.items():
            area = sum(piece.area for piece in found)
            x = sum(piece.area * piece.x for piece in found) / area
            y = sum(piece.area * piece.y for piece in found) / area
            centres[device] = (x, y)
            print(f"group {number}: device {device_name(device)}: {len(found)} {what}, "
                  f"{area:.3f} um2, centroid ({x:.4f}, {y:.4f})")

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
