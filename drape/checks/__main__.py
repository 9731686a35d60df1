"""Run the layout checks on primitive GDS files"""

import argparse
import importlib
import sys

from drape.checks.gds import CheckError, Gds

CHECKS = ("centroid", "dummies", "ring", "latchup", "spacing")


def parse_groups(texts):
    """Matched groups from --group, each a comma list of GATE/DRAIN/SOURCE nets."""
    groups = []
    for text in texts:
        group = []
        for device in text.split(","):
            nets = tuple(net.strip() for net in device.split("/"))
            if len(nets) != 3 or not all(nets):
                raise CheckError(f"--group {text!r}: a device is GATE/DRAIN/SOURCE, not {device!r}")
            group.append(nets)
        groups.append(tuple(group))
    return groups


def declared_groups(name):
    """The matched group that the library declares for a cell of this name, or none."""
    from drape.cells import CELLS, make_cell

    if name not in CELLS:
        return []
    return [make_cell(name).matched]


def main(argv=None):
    parser = argparse.ArgumentParser(description="layout checks that read only the GDS")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--check", action="append", choices=CHECKS, help="run only these checks")
    parser.add_argument("--group", action="append", default=[], metavar="G/D/S,G/D/S",
                        help="a matched group for the centroid check, in place of the library's declaration")
    args = parser.parse_args(argv)

    failed = broken = 0
    for path in args.gds:
        for name in args.check or CHECKS:
            print(f"== {name}: {path}")
            try:
                gds = Gds(path)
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

    print(f"checks: {failed} failed, {broken} could not run")
    return 2 if broken else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
