"""Loop gain of the loopgain bench"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drape.bench import post, state
from drape.bench.post import RawError, read_ac as read_raw
from drape.bench.state import StateError

A0_FREQUENCY_HZ = 10.0
LOW_PHASE_DEG = 45.0
STEP_V = 0.1
EDGE_V = 0.2
TOLERANCE_V = 1e-4

SUPPLY = re.compile(r"loop gain supply: (\S+) V")
POINT = re.compile(r"loop gain point (\d+): common mode (\S+) V in (\S+) and (\S+)")


class LoopGainError(ValueError):
    """A loopgain run that cannot give its figures."""


@dataclass(frozen=True)
class Point:
    index: int
    mode_v: float
    voltage_raw: str
    current_raw: str


@dataclass(frozen=True)
class Margin:
    mode_v: float
    ugbw_hz: float
    pm_deg: float
    a0_db: float


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LoopGainError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise LoopGainError(f"{what} is not finite: {text!r}")
    return value


def read_log(log):
    """The supply and the common-mode points that the deck ran, by the lines it echoed."""
    supplies = SUPPLY.findall(log)
    if len(supplies) != 1:
        raise LoopGainError(f"the log gives the supply {len(supplies)} times, not once")
    supply = number(supplies[0], "the supply")
    if supply <= 2 * EDGE_V:
        raise LoopGainError(f"a supply of {supply} V leaves no common mode")

    points = []
    for match in POINT.finditer(log):
        index = int(match[1])
        points.append(Point(index, number(match[2], f"the common mode of point {index}"), match[3], match[4]))
    if not points:
        raise LoopGainError("the log names no loop gain point")
    indices = [point.index for point in points]
    if indices != list(range(len(points))):
        raise LoopGainError(f"the points are numbered {indices}, not 0 to {len(points) - 1}")
    return supply, points


def check_modes(supply, modes):
    """Common modes from 0.2 V to the supply less 0.2 V, at most 0.1 V apart, half the supply among them."""
    modes = sorted(modes)
    if abs(modes[0] - EDGE_V) > TOLERANCE_V or abs(modes[-1] - (supply - EDGE_V)) > TOLERANCE_V:
        raise LoopGainError(f"the common modes run from {modes[0]} V to {modes[-1]} V, "
                            f"not from {EDGE_V} V to {supply - EDGE_V:.6g} V")
    gaps = np.diff(modes)
    if np.any(gaps < TOLERANCE_V):
        raise LoopGainError(f"the common mode {modes[int(np.argmin(gaps)) + 1]:g} V appears twice")
    if np.any(gaps > STEP_V + TOLERANCE_V):
        index = int(np.argmax(gaps))
        raise LoopGainError(f"the common modes {modes[index]:g} V and {modes[index + 1]:g} V are more than "
                            f"{STEP_V} V apart")
    if not any(abs(mode - supply / 2) <= TOLERANCE_V for mode in modes):
        raise LoopGainError(f"half the supply ({supply / 2:.6g} V) is not among the common modes")


def loop_gain(voltage_run, current_run):
    """T from both injections at INN, so that a stable loop has T large and positive at low frequency.

    The voltage run gives Tv = -v(out)/v(inn) and the current run (1 A into INN) gives
    Ti = i(Vprobe)/(1 - i(Vprobe)), the current into OUT over the current into INN; then
    T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    frequency, voltage = voltage_run
    current_frequency, current = current_run
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise LoopGainError("the two injections were swept over different frequencies")
    if np.any(voltage["v(inn)"] == 0) or np.any(current["i(vprobe)"] == 1):
        raise LoopGainError("an injection run has a zero denominator")
    through_voltage = -voltage["v(out)"] / voltage["v(inn)"]
    through_current = current["i(vprobe)"] / (1 - current["i(vprobe)"])
    return frequency, (through_voltage * through_current - 1) / (through_voltage + through_current + 2)


def in_log_frequency(frequency, values, at_hz):
    """Values interpolated linearly in log frequency."""
    return np.interp(np.log10(at_hz), np.log10(frequency), values)


