"""Offset step at the input hand-over"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from drape import pelgrom, runner
from drape.sizing.tables import SizingError

CONFIG = Path(__file__).resolve().parents[2] / "signoff" / "opamp.toml"
ROW = "handover_step_sigma"

# A 30-sample sigma reads up to this many times the true sigma at the 97.5 % bound, so the
# expectation must stay under the row's limit divided by it.
SAMPLE_FACTOR = 1.26

# roles whose mismatch reaches the input, each by the drain ports of its two sides
SIDES = {
    "input_p": ("D1", "D2"),
    "input_n": ("D1", "D2"),
    "sources_p": ("DL", "DR"),
    "summing_mirror_n": ("DA", "DB"),
}
REFERRED = ("sources_p", "summing_mirror_n")

# each end of the step: distance of the common mode from its rail, and the pair that works alone there
EDGE_V = 0.2
ENDS = {"low": "input_p", "high": "input_n"}


def step_limit(config=CONFIG):
    """The row's maximum in V, from the op-amp's sign-off configuration."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except OSError as error:
        raise SizingError(f"cannot read {config}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{config} is not TOML: {error}") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1:
        raise SizingError(f"{config} has {len(rows)} [[spec]] rows named {ROW}, not one")
    value = rows[0].get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{config}: row {ROW} has no positive max")
    return float(value)


def step_goal(config=CONFIG):
    return step_limit(config) / SAMPLE_FACTOR


def check_step(sigma, goal):
    """Refuse a sizing whose expected step sigma is above the goal."""
    if not (math.isfinite(sigma) and sigma >= 0):
        raise SizingError(f"the expected sigma of the hand-over step is {sigma!r}, not a number")
    if sigma > goal:
        raise SizingError(f"the expected sigma of the hand-over step is {sigma * 1e3:.4f} mV, "
                          f"above the goal of {goal * 1e3:.4f} mV")
    return sigma


def role_sides(netlist, role):
    """Devices of each side of a role: instance, device, w and l in um."""
    match = re.search(rf"^\.subckt opamp_r2r_{role} (.*?)^\.ends", netlist, re.M | re.S)
    if not match:
        raise SizingError(f"the netlist has no subcircuit opamp_r2r_{role}")
    sides = {port: [] for port in SIDES[role]}
    for line in match[1].splitlines()[1:]:
        words = line.split()
        if len(words) < 8 or words[1] not in sides:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:])
        if not all(sizes.get(key, "").endswith("u") for key in ("w", "l")):
            raise SizingError(f"opamp_r2r_{role}: no w and l in um on {line.strip()!r}")
        sides[words[1]].append((words[0].lower(), words[5], float(sizes["w"][:-1]), float(sizes["l"][:-1])))
    shapes = {port: sorted((device, w, l) for _, device, w, l in found) for port, found in sides.items()}
    first, second = shapes.values()
    if not first or first != second:
        raise SizingError(f"opamp_r2r_{role}: the sides {' and '.join(sides)} are not equal: {shapes}")
    return sides


def all_sides(netlist):
    return {role: role_sides(netlist, role) for role in SIDES}


def probe_name(role, instance, device, quantity="gm"):
    return f"@n.xop.x{role}.{instance}.n{device}[{quantity}]"


@dataclass(frozen=True)
class Ends:
    """gm and drain current of every side of every role at both ends, each as end: (role, port): value."""

    gm: dict
    current: dict


