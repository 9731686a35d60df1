"""Operating points that the op-amp holds"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from drape.bench import post

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HOLD = re.compile(rf"hold (\S.*?): window_s ({NUMBER}) supply_a ({NUMBER}) ({NUMBER}) "
                  rf"output_v ({NUMBER}) ({NUMBER})")
VALUE = re.compile(rf"value (\w+) ({NUMBER})")

# how far a held operating point may move over its window
SUPPLY_MOVE_MAX = 0.01
OUTPUT_MOVE_MAX_V = 0.5e-3


class StateError(ValueError):
    """A bench whose operating point is not shown to be held."""


@dataclass(frozen=True)
class Hold:
    label: str
    window_s: float
    supply_start_a: float
    supply_end_a: float
    output_start_v: float
    output_end_v: float


def where():
    """The corner and mismatch seed of this run, as signoff names them."""
    corner = os.environ.get("SIGNOFF_CORNER") or "an unnamed corner"
    seed = os.environ.get("SIGNOFF_SEED")
    return f"{corner}, seed {seed}" if seed else corner


def read_holds(log):
    """Every hold line of a log, each read whole, with finite numbers, a positive window and a supply current."""
    holds = []
    for line in log.splitlines():
        if not line.startswith("hold "):
            continue
        match = HOLD.fullmatch(line.strip())
        if not match:
            raise StateError(f"garbled hold line: {line.strip()!r}")
        numbers = [float(text) for text in match.groups()[1:]]
        if not all(math.isfinite(number) for number in numbers):
            raise StateError(f"a hold line with a value that is not finite: {line.strip()!r}")
        hold = Hold(match[1], *numbers)
        if hold.window_s <= 0 or hold.supply_start_a <= 0:
            raise StateError(f"a hold line without a positive window and supply current: {line.strip()!r}")
        holds.append(hold)
    return holds


def movements(hold):
    """What moved further than a held operating point may, one phrase each."""
    found = []
    supply_move = abs(hold.supply_end_a - hold.supply_start_a) / hold.supply_start_a
    if supply_move > SUPPLY_MOVE_MAX:
        found.append(f"the supply current went from {hold.supply_start_a * 1e6:.6g} uA to "
                     f"{hold.supply_end_a * 1e6:.6g} uA ({supply_move * 100:.3g} %, at most "
                     f"{SUPPLY_MOVE_MAX * 100:g} %)")
    output_move = abs(hold.output_end_v - hold.output_start_v)
    if output_move > OUTPUT_MOVE_MAX_V:
        found.append(f"the output went from {hold.output_start_v:.6g} V to {hold.output_end_v:.6g} V "
                     f"({output_move * 1e3:.3g} mV, at most {OUTPUT_MOVE_MAX_V * 1e3:g} mV)")
    return found


def confirm(log, count, bench="the bench"):
    """The log's holds, where there are exactly count and none moved; otherwise StateError."""
    if count < 1:
        raise StateError(f"{bench} at {where()}: no operating point to confirm")
    holds = read_holds(log)
    if len(holds) != count:
        raise StateError(f"{bench} at {where()}: {len(holds)} hold lines, not {count}, so an operating point "
                         f"is not confirmed")
    for hold in holds:
        found = movements(hold)
        if found:
            raise StateError(f"{hold.label} at {where()}: the operating point is not held over "
                             f"{hold.window_s * 1e6:g} us, so it is not the powered-up state: {'; '.join(found)}")
    return holds


def read_values(log):
    """The values that a deck printed as "value NAME NUMBER", each once and finite."""
    values = {}
    for line in log.splitlines():
        if not line.startswith("value "):
            continue
        match = VALUE.fullmatch(line.strip())
        if not match:
            raise StateError(f"garbled value line: {line.strip()!r}")
        value = float(match[2])
        if not math.isfinite(value) or match[1] in values:
            raise StateError(f"a value that is not finite or is repeated: {line.strip()!r}")
        values[match[1]] = value
    if not values:
        raise StateError("the log holds no value line")
    return values


def confirmed(measure, holds, bench):
    """measure(folder) run only after the folder's log confirms the bench's held operating points.

    holds is their count, or a function that reads the count from the log. A log that reports no
    point is left to measure, whose own error says what is missing.
    """
    def run(folder):
        log = (Path(folder) / "run.log").read_text(errors="replace")
        count = holds(log) if callable(holds) else holds
        if count < 1:
            measure(folder)
        confirm(log, count, bench)
        return measure(folder)
    return run


def values(folder):
    """The values that the deck in a run folder printed."""
    return read_values((Path(folder) / "run.log").read_text(errors="replace"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="confirm a bench's held operating points, then print its values")
    parser.add_argument("--bench", required=True, help="the bench's name, for messages")
    parser.add_argument("--holds", type=int, required=True, help="operating points that the deck holds")
    parser.add_argument("folder", nargs="?", help="run folder (default: SIGNOFF_DIR)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = [arguments.folder] if arguments.folder else []
    return post.main(confirmed(values, arguments.holds, arguments.bench), StateError, folder)


if __name__ == "__main__":
    sys.exit(main())