def margin(frequency, gain):
    """Unity-gain frequency, phase margin and the gain at 10 Hz of one loop gain.

    T must lie within 45 deg of the positive real axis at the lowest frequency. The crossing is
    interpolated in log f, |T| in log and the phase linearly. The phase margin is 180 deg plus the
    phase of T there, with the phase unwrapped from the lowest frequency, so that a single-pole
    loop gives 90 deg.
    """
    if not frequency[0] <= A0_FREQUENCY_HZ <= frequency[-1]:
        raise LoopGainError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz misses "
                            f"{A0_FREQUENCY_HZ:g} Hz")
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # check the sign at the lowest frequency
    if abs(phase[0]) >= LOW_PHASE_DEG:
        raise LoopGainError(f"T at {frequency[0]:g} Hz is {gain[0]:.4g}, {phase[0]:.1f} deg from positive: the "
                            f"probe is reversed, the open-loop gain is negative at DC (a right-half-plane "
                            f"pole), or the sweep starts above the dominant pole")

    # find the crossings of |T| = 1
    above = magnitude >= 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if not above[0]:
        raise LoopGainError(f"|T| is below 1 already at {frequency[0]:g} Hz")
    if len(falls) == 0:
        raise LoopGainError(f"|T| never falls to 1 up to {frequency[-1]:g} Hz")
    if len(rises):
        raise LoopGainError(f"|T| rises through 1 again at {frequency[rises[0] + 1]:g} Hz, "
                            f"so the margin is not that of one crossing")

    # interpolate the crossing and its phase in log f
    index = falls[0]
    span = slice(index, index + 2)
    log_frequency = np.log10(frequency[span])
    crossing = log_frequency[0] + magnitude[index] / (magnitude[index] - magnitude[index + 1]) * np.diff(
        log_frequency)[0]
    phase_there = np.interp(crossing, log_frequency, phase[span])
    a0_db = 20 * in_log_frequency(frequency, magnitude, A0_FREQUENCY_HZ)
    return 10 ** crossing, 180 + phase_there, a0_db


def margins(points, folder):
    """The margin at every common mode; any common mode that gives none fails the lot."""
    folder = Path(folder)
    found, problems = [], []
    for point in points:
        try:
            voltage_run = read_raw(folder / point.voltage_raw, ("v(out)", "v(inn)"))
            current_run = read_raw(folder / point.current_raw, ("i(vprobe)",))
            ugbw_hz, pm_deg, a0_db = margin(*loop_gain(voltage_run, current_run))
        except (LoopGainError, RawError) as error:
            problems.append(f"common mode {point.mode_v:g} V: {error}")
            print(f"loop gain failed at {problems[-1]}", file=sys.stderr)
            continue
        found.append(Margin(point.mode_v, ugbw_hz, pm_deg, a0_db))
        print(f"loop gain at {point.mode_v:g} V: ugbw {ugbw_hz / 1e6:.4g} MHz, pm {pm_deg:.4g} deg, "
              f"{a0_db:.4g} dB at 10 Hz", file=sys.stderr)
    if problems:
        raise LoopGainError(f"{len(problems)} of {len(points)} common modes give no margin, first {problems[0]}")
    return found


def figures(supply, found):
    """The least ugbw and the least phase margin over the common modes, and the gain at half the supply."""
    slowest = min(found, key=lambda item: item.ugbw_hz)
    weakest = min(found, key=lambda item: item.pm_deg)
    middle = min(found, key=lambda item: abs(item.mode_v - supply / 2))
    return {
        "ugbw_hz": slowest.ugbw_hz,
        "ugbw_cm_v": slowest.mode_v,
        "pm_deg": weakest.pm_deg,
        "pm_cm_v": weakest.mode_v,
        "a0_db": middle.a0_db,
    }


def measure(folder):
    """The figures of one run folder."""
    supply, points = read_log((folder / "run.log").read_text(errors="replace"))
    check_modes(supply, [point.mode_v for point in points])
    return figures(supply, margins(points, folder))


def main(argv=None):
    holds = state.confirmed(measure, lambda log: len(POINT.findall(log)), "loopgain")
    return post.main(holds, (LoopGainError, StateError), argv)


if __name__ == "__main__":
    sys.exit(main())