def header(netlist_path, vdd, seed=None):
    """Models at tt, with the kit's mismatch models when a seed is given, and the netlist."""
    mismatch = "_mismatch" if seed is not None else ""
    lines = [f".lib cornerMOShv.lib mos_tt{mismatch}", f".lib cornerRES.lib res_typ{mismatch}",
             f".lib cornerCAP.lib cap_typ{mismatch}", f".include {netlist_path}", ".temp 27", f".param vdd={vdd}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def gm_deck(name, netlist_path, vdd, common_mode, sides):
    """The buffer's operating point at a common mode, printing gm and drain current of every device of the sides."""
    probes = [probe_name(role, instance, device, quantity) for role, found in sides.items()
              for devices in found.values() for instance, device, _, _ in devices for quantity in ("gm", "ids")]
    lines = ["* opamp_r2r gm and current of the offset roles", *header(netlist_path, vdd), "Vdd vdd 0 {vdd}",
             f"Vin inp 0 {common_mode}", "Xop inp out out vdd 0 opamp_r2r", ".control", "set num_threads=1", "op"]
    lines += [f"print {probe}" for probe in probes] + [f"write {name}.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def common_modes(vdd):
    return {"low": EDGE_V, "high": vdd - EDGE_V}


def operating_points(netlist_path, vdd, sides, folder, workers=None):
    """gm and drain current of every side of every role at both ends of the step, at tt."""
    decks = {end: gm_deck(end, Path(netlist_path).resolve(), vdd, mode, sides) for end, mode in common_modes(vdd).items()}
    raws = runner.run_all(decks, folder, workers)
    found = {"gm": {}, "ids": {}}
    for end, raw in raws.items():
        log = raw.with_suffix(".log").read_text()
        values = {name.lower(): float(value) for name, value in re.findall(r"^(@\S+)\s*=\s*(\S+)", log, re.M)}
        for quantity in found:
            found[quantity][end] = {}
            for role, by_side in sides.items():
                for port, devices in by_side.items():
                    names = [probe_name(role, instance, device, quantity) for instance, device, _, _ in devices]
                    missing = [name for name in names if name not in values]
                    if missing:
                        raise SizingError(f"{end} end: no {quantity} printed for {missing[0]}")
                    # a PMOS drain current is printed negative
                    value = sum(values[name] for name in names)
                    value = abs(value) if quantity == "ids" else value
                    if not math.isfinite(value):
                        raise SizingError(f"{end} end: {quantity} of {role} {port} is {value!r}, not a number")
                    found[quantity][end][role, port] = value
    return Ends(found["gm"], found["ids"])


def side_gm(ends, end, role):
    return sum(ends.gm[end][role, port] for port in SIDES[role]) / len(SIDES[role])


def side_current(ends, end, role):
    return sum(ends.current[end][role, port] for port in SIDES[role]) / len(SIDES[role])


def side_units(sides, role):
    """Device, w and l of a side's units, which must be equal, and their count."""
    devices = next(iter(sides[role].values()))
    _, device, w, l = devices[0]
    if any((other, width, length) != (device, w, l) for _, other, width, length in devices):
        raise SizingError(f"{role}: units of unequal size")
    return device, w, l, len(devices)


def threshold_term(sides, role):
    """Pelgrom sigma of the threshold difference between the two sides of a role."""
    device, w, l, units = side_units(sides, role)
    return pelgrom.sigma_vt(pelgrom.mismatch(device).avt, w, l, units)


def current_factor_term(sides, role):
    """Sigma of the relative current difference between the two sides of a role at equal gate voltages."""
    device, w, l, units = side_units(sides, role)
    return pelgrom.sigma_beta(pelgrom.mismatch(device), w, l, units, gm_over_id=1.0)


def referred_terms(sides, ends, end):
    """Each role's threshold term and its gm over that of the pair that works alone at this end."""
    pair = ENDS[end]
    reference = side_gm(ends, end, pair)
    terms = {pair: (threshold_term(sides, pair), 1.0)}
    for role in (pair, *REFERRED):
        for value, quantity in ((side_gm(ends, end, role), "gm"), (side_current(ends, end, role), "current")):
            if not value > 0:
                raise SizingError(f"{end} end: the {quantity} of {role} is {value!r}, not positive")
    for role in REFERRED:
        terms[role] = (threshold_term(sides, role), side_gm(ends, end, role) / reference)
    return terms


def step_parts(sides, ends):
    """Each role's part of the step's sigma in V, threshold and current factor in quadrature.

    The two pairs are independent draws. A referred role is one draw that the two ends see through
    different gm ratios (threshold) or current ratios (current factor), so only the difference reaches the
    step."""
    low, high = referred_terms(sides, ends, "low"), referred_terms(sides, ends, "high")
    parts = {}
    for end, pair in ENDS.items():
        gm_over_id = side_gm(ends, end, pair) / side_current(ends, end, pair)
        parts[pair] = math.hypot(threshold_term(sides, pair), current_factor_term(sides, pair) / gm_over_id)
    for role in REFERRED:
        threshold = low[role][0] * abs(high[role][1] - low[role][1])
        spread = [side_current(ends, end, role) / side_gm(ends, end, ENDS[end]) for end in ("low", "high")]
        parts[role] = math.hypot(threshold, current_factor_term(sides, role) * abs(spread[1] - spread[0]))
    return parts


def expected_sigma(parts):
    return math.sqrt(sum(part**2 for part in parts.values()))
