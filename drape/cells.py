"""Cell parameters"""

import inspect
import math
from dataclasses import dataclass, replace

KIT = "ihp-sg13g2"

class CellError(ValueError):
    """A cell was asked for with parameters that it cannot be drawn with."""


@dataclass(frozen=True)
class DeviceKind:
    model: str
    pcell: str
    polarity: str
    min_finger_w: float
    min_l: float


DEVICES = {
    "sg13_hv_nmos": DeviceKind("sg13_hv_nmos", "nmosHV", "n", 0.30, 0.45),
    "sg13_hv_pmos": DeviceKind("sg13_hv_pmos", "pmosHV", "p", 0.30, 0.40),
}


def um_to_nm(value):
    return int(round(value * 1000))


def spice_length(value):
    """Format a length in um as a SPICE and PCell string, such as '1.8u'."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass(frozen=True)
class Unit:
    """One unit transistor: total width w and length l in um, ng fingers."""

    device: str
    w: float
    l: float
    ng: int

    @property
    def kind(self):
        return DEVICES[self.device]

    @property
    def finger_w(self):
        return self.w / self.ng

    @property
    def variant(self):
        """Name of the PCell variant, used as the catalogue key."""
        return f"{self.kind.pcell}_w{spice_length(self.w)}_l{spice_length(self.l)}_ng{self.ng}"

    def pcell_params(self):
        return {"w": spice_length(self.w), "l": spice_length(self.l), "ng": str(self.ng)}


def check_kit(kit):
    if kit != KIT:
        raise CellError(f"kit {kit!r} is not supported; drape-cells draws for {KIT}")


def make_unit(device, w, l, ng):
    """Check and return a unit device; both outer diffusions are its source."""
    if device not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise CellError(f"unknown device {device!r}; known devices: {known}")
    kind = DEVICES[device]
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CellError(f"{name} = {value!r} is not a length in um")
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 2 or ng % 2:
        raise CellError(f"ng = {ng!r}: a unit needs an even finger count of 2 or more")
    if not l >= kind.min_l:
        raise CellError(f"l = {l} um is below the minimum of {kind.min_l} um for {device}")
    finger_w = w / ng
    if not finger_w >= kind.min_finger_w:
        raise CellError(
            f"finger width {finger_w:.4g} um (w = {w} um over {ng} fingers) is below "
            f"the minimum of {kind.min_finger_w} um for {device}"
        )
    # Refuse sizes off the 10 nm grid, because the PCell draws such a finger without contacts.
    for name, value in (("finger width", finger_w), ("l", l)):
        nm = value * 1000
        if abs(nm - round(nm / 10) * 10) > 1e-6:
            raise CellError(f"{name} {value:.6g} um is not a multiple of 10 nm")
    return Unit(device, float(w), float(l), ng)


@dataclass(frozen=True)
class Pair:
    """A differential pair in one row of unit slots; D is a dummy."""

    name: str
    unit: Unit
    pattern: tuple
    ports: tuple = ("G1", "G2", "D1", "D2", "S", "B")

    @property
    def pattern_text(self):
        return " ".join(self.pattern)


def abba_pattern(units_per_side):
    if not isinstance(units_per_side, int) or isinstance(units_per_side, bool):
        raise CellError(f"units per side {units_per_side!r} is not a whole number")
    if units_per_side < 2 or units_per_side % 2:
        raise CellError(
            f"units per side = {units_per_side}: an ABBA pair needs an even count of 2 or more"
        )
    body = ["A", "B", "B", "A"] * (units_per_side // 2)
    return tuple(["D"] + body + ["D"])


def pair_abba(device="sg13_hv_nmos", w=60.0, l=1.8, ng=8, units_per_side=2, kit=KIT):
    """Common-centroid NMOS pair `D A B B A D`; the default is the op-amp's input pair."""
    check_kit(kit)
    unit = make_unit(device, w, l, ng)
    if unit.kind.polarity != "n":
        raise CellError(f"pair_abba is an NMOS pair in a substrate ring; {device} is not NMOS")
    return Pair("pair_abba", unit, abba_pattern(units_per_side))


# cell name: generator and the parameters that differ from its defaults
CELLS = {
    "pair_abba": (pair_abba, {}),
    "pair_abba_4units": (pair_abba, {"units_per_side": 4}),
}


def parse_value(generator, name, text):
    """Read one parameter as its default's type; a length may carry the suffix u."""
    parameters = inspect.signature(generator).parameters
    if name not in parameters:
        known = ", ".join(parameters)
        raise CellError(f"unknown parameter {name!r} of {generator.__name__}; known parameters: {known}")
    default = parameters[name].default
    if isinstance(default, int) and not isinstance(default, bool):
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


def parse_setting(text):
    """Split NAME=VALUE from the command line."""
    if "=" not in text:
        raise CellError(f"setting {text!r} is not NAME=VALUE")
    name, value = text.split("=", 1)
    return name.strip(), value.strip()


def make_cell(name, settings=()):
    """The named cell with NAME=VALUE settings applied over its own size."""
    if name not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise CellError(f"unknown cell {name!r}; known cells: {known}")
    generator, preset = CELLS[name]
    parameters = dict(preset)
    for text in settings:
        key, value = parse_setting(text)
        parameters[key] = parse_value(generator, key, value)
    return replace(generator(**parameters), name=name)
