"""Common-mode rejection of the cmrr bench"""

import sys
from pathlib import Path

from drape.bench import post, state
from drape.bench.post import RawError
from drape.bench.psrr import RejectionError, gain_at, read_runs, rejection_db
from drape.bench.state import StateError

# each run of the bench; both drive v(inp), the input source alone or the common mode
RUNS = ("signal", "common")


def figures(folder, runs):
    """The differential gain over the common-mode gain at 1 kHz."""
    folder = Path(folder)
    gains = {name: gain_at(folder / raw, "v(out)", "v(inp)") for name, raw in runs.items()}
    return {"cmrr_1khz_db": rejection_db(gains["signal"], gains["common"], "cmrr")}


def measure(folder):
    """The figure of one run folder."""
    return figures(folder, read_runs((folder / "run.log").read_text(errors="replace"), "cmrr", RUNS))


def main(argv=None):
    return post.main(state.confirmed(measure, 1, "cmrr"), (RejectionError, RawError, StateError), argv)


if __name__ == "__main__":
    sys.exit(main())
