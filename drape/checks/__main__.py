"""Run the layout checks on primitive GDS files"""

import argparse
import importlib
import sys

from drape.checks.gds import CheckError, Gds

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


def library_cell(name):
    """The library's cell of this name, or None for a cell that the library does not know."""
    from drape.cells import CELLS, make_cell

    return make_cell(name) if name in CELLS else None


def declared_groups(name):
    """The matched group that the library declares for a cell of this name, or none."""
    cell = library_cell(name)
    if cell is None or not cell.matched:
        return []
    return [cell.matched]


def not_applicable(name):
    """The checks that do not apply to a library cell, with the reason; none for other cells."""
    cell = library_cell(name)
    return dict(getattr(cell, "not_applicable", {}))


def main(argv=None):
    parser = argparse.ArgumentParser(description="layout checks that read only the GDS")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--check", action="append", choices=CHECKS,
                        help="run only these checks, also on a cell that they do not apply to")
    parser.add_argument("--group", action="append", default=[], metavar="G/D/S,G/D/S|P1/N,P2/N|PLUS_A,PLUS_B",
                        help="a matched group for the centroid check, in place of the library's declaration")
    args = parser.parse_args(argv)

    failed = broken = skipped = 0
    for path in args.gds:
        # read the file once; when it cannot be read, every check reports why
        try:
            gds, problem = Gds(path), None
        except CheckError as error:
            gds, problem = None, error
        exempt = not_applicable(gds.name) if gds and not args.check else {}

        for name in args.check or CHECKS:
            if name in exempt:
                print(f"N/A {name}: {gds.name}: {exempt[name]}")
                skipped += 1
                continue
            print(f"== {name}: {path}")
            try:
                if problem:
                    raise problem
                groups = parse_groups(args.group) if args.group else declared_groups(gds.name)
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
