"""MIM capacitor and rppd resistor arrays"""

import math
from dataclasses import dataclass

from drape.cells import KIT, CellError, check_kit, figure, flag, spice_length

# the kit's cap_cmim and rppd bounds that the arrays keep to, in um
CAP_MIN_SIDE = 1.14
CAP_MIN_AREA = 1.3
RES_MIN_WIDTH = 0.5
RES_MIN_LENGTH = 0.5
# the PCells draw on a 5 nm grid
GRID_NM = 5


def check_length(cell, name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
        raise CellError(f"{cell}: {name} = {value!r} is not a length of {least} um or more")
    nm = value * 1000
    if abs(nm - round(nm / GRID_NM) * GRID_NM) > 1e-6:
        raise CellError(f"{cell}: {name} = {figure(value)} um is not a multiple of {GRID_NM} nm")


def check_count(cell, name, count, least=1):
    if isinstance(count, bool) or not isinstance(count, int) or count < least:
        raise CellError(f"{cell}: {name} = {count!r} is not a whole number of {least} or more")


@dataclass(frozen=True)
class PassiveUnit:
    """One kit device of a passive array: its model, its PCell and its size in um."""

    device: str
    pcell: str
    w: float
    l: float

    @property
    def variant(self):
        """Name of the PCell variant, used as the catalogue key."""
        return f"{self.pcell}_w{spice_length(self.w)}_l{spice_length(self.l)}"

    def pcell_params(self):
        return {"w": spice_length(self.w), "l": spice_length(self.l)}

    def size(self):
        return f"w={spice_length(self.w)} l={spice_length(self.l)}"


def centroid_rows(count, columns):
    """Two capacitors of `count` units each on a grid of `columns`, symmetric about the grid's centre.

    Slot (r, c) and slot (R-1-r, C-1-c) hold the same letter, so both letters have the grid's centre as
    their centroid. The first half of the grid alternates A and B in a checkerboard."""
    total = 2 * count
    rows = total // columns
    grid = [[None] * columns for _ in range(rows)]
    for index in range(total // 2):
        r, c = divmod(index, columns)
        letter = "AB"[(r + c) % 2]
        grid[r][c] = letter
        grid[rows - 1 - r][columns - 1 - c] = letter
    return tuple(tuple(row) for row in grid)


@dataclass(frozen=True)
class CapArray:
    """Unit cap_cmim capacitors on a grid, top row first: one capacitor (A) or two (A and B) sharing MINUS."""

    name: str
    unit: PassiveUnit
    rows: tuple
    ports: tuple

    @property
    def letters(self):
        return tuple(sorted({slot for row in self.rows for slot in row}))

    @property
    def count(self):
        """Units of each capacitor."""
        return sum(slot == self.letters[0] for row in self.rows for slot in row)

    @property
    def area_um2(self):
        return self.unit.w * self.unit.l * sum(len(row) for row in self.rows)

    @property
    def pattern_text(self):
        return " / ".join(" ".join(row) for row in self.rows)

    def plus(self, letter):
        """The top plate's net of a capacitor."""
        return "PLUS" if len(self.letters) == 1 else f"PLUS_{letter}"

    @property
    def matched(self):
        """Capacitors that must share a centroid, each as its PLUS net; one capacitor has no such group."""
        return tuple((self.plus(letter),) for letter in self.letters) if len(self.letters) > 1 else ()

    @property
    def not_applicable(self):
        """Own layout checks that do not apply to the cell, with the reason."""
        reasons = {
            "dummies": "a capacitor array has no dummy units",
            "ring": "a capacitor array holds no diffusion; it stands on Metal5 and TopMetal1 over other cells",
            "latchup": "a capacitor array holds no diffusion",
        }
        if len(self.letters) == 1:
            reasons["centroid"] = "one capacitor has no matched group"
        return reasons

    def lines(self):
        # the top plate (PLUS) comes first, as the kit's cap_cmim and signoff's LVS want
        if len(self.letters) == 1:
            units = [f"XC{index} PLUS MINUS cap_cmim {self.unit.size()}" for index in range(1, self.count + 1)]
        else:
            counts, units = {}, []
            for row in self.rows:
                for slot in row:
                    counts[slot] = counts.get(slot, 0) + 1
                    units.append(f"XC{slot}{counts[slot]} {self.plus(slot)} MINUS cap_cmim {self.unit.size()}")
        return [f".subckt {self.name} {' '.join(self.ports)}"] + units + [f".ends {self.name}"]


@dataclass(frozen=True)
class ResArray:
    """Unit rppd segments side by side, in series from P to N, with a dummy segment at each end on B."""

    name: str
    unit: PassiveUnit
    count: int
    ports: tuple = ("P", "N", "B")
    ring_net: str = "B"
    with_ring: bool = True

    @property
    def matched(self):
        return ()

    @property
    def not_applicable(self):
        reasons = {"centroid": "a resistor in series has no matched group"}
        if not self.with_ring:
            reasons["ring"] = "drawn without its ring, for use inside the ring of a block"
            reasons["latchup"] = "drawn without its ring, so the block's ring ties it"
            reasons["dummies"] = "the dummies are told by the ring's net, and the cell is drawn without its ring"
        return reasons

    @property
    def pattern_text(self):
        return " ".join(["D"] + ["R"] * self.count + ["D"])

    def nodes(self):
        """The nets from P to N between the segments."""
        return ["P"] + [f"n{index}" for index in range(1, self.count)] + ["N"]

    def lines(self):
        # the dummies are drawn with every terminal on B; signoff's LVS drops such shorted devices,
        # so the schematic leaves them out
        nodes = self.nodes()
        body = [f"XR{index} {nodes[index - 1]} {nodes[index]} {self.ring_net} rppd {self.unit.size()}"
                for index in range(1, self.count + 1)]
        return [f".subckt {self.name} {' '.join(self.ports)}"] + body + [f".ends {self.name}"]


def cap_cmim_array(w=20.0, l=21.0, count=4, columns=2, capacitors=1, ring=True, kit=KIT, name="cap_cmim_array"):
    """cap_cmim units of w by l um; the default is the op-amp's Miller capacitor.

    One capacitor (ports PLUS MINUS) fills rows of `columns` units, the last row possibly short. Two
    capacitors (ports PLUS_A PLUS_B MINUS) of `count` units each fill a full grid in common centroid.
    The array holds no diffusion and is drawn without a ring whatever ring says."""
    check_kit(kit)
    flag("ring", ring)
    for key, value in (("w", w), ("l", l)):
        check_length(name, key, value, CAP_MIN_SIDE)
    if w * l < CAP_MIN_AREA - 1e-9:
        raise CellError(f"{name}: a unit of {figure(w)} by {figure(l)} um has {figure(w * l)} um2 of MIM, below the "
                        f"kit's least {CAP_MIN_AREA} um2 (MIM.f)")
    check_count(name, "count", count)
    check_count(name, "columns", columns)
    if capacitors not in (1, 2) or isinstance(capacitors, bool):
        raise CellError(f"{name}: capacitors = {capacitors!r}: an array holds 1 capacitor or 2 in common centroid")
    unit = PassiveUnit("cap_cmim", "cmim", float(w), float(l))
    if capacitors == 1:
        letters = ["A"] * count
        rows = tuple(tuple(letters[start:start + columns]) for start in range(0, count, columns))
        return CapArray(name, unit, rows, ("PLUS", "MINUS"))
    if count % 2:
        raise CellError(f"{name}: count = {count}: two capacitors in common centroid need an even count each")
    if (2 * count) % columns:
        raise CellError(f"{name}: columns = {columns}: the {2 * count} units of two capacitors of count = {count} "
                        f"do not fill rows of {columns}")
    return CapArray(name, unit, centroid_rows(count, columns), ("PLUS_A", "PLUS_B", "MINUS"))


def rppd_array(w=1.0, l=15.8, count=1, ring=True, kit=KIT, name="rppd_array"):
    """`count` rppd segments of w by l um in series, with a dummy at each end; the default is the op-amp's
    nulling resistor."""
    check_kit(kit)
    check_length(name, "w", w, RES_MIN_WIDTH)
    check_length(name, "l", l, RES_MIN_LENGTH)
    check_count(name, "count", count)
    return ResArray(name, PassiveUnit("rppd", "rppd", float(w), float(l)), count, with_ring=flag("ring", ring))

