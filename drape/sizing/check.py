"""Supply current against the sizing plan"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

TOLERANCE = 0.15


class PlanError(ValueError):
    """A sizing plan or a signoff table that cannot be compared."""


def planned_iq(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise PlanError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path} is not TOML: {error}") from None
    value = data.get("plan", {}).get("iq_a")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PlanError(f"{path} has no positive [plan] iq_a")
    return float(value)


def measured_iq(path):
    """The iq row at tt, on the layout's netlist where it exists and on the schematic otherwise."""
    try:
        with open(path, newline="") as stream:
            rows = [row for row in csv.DictReader(stream) if row.get("row") == "iq" and row.get("where") == "tt"]
    except OSError as error:
        raise PlanError(f"cannot read {path}: {error.strerror}") from None
    for netlist in ("layout", "schematic"):
        found = [row for row in rows if row.get("netlist") == netlist]
        if len(found) > 1:
            raise PlanError(f"{path} has {len(found)} iq rows at tt on the {netlist}")
        if found:
            try:
                value = float(found[0].get("value"))
            except (TypeError, ValueError):
                value = math.nan
            if not (math.isfinite(value) and value > 0) or found[0].get("unit") != "A":
                raise PlanError(f"{path}: iq at tt is {found[0].get('value')!r} {found[0].get('unit')!r}, "
                                f"not a positive current in A")
            return value, netlist
    raise PlanError(f"{path} has no iq row at tt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the supply current at tt against the sizing plan")
    parser.add_argument("--sizing", default="sizing/opamp_r2r.toml")
    parser.add_argument("--values", default="build/signoff/opamp/spec/values.csv")
    args = parser.parse_args(argv)
    try:
        plan = planned_iq(args.sizing)
        value, netlist = measured_iq(args.values)
    except PlanError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    ratio = value / plan
    verdict = "agrees" if abs(ratio - 1) <= TOLERANCE else "DISAGREES"
    print(f"iq at tt on the {netlist}: {value * 1e6:.1f} uA against {plan * 1e6:.1f} uA planned, "
          f"ratio {ratio:.3f} (within {TOLERANCE:.0%}): {verdict}")
    return 0 if verdict == "agrees" else 1


if __name__ == "__main__":
    sys.exit(main())
