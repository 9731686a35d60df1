"""Input-stage gm over the common mode"""

import math
import re
import sys

from drape.bench import post, state
from drape.bench.state import StateError

FREQUENCY = 100e3
FIELDS = ("cm", "out_error", "vid", "gain_50k", "gain_100k", "gain_200k", "cc")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEP_MAX = 0.1
HOLD_MAX = 1e-3
FLAT_MAX_PCT = 1.0


class GmCmError(ValueError):
    """A gm_cm log that does not hold a whole, valid sweep."""


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise GmCmError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise GmCmError(f"{what} is not finite: {text!r}")
    return value


def read_point(line):
    """One common mode of the sweep from its gm_cm_point line."""
    words = line.split()
    if words[:1] != ["gm_cm_point"] or words[1::2] != list(FIELDS) or len(words) != 1 + 2 * len(FIELDS):
        raise GmCmError(f"garbled line: {line.strip()!r}")
    point = {name: number(text, name) for name, text in zip(FIELDS, words[2::2])}
    if min(point[name] for name in ("gain_50k", "gain_100k", "gain_200k", "cc")) <= 0:
        raise GmCmError(f"a gain or capacitance that is not positive: {line.strip()!r}")
    return point


def read_sweep(log):
    """The supply and the points of the sweep, checked to run from 0 V to the supply in steps of at most 0.1 V."""
    # read the supply and the number of steps
    lines = log.splitlines()
    supplies = [line.split() for line in lines if line.split()[:1] == ["gm_cm_supply"]]
    if len(supplies) != 1:
        raise GmCmError(f"{len(supplies)} gm_cm_supply lines in the log, not 1")
    words = supplies[0]
    if len(words) != 4 or words[2] != "steps":
        raise GmCmError(f"garbled line: {' '.join(words)!r}")
    supply = number(words[1], "the supply")
    steps = number(words[3], "the number of steps")
    if supply <= 0 or steps < 1 or steps != int(steps):
        raise GmCmError(f"a supply of {supply:g} V in {steps:g} steps")

    # check the points against both ends of the sweep and its step
    points = [read_point(line) for line in lines if line.split()[:1] == ["gm_cm_point"]]
    if len(points) != steps + 1:
        raise GmCmError(f"{len(points)} points in the log, not the {int(steps) + 1} of the sweep")
    modes = [point["cm"] for point in points]
    if abs(modes[0]) > 1e-6 or abs(modes[-1] - supply) > 1e-6:
        raise GmCmError(f"the sweep runs from {modes[0]:g} V to {modes[-1]:g} V, not from 0 V to {supply:g} V")
    for low, high in zip(modes, modes[1:]):
        if not 0 < high - low <= STEP_MAX + 1e-6:
            raise GmCmError(f"a step from {low:g} V to {high:g} V")
    return supply, points


def gm(point):
    """Transconductance from the gain in the -20 dB/decade region."""
    return point["gain_100k"] * 2 * math.pi * FREQUENCY * point["cc"]


def flatness_pct(point):
    """Spread of gain times frequency over 50, 100 and 200 kHz, in percent of its mean."""
    products = [point["gain_50k"] * 50e3, point["gain_100k"] * 100e3, point["gain_200k"] * 200e3]
    return 100 * (max(products) - min(products)) / (sum(products) / len(products))


def deviation_pct(values):
    """100 (greatest - least) / (greatest + least)."""
    return 100 * (max(values) - min(values)) / (max(values) + min(values))


def figures(points):
    """The printed figures of one sweep, or an error where the sweep does not measure gm."""
    # refuse points where the output left half the supply or the gain left the 1/f region
    loose = [point["cm"] for point in points if abs(point["out_error"]) > HOLD_MAX]
    if loose:
        raise GmCmError(f"the output is more than {HOLD_MAX * 1e3:g} mV from half the supply at "
                        f"{', '.join(f'{mode:g}' for mode in loose)} V")
    bent = [point["cm"] for point in points if flatness_pct(point) > FLAT_MAX_PCT]
    if bent:
        raise GmCmError(f"gain times frequency is not flat to {FLAT_MAX_PCT:g}% from 50 kHz to 200 kHz at "
                        f"{', '.join(f'{mode:g}' for mode in bent)} V")

    # pick the least and greatest gm and where they occur
    values = [gm(point) for point in points]
    greatest = max(range(len(points)), key=values.__getitem__)
    least = min(range(len(points)), key=values.__getitem__)
    return {
        "gm_dev_pct": deviation_pct(values),
        "gm_max_s": values[greatest],
        "gm_min_s": values[least],
        "cm_gm_max_v": points[greatest]["cm"],
        "cm_gm_min_v": points[least]["cm"],
        "gm_cm_low_s": values[0],
        "gm_cm_high_s": values[-1],
        "cc_f": points[0]["cc"],
        "flat_dev_pct": max(flatness_pct(point) for point in points),
        "out_error_max_v": max(abs(point["out_error"]) for point in points),
    }


def point_count(log):
    """How many common modes the log reports, each of which holds its operating point."""
    return sum(1 for line in log.splitlines() if line.split()[:1] == ["gm_cm_point"])


def measure(folder):
    """The figures of one run folder."""
    return figures(read_sweep((folder / "run.log").read_text())[1])


def main(argv=None):
    return post.main(state.confirmed(measure, point_count, "gm_cm"), (GmCmError, StateError), argv)


if __name__ == "__main__":
    sys.exit(main())
