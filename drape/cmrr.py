"""Common-mode rejection of the cmrr bench"""

import os
import sys
from pathlib import Path

from drape.psrr import RejectionError, gain_at, read_runs, rejection_db

# each run of the bench; both drive v(inp), the input source alone or the common mode
RUNS = ("signal", "common")


def figures(folder, runs):
    """The differential gain over the common-mode gain at 1 kHz."""
    folder = Path(folder)
    gains = {name: gain_at(folder / raw, "v(out)", "v(inp)") for name, raw in runs.items()}
    return {"cmrr_1khz_db": rejection_db(gains["signal"], gains["common"], "cmrr")}


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or [os.environ.get("SIGNOFF_DIR", "")])[0])
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        print(f"error: cannot read {folder / 'run.log'}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        result = figures(folder, read_runs(log, "cmrr", RUNS))
    except RejectionError as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
