"""Hand values of the passive arrays"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from drape.library import make_cell
from drape.pelgrom import models_folder

LIMITS = "signoff/primitives.limits.toml"
BAND = 0.25

# r3_cmc's own default, because the kit's rppd card sets no tnom
R3_TNOM = 27.0

UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER = rf"[+-]?{UNSIGNED}"


class PassiveError(ValueError):
    """A model card, a corner list or a table that cannot be read."""


class RowError(ValueError):
    """A spec row that is missing, is no number, or lies outside the band."""


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    res: str
    cap: str


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PassiveError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise PassiveError(f"cannot read {path}: {error}") from None


def joined(text):
    """SPICE text with comments dropped and continuation lines joined to their card."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return "\n".join(lines)


def block(text, start, end, what):
    """The text between a card that opens a block and the card that closes it, each found once."""
    found = re.findall(rf"^\s*{start}\s*$(.*?)^\s*{end}\b", text, re.S | re.M | re.I)
    if len(found) != 1:
        raise PassiveError(f"{what} is found {len(found)} times, not once")
    return found[0]


def assignments(text):
    """Every name=value pair of a card's text, names in lower case."""
    return re.findall(r"(\w+)\s*=\s*([^\s()]+)", text)


def pick(pairs, name, what):
    found = [value for key, value in pairs if key.lower() == name]
    if len(found) != 1:
        raise PassiveError(f"{what}: {name} is set {len(found)} times, not once")
    return found[0]


def number(text, what):
    """A number, or a product or quotient of numbers such as 0.9*1.5E-15."""
    if not re.fullmatch(rf"\s*{NUMBER}(\s*[*/]\s*{NUMBER})*\s*", text):
        raise PassiveError(f"{what} = {text!r} is not a number")
    value = float(re.match(rf"\s*({NUMBER})", text)[1])
    for operator, operand in re.findall(rf"([*/])\s*({NUMBER})", text):
        value = value * float(operand) if operator == "*" else value / float(operand)
    if not math.isfinite(value):
        raise PassiveError(f"{what} = {text!r} is not finite")
    return value


def section_parameter(path, section, name):
    """A .param of one section of a corner library."""
    text = block(joined(read_text(path)), rf"\.lib\s+{section}", rf"\.endl", f"section {section} of {path}")
    pairs = [pair for line in text.splitlines() if line.strip().lower().startswith(".param")
             for pair in assignments(line)]
    return number(pick(pairs, name, f"section {section} of {path}"), f"{name} in section {section} of {path}")


def model_card(text, name, kind, path):
    """The name=value pairs of the one .model NAME KIND card of a model file."""
    cards = re.findall(rf"^\s*\.model\s+{name}\s+{kind}\b(.*)$", text, re.M | re.I)
    if len(cards) != 1:
        raise PassiveError(f"{path}: model {name} is found {len(cards)} times, not once")
    return assignments(cards[0])


