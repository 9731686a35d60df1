"""Pelgrom offset of a pair"""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

CARDS = "sg13g2_moshv_mismatch.lib"
DEVICE_MODELS = "sg13g2_moshv_mod_mismatch.lib"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# default size of each pair: device, unit w and l in um, units per side
PAIRS = {
    "pair_abba": ("sg13_hv_nmos", 60.0, 1.8, 2),
    "pair_cc2d": ("sg13_hv_pmos", 60.0, 1.8, 2),
}


class PelgromError(ValueError):
    """The kit's mismatch cards are missing or cannot be read."""


@dataclass(frozen=True)
class Mismatch:
    """Mismatch coefficients of one device, with lengths in um."""

    device: str
    avt: float
    abeta: float
    dl: float
    dw: float


def models_folder(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PelgromError(f"cannot read the kit's mismatch cards: {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PelgromError(f"cannot read the kit's mismatch cards: {path} is not text") from None


def card_prefix(device):
    if device not in DEVICES:
        raise PelgromError(f"unknown device {device!r}; known devices: {', '.join(DEVICES)}")
    return "sg13g2_" + device.removeprefix("sg13_")


def read_param(text, name, path):
    """The value of `.param NAME = VALUE`, which must be a positive number."""
    pattern = rf"^\s*\.param\s+{name}\s*=(.*)$"
    found = re.findall(pattern, text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        count = "no line" if not found else f"{len(found)} lines"
        raise PelgromError(f"{path} has {count} for .param {name}")
    word = found[0].strip()
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise PelgromError(f"{path}: {name} = {word!r} is not a positive number")
    return value


def check_scaling(text, prefix, path):
    """Refuse device models that scale the cards otherwise than by area in um2."""
    flat = re.sub(r"\s+", "", text).lower()
    expected = [
        f"agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12)",
        f"agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12)",
        f"agauss(l,{prefix}_dl_mm,",
        f"agauss(w,{prefix}_dw_mm,",
    ]
    for term in expected:
        if term not in flat:
            raise PelgromError(
                f"{path} has no {term}...; the cards' units cannot be read from these device models"
            )


def mismatch(device, models=None):
    """AVT (V um), A beta (um), dl and dw (um) of a device, from the kit's cards."""
    folder = Path(models) if models else models_folder()
    prefix = card_prefix(device)
    cards = folder / CARDS
    text = read_text(cards)
    values = {key: read_param(text, f"{prefix}_{key}_mm", cards) for key in ("delvto", "factuo", "dl", "dw")}

    # delvto and factuo are divided by sqrt(W L) in um2, and dl and dw are in m
    device_models = folder / DEVICE_MODELS
    check_scaling(read_text(device_models), prefix, device_models)
    return Mismatch(device, values["delvto"], values["factuo"], values["dl"] * 1e6, values["dw"] * 1e6)


def check_size(w, l, units_per_side):
    for name, value in (("w", w), ("l", l), ("units_per_side", units_per_side)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PelgromError(f"{name} = {value!r} is not a positive number")


def sigma_vt(avt, w, l, units_per_side=1):
    """Offset sigma in V from threshold mismatch, sqrt(2) AVT / sqrt(W L) of one side."""
    check_size(w, l, units_per_side)
    return math.sqrt(2) * avt / math.sqrt(units_per_side * w * l)


def sigma_beta(card, w, l, units_per_side=1, gm_over_id=18.0):
    """Offset sigma in V from current-factor mismatch, ID/gm times the sigma of d(beta)/beta."""
    check_size(w, l, units_per_side)

    # The kit draws dl and dw once for each instance, not by area, so an extracted netlist
    # with an instance for every finger sees a smaller share than this schematic estimate.
    unit = math.sqrt(card.abeta**2 / (w * l) + (card.dl / l) ** 2 + (card.dw / w) ** 2)
    return math.sqrt(2) * unit / math.sqrt(units_per_side) / gm_over_id


def sigma_pair(card, w, l, units_per_side=1, gm_over_id=None):
    """Expected offset sigma in V; the beta term is added in quadrature when gm/ID is given."""
    threshold = sigma_vt(card.avt, w, l, units_per_side)
    if gm_over_id is None:
        return threshold
    return math.hypot(threshold, sigma_beta(card, w, l, units_per_side, gm_over_id))


def sigma_band(samples, confidence=0.95):
    """Range of a sample sigma over the true sigma, by the Wilson-Hilferty chi-square quantiles."""
    if not (isinstance(samples, int) and samples >= 3):
        raise PelgromError(f"samples = {samples!r}: a sigma needs 3 samples or more")
    dof = samples - 1
    z = NormalDist().inv_cdf((1 + confidence) / 2)
    spread = math.sqrt(2 / (9 * dof))
    low, high = ((1 - 2 / (9 * dof) + sign * z * spread) ** 1.5 for sign in (-1, 1))
    return low, high


def agrees(simulated, expected, samples=30, confidence=0.95):
    """True when a simulated sigma lies in the band of a sample sigma about the expected one."""
    low, high = sigma_band(samples, confidence)
    return low <= simulated / expected <= high


def parse_pairs(texts, option):
    values = {}
    for text in texts:
        name, _, value = text.partition("=")
        if name not in PAIRS:
            raise PelgromError(f"{option} {text!r}: unknown pair {name!r}; known pairs: {', '.join(PAIRS)}")
        try:
            values[name] = float(value)
        except ValueError:
            raise PelgromError(f"{option} {text!r} is not PAIR=NUMBER") from None
    return values


def read_values(path, samples):
    """The offset sigma of each pair on the extracted netlist, from signoff's spec/values.csv."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise PelgromError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise PelgromError(f"cannot read {path}: {error}") from None

    values = {}
    for name in PAIRS:
        found = [row for row in rows if row.get("row") == f"{name}_offset_sigma" and row.get("netlist") == "layout"]
        if len(found) != 1:
            raise PelgromError(f"{path}: {len(found)} rows for {name}_offset_sigma on the layout, not 1")
        row = found[0]
        if row.get("where") != f"tt, sigma of {samples} samples" or row.get("unit") != "V":
            raise PelgromError(f"{path}: {name}_offset_sigma is {row.get('where')!r} in {row.get('unit')!r}, "
                               f"not 'tt, sigma of {samples} samples' in 'V'")
        try:
            value = float(row.get("value"))
        except (TypeError, ValueError):
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise PelgromError(f"{path}: {name}_offset_sigma = {row.get('value')!r} is not a positive number")
        values[name] = value
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="expected offset sigma of the pairs from the kit's mismatch cards")
    parser.add_argument("--models", help="the kit's ngspice model folder (default: from PDK_ROOT)")
    parser.add_argument("--gm-over-id", action="append", default=[], metavar="PAIR=VALUE",
                        help="gm/ID of one device at the bias, to add the beta term")
    parser.add_argument("--simulated", action="append", default=[], metavar="PAIR=SIGMA",
                        help="simulated offset sigma in V, to compare")
    parser.add_argument("--values", metavar="CSV",
                        help="signoff's spec/values.csv, whose sigma of every pair is compared")
    parser.add_argument("--samples", type=int, default=30, help="samples behind each simulated sigma")
    parser.add_argument("--confidence", type=float, default=0.95, help="confidence of the band of a sample sigma")
    args = parser.parse_args(argv)

    try:
        gm_over_id = parse_pairs(args.gm_over_id, "--gm-over-id")
        simulated = parse_pairs(args.simulated, "--simulated")
        if args.values:
            print(f"reading the pairs' offset sigma from {args.values}")
            simulated.update(read_values(args.values, args.samples))
        if not 0.5 <= args.confidence < 1:
            raise PelgromError(f"--confidence {args.confidence} is not from 0.5 to below 1")
        low, high = sigma_band(args.samples, args.confidence)
        failed = False
        for name, (device, w, l, units) in PAIRS.items():
            card = mismatch(device, args.models)
            line = (f"{name}: {device}, AVT {card.avt * 1e3:g} mV um, {units} x {w:g} um x {l:g} um a side, "
                    f"threshold term {sigma_vt(card.avt, w, l, units) * 1e3:.4f} mV")
            expected = sigma_pair(card, w, l, units, gm_over_id.get(name))
            if name in gm_over_id:
                beta = sigma_beta(card, w, l, units, gm_over_id[name])
                line += f", beta term {beta * 1e3:.4f} mV at gm/ID {gm_over_id[name]:g}, total {expected * 1e3:.4f} mV"
            print(line)
            if name in simulated:
                ratio = simulated[name] / expected
                verdict = "agrees" if low <= ratio <= high else "DISAGREES"
                print(f"{name}: simulated {simulated[name] * 1e3:.4f} mV is {ratio:.3f} of expected, "
                      f"band {low:.3f} to {high:.3f} for {args.samples} samples at {args.confidence:g}: {verdict}")
                failed |= verdict != "agrees"
    except PelgromError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
