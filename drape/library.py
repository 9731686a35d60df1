"""Cell library"""

import inspect
import math
from dataclasses import replace

from drape.cells import Array, CellError, device_array, device_row, mirror, pair_abba, pair_cc2d
from drape.passives import cap_cmim_array, rppd_array


def island(cell="pair_abba"):
    """A library cell drawn without its ring and placed inside a ring of its own kind, apart from its frame."""
    if cell not in CELLS or cell.endswith("_island"):
        raise CellError(f"cell = {cell!r}: give a MOS cell of the library")
    inner = make_cell(cell, ["ring=false"])
    if not isinstance(inner, Array):
        raise CellError(f"cell = {cell!r}: only a MOS cell is drawn inside an island")
    return replace(inner, name=f"{cell}_island", in_island=True)


# cell name: generator and the parameters that differ from its defaults
CELLS = {
    "pair_abba": (pair_abba, {}),
    "pair_abba_4units": (pair_abba, {"units_per_side": 4}),
    "pair_cc2d": (pair_cc2d, {}),
    "mirror_n1to4": (mirror, {"device": "sg13_hv_nmos", "w": 6.0, "l": 4.0}),
    "mirror_p1to4": (mirror, {"device": "sg13_hv_pmos", "w": 12.0, "l": 4.0}),
    "device_array": (device_array, {}),
    "device_array_tall": (device_array, {"device": "sg13_hv_pmos", "w": 20.0, "l": 4.0, "rows": "ABBA/BAAB"}),
    "device_row": (device_row, {}),
    "device_row_pair_p": (device_row, {"device": "sg13_hv_pmos", "w": 96.8, "l": 1.0, "ng": 8, "pattern": "AB",
                                       "nets": "A=XP,XP,XP1 B=GN,XP,GP", "split": True}),
    # short channels, where the tracks of a narrow row run below it
    "device_array_lean_n": (device_array, {"w": 2.2, "l": 0.5}),
    "device_array_short": (device_array, {"l": 0.45}),
    "device_array_tall_short": (device_array, {"device": "sg13_hv_pmos", "w": 20.0, "l": 0.4, "rows": "ABBA/BAAB"}),
    "device_array_abc_p": (device_array, {"device": "sg13_hv_pmos", "l": 0.4, "rows": "ABC/CBA"}),
    "pair_cc2d_short": (pair_cc2d, {"w": 4.0, "l": 0.4, "ng": 2}),
    "pair_abba_island": (island, {"cell": "pair_abba"}),
    "pair_cc2d_island": (island, {"cell": "pair_cc2d"}),
    "cap_cmim_array": (cap_cmim_array, {}),
    # two of the op-amp's decoupling capacitors that share VSS (bias_decoupling_n and startup_decoupling)
    "cap_cmim_array_decoupling": (cap_cmim_array, {"count": 4, "columns": 4, "capacitors": 2}),
    "rppd_array": (rppd_array, {}),
    # the body of the op-amp's bias resistor (64.6 um) folded into four segments
    "rppd_array_bias": (rppd_array, {"l": 16.15, "count": 4}),
}


def known_parameter(generator, name):
    parameters = inspect.signature(generator).parameters
    if name not in parameters:
        known = ", ".join(parameters)
        raise CellError(f"unknown parameter {name!r} of {generator.__name__}; known parameters: {known}")
    return parameters[name]


def read_settings(generator, tokens):
    """NAME=VALUE settings from whitespace-separated tokens.

    A token whose NAME is a lower-case identifier starts a setting. Any other token, such as B=Y,G,S2 of
    nets=A=X,G,S1 B=Y,G,S2, continues the value before it, joined by one space, because the catalogue step
    receives its settings split on whitespace and drape.build receives them whole."""
    settings = []
    for token in tokens:
        name, equals, value = token.partition("=")
        if equals and name.isidentifier() and name == name.lower():
            known_parameter(generator, name)
            settings.append((name, [value]))
        elif settings:
            settings[-1][1].append(token)
        else:
            raise CellError(f"setting {token!r} is not NAME=VALUE")
    return [(name, " ".join(part for part in parts if part)) for name, parts in settings]


def parse_value(generator, name, text):
    """Read one parameter as its default's type; a length may carry the suffix u."""
    default = known_parameter(generator, name).default
    if isinstance(default, bool):
        words = {"true": True, "false": False}
        if text.lower() not in words:
            raise CellError(f"{name} = {text!r} is not true or false")
        return words[text.lower()]
    if isinstance(default, int):
        try:
            return int(text)
        except ValueError:
            raise CellError(f"{name} = {text!r} is not a whole number") from None
    if isinstance(default, float):
        number = text[:-1] if text.endswith("u") else text
        try:
            value = float(number)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CellError(f"{name} = {text!r} is not a length in um (a number, with or without the suffix u)")
        return value
    return text


def make_cell(name, settings=()):
    """The named cell with its settings applied over its own size; each text holds one or more NAME=VALUE."""
    if name not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise CellError(f"unknown cell {name!r}; known cells: {known}")
    generator, preset = CELLS[name]
    parameters = dict(preset)
    for text in settings:
        for key, value in read_settings(generator, text.split() or [text]):
            parameters[key] = parse_value(generator, key, value)
    return replace(generator(**parameters), name=name)