def read_corners(path=LIMITS):
    """The corners of a limits file, each with its temperature and passive sections."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PassiveError(f"{path} is not TOML: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        temp = entry.get("temp")
        if not isinstance(entry.get("name"), str) or isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise PassiveError(f"{path}: a corner lacks a name or a temperature: {entry!r}")
        corners.append(Corner(entry["name"], float(temp), entry.get("res", "typ"), entry.get("cap", "typ")))
    if not any(corner.name == "tt" for corner in corners):
        raise PassiveError(f"{path} has no corner tt")
    return corners


def temperature_factor(first, second, delta):
    return 1 + delta * (first + delta * second)


def capacitance(cell_name, corner, models=None):
    """Capacitance between PLUS and MINUS of one capacitor, and the text of its parts."""
    folder = Path(models or models_folder())
    cell = make_cell(cell_name)
    carea = section_parameter(folder / "cornerCAP.lib", f"cap_{corner.cap}", "cap_carea")

    # read the model card and the subcircuit's length unit
    path = folder / "capacitors_mod.lib"
    text = joined(read_text(path))
    card = model_card(text, "cmim_core", "c", path)
    what = f"model cmim_core in {path}"
    if pick(card, "cj", what).lower() != "cap_carea":
        raise PassiveError(f"{what}: CJ is {pick(card, 'cj', what)!r}, not cap_carea")
    cjsw = number(pick(card, "cjsw", what), f"CJSW of {what}")
    tc1 = number(pick(card, "tc1", what), f"TC1 of {what}")
    tc2 = number(pick(card, "tc2", what), f"TC2 of {what}")
    tnom = number(pick(card, "tnom", what), f"TNOM of {what}")
    body = block(text, r"\.subckt\s+cap_cmim\s+plus\s+minus", r"\.ends", f"subcircuit cap_cmim in {path}")
    sf = number(pick(assignments(body), "sf", f"subcircuit cap_cmim in {path}"), f"sf of cap_cmim in {path}")

    # add area and perimeter in the card's length unit
    w = cell.unit.w * 1e-6 / sf
    l = cell.unit.l * 1e-6 / sf
    unit = carea * w * l + cjsw * 2 * (w + l)
    value = cell.count * unit * temperature_factor(tc1, tc2, corner.temp - tnom)
    parts = (f"{cell.count} units of {cell.unit.w:g} x {cell.unit.l:g} um, cap_carea {carea * 1e15:g} fF/um2 "
             f"(cap_{corner.cap}), CJSW {cjsw * 1e18:g} aF/um, {corner.temp:g} C")
    return value, parts


def resistance(cell_name, corner, models=None):
    """Resistance from P to N, and the text of its parts."""
    folder = Path(models or models_folder())
    cell = make_cell(cell_name)
    rsh = section_parameter(folder / "cornerRES.lib", f"res_{corner.res}", "rsh_rppd")

    # read the subcircuit's widening and heads
    path = folder / "resistors_mod.lib"
    text = joined(read_text(path))
    body = block(text, r"\.subckt\s+rppd\s+1\s+2\s+bn", r"\.ends", f"subcircuit rppd in {path}")
    what = f"subcircuit rppd in {path}"
    pairs = assignments(body)
    widened = re.fullmatch(rf"w([+-]{UNSIGNED})", pick(pairs, "weff", what))
    if not widened:
        raise PassiveError(f"{what}: weff = {pick(pairs, 'weff', what)!r} is not w plus or minus a number")
    if not re.search(r"\brz\s*=\s*rzspec/w-\(postsim>0\)", body):
        raise PassiveError(f"{what}: rz is not rzspec/w at postsim=0")
    rzspec = number(pick(pairs, "rzspec", what), f"rzspec of {what}")

    # read the model card, whose xw is in um
    card = model_card(text, "res_rppd", "r3_cmc", path)
    what = f"model res_rppd in {path}"
    if pick(card, "rsh", what).lower() != "rsh_rppd" or pick(card, "rc", what).lower() != "rz":
        raise PassiveError(f"{what}: rsh and rc are not rsh_rppd and rz")
    xw = number(pick(card, "xw", what), f"xw of {what}")
    tc1 = number(pick(card, "tc1", what), f"tc1 of {what}")
    tc2 = number(pick(card, "tc2", what), f"tc2 of {what}")
    tc1rc = number(pick(card, "tc1rc", what), f"tc1rc of {what}")
    # The card leaves tc2rc out, and r3_cmc then takes 0.
    tc2rc = number(pick(card, "tc2rc", what), f"tc2rc of {what}") if any(
        key.lower() == "tc2rc" for key, _ in card) else 0.0

    # The width is offset twice, by the subcircuit's weff and again by the card's xw, so a 1 um segment is
    # 1.012 um wide. Only the drawn width scales the heads.
    width = cell.unit.w + float(widened[1]) * 1e6 + xw
    delta = corner.temp - R3_TNOM
    body_ohm = rsh * cell.unit.l / width * temperature_factor(tc1, tc2, delta)
    heads_ohm = 2 * rzspec / (cell.unit.w * 1e-6) * temperature_factor(tc1rc, tc2rc, delta)
    value = cell.count * (body_ohm + heads_ohm)
    parts = (f"{cell.count} x ({rsh:g} Ohm/sq (res_{corner.res}) x {cell.unit.l:g} um / {width:g} um "
             f"+ 2 x {rzspec / (cell.unit.w * 1e-6):g} Ohm), {corner.temp:g} C")
    return value, parts


# spec row: the cell whose value it holds, the unit that its bench prints and the hand calculation
ROWS = {
    "cap_cmim_array_c": ("cap_cmim_array", "F", capacitance),
    "rppd_array_r": ("rppd_array", "Ohm", resistance),
}


def read_table(path):
    try:
        with open(path, newline="") as stream:
            return list(csv.DictReader(stream))
    except OSError as error:
        raise PassiveError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise PassiveError(f"cannot read {path}: {error}") from None


def tt_value(rows, name, unit):
    """The row's value at tt, on the layout where it exists and on the schematic otherwise."""
    found = [row for row in rows if row.get("row") == name and row.get("where") == "tt"]
    for netlist in ("layout", "schematic"):
        picked = [row for row in found if row.get("netlist") == netlist]
        if len(picked) > 1:
            raise RowError(f"{name} has {len(picked)} rows at tt on the {netlist}")
        if not picked:
            continue
        row = picked[0]
        try:
            value = float(row.get("value"))
        except (TypeError, ValueError):
            value = math.nan
        if not (math.isfinite(value) and value > 0) or row.get("unit") != unit:
            raise RowError(f"{name} at tt is {row.get('value')!r} {row.get('unit')!r}, not a positive value in {unit}")
        return value, netlist
    raise RowError(f"{name} has no row at tt")


