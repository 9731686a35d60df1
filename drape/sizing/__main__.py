"""Size opamp_r2r"""

import argparse
import sys
from pathlib import Path

from drape import opamp
from drape.runner import StudyError
from drape.sizing import design, tables
from drape.sizing.tables import SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables and the sizes of opamp_r2r")
    parser.add_argument("--tables", default=str(tables.TABLES), help="folder of the gm/ID tables")
    parser.add_argument("--sweep", action="store_true", help="sweep the tables first")
    parser.add_argument("--out", default=str(design.OUT), help="sizing file to write")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        if args.sweep:
            tables.sweep(args.tables, workers=args.workers)
        roles, summary = design.size(out.parent / "runs", args.workers, args.tables)
        text = design.toml_text(roles, summary)

        # read the text back as a sizing file before writing it
        check = out.parent / "check.toml"
        check.write_text(text)
        opamp.read_sizing(check)
        check.unlink()
    except (SizingError, StudyError, opamp.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out.write_text(text)
    print(f"sizing: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
