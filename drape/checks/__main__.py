"""Run the layout checks on primitive GDS files"""

import argparse
import importlib
import sys

from drape.checks.gds import LAYERS, CheckError, Gds

CHECKS = ("centroid", "dummies", "ring", "latchup", "spacing")


def parse_groups(texts):
    """Matched groups from --group, each a comma list of devices: GATE/DRAIN/SOURCE, the two terminals of a
    resistor as P/N, or PLUS for a capacitor."""
    groups = []
    for text in texts:
        group = []
        for device in text.split(","):
            nets = tuple(net.strip() for net in device.split("/"))
            if len(nets) not in (1, 2, 3) or not all(nets):
                raise CheckError(f"--group {text!r}: a device is GATE/DRAIN/SOURCE, a resistor's P/N or a "
                                 f"capacitor's PLUS net, not {device!r}")
            group.append(nets)
        groups.append(tuple(group))
    return groups


def library_cell(name, settings=()):
    """The library's cell of this name at the given settings, or None for a cell that the library does not know."""
    from drape.cells import CellError
    from drape.library import CELLS, make_cell

    if name not in CELLS:
        if settings:
            raise CheckError(f"{name} is not a cell of the library, so --set does not apply to it")
        return None
    try:
        return make_cell(name, settings)
    except CellError as error:
        raise CheckError(str(error)) from None


def groups_of(cell):
    """The matched group that a library cell declares, or none; none for other cells."""
    return [cell.matched] if cell is not None and cell.matched else []


def exemptions_of(cell):
    """The checks that do not apply to a library cell, with the reason; none for other cells."""
    return dict(getattr(cell, "not_applicable", {}))


def declared_groups(name, settings=()):
    """The matched group that the library declares for a cell of this name, or none."""
    return groups_of(library_cell(name, settings))


def not_applicable(name, settings=()):
    """The checks that do not apply to a library cell of this name, with the reason."""
    return exemptions_of(library_cell(name, settings))


def port_labels(gds):
    """Every label text of the GDS, on any metal."""
    return {text for layer in LAYERS if layer.endswith(".text") for text, _, _ in gds.texts(layer)}


def foreign_labels(gds, cell, settings):
    """Why the library's declaration does not describe this GDS, or None when its labels are the cell's ports."""
    found = port_labels(gds)
    if cell is None or found == set(cell.ports):
        return None
    size = f"with --set {' --set '.join(settings)}" if settings else "at its own size"
    return (f"{gds.name}: the GDS is labelled {' '.join(sorted(found)) or 'nowhere'}, but the library's {gds.name} "
            f"{size} has the ports {' '.join(cell.ports)}; give the settings that it was drawn with (--set "
            f"NAME=VALUE) or its matched group (--group)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="layout checks that read only the GDS")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--check", action="append", choices=CHECKS,
                        help="run only these checks, also on a cell that they do not apply to")
    parser.add_argument("--group", action="append", default=[], metavar="G/D/S,G/D/S|P1/N,P2/N|PLUS_A,PLUS_B",
                        help="a matched group for the centroid check, in place of the library's declaration")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a parameter of the library cells named by the GDS files, as drape.build takes it")
    args = parser.parse_args(argv)

    failed = broken = skipped = 0
    for path in args.gds:
        # read the file and make its library cell once; when either fails, every check reports why
        try:
            gds, problem = Gds(path), None
            cell = library_cell(gds.name, args.set)
        except CheckError as error:
            gds, cell, problem = None, None, error

        # a GDS labelled otherwise than the library cell gets neither its declaration nor its exemptions
        foreign = foreign_labels(gds, cell, args.set) if gds else None
        exempt = exemptions_of(cell) if gds and not foreign and not args.check else {}

        for name in args.check or CHECKS:
            if name in exempt:
                print(f"N/A {name}: {gds.name}: {exempt[name]}")
                skipped += 1
                continue
            print(f"== {name}: {path}")
            try:
                if problem:
                    raise problem
                if args.group:
                    groups = parse_groups(args.group)
                elif foreign and name == "centroid":
                    raise CheckError(foreign)
                else:
                    groups = groups_of(cell)
                violations = importlib.import_module(f"drape.checks.{name}").check(gds, groups)
            except CheckError as error:
                print(f"CANNOT RUN {name}: {error}")
                broken += 1
                continue
            for violation in violations:
                print(f"VIOLATION {name}: {gds.name}: {violation}")
            print(f"{'FAIL' if violations else 'PASS'} {name}: {gds.name}, {len(violations)} violations")
            failed += bool(violations)

    print(f"checks: {failed} failed, {broken} could not run, {skipped} not applicable")
    return 2 if broken else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