def compare(rows, hand, band):
    """Print every row against its hand value; True when all are found and in the band."""
    agreed = True
    for name, (_, unit, _) in ROWS.items():
        try:
            value, netlist = tt_value(rows, name, unit)
        except RowError as error:
            print(f"error: {error}", file=sys.stderr)
            agreed = False
            continue
        ratio = value / hand[name]
        verdict = "agrees" if abs(ratio - 1) <= band else "DISAGREES"
        print(f"{name} at tt on the {netlist}: {value:.6g} {unit} against {hand[name]:.6g} {unit} by hand, "
              f"ratio {ratio:.4f} (within {band:.0%}): {verdict}")
        agreed &= verdict == "agrees"
    return agreed


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand values of the passive arrays from the kit's model cards")
    parser.add_argument("--values", metavar="CSV", help="signoff's spec/values.csv, whose tt rows are compared")
    parser.add_argument("--limits", default=LIMITS, help="the limits file that holds the corners")
    parser.add_argument("--models", help="the kit's ngspice model folder (default: from PDK_ROOT)")
    parser.add_argument("--band", type=float, default=BAND, help="allowed relative difference from the hand value")
    args = parser.parse_args(argv)

    try:
        if not 0 < args.band < 1:
            raise PassiveError(f"--band {args.band} is not between 0 and 1")

        # work out the hand values at every corner
        hand = {}
        for corner in read_corners(args.limits):
            for name, (cell, unit, calculation) in ROWS.items():
                value, parts = calculation(cell, corner, args.models)
                print(f"{name} at {corner.name} by hand: {value:.6g} {unit} from {parts}")
                if corner.name == "tt":
                    hand[name] = value

        # read the rows of a sign-off run
        if not args.values:
            return 0
        print(f"reading the tt rows from {args.values}")
        rows = read_table(args.values)
    except PassiveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0 if compare(rows, hand, args.band) else 1


if __name__ == "__main__":
    sys.exit(main())
