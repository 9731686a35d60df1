"""MIM capacitor and rppd resistor arrays"""

import math
from dataclasses import dataclass

from drape.cells import CellError, spice_length

# the kit's cap_cmim and rppd bounds that the arrays keep to, in um
CAP_MIN_SIDE = 1.14
RES_MIN_WIDTH = 0.5
RES_MIN_LENGTH = 0.5


def check_length(cell, name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
        raise CellError(f"{cell}: {name} = {value!r} is not a length of {least} um or more")


def check_count(cell, count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise CellError(f"{cell}: count = {count!r} is not a whole number of 1 or more")


@dataclass(frozen=True)
class CapArray:
    """Unit cap_cmim capacitors in parallel between PLUS and MINUS."""

    name: str
    w: float
    l: float
    count: int
    ports: tuple = ("PLUS", "MINUS")

    @property
    def area_um2(self):
        return self.w * self.l * self.count

    def lines(self):
        size = f"w={spice_length(self.w)} l={spice_length(self.l)}"
        body = [f"XC{index} PLUS MINUS cap_cmim {size}" for index in range(1, self.count + 1)]
        return [f".subckt {self.name} {' '.join(self.ports)}"] + body + [f".ends {self.name}"]


@dataclass(frozen=True)
class ResArray:
    """Unit rppd resistors in series from P to N, their substrate terminal on B."""

    name: str
    w: float
    l: float
    count: int
    ports: tuple = ("P", "N", "B")

    def lines(self):
        size = f"w={spice_length(self.w)} l={spice_length(self.l)}"
        nodes = ["P"] + [f"n{index}" for index in range(1, self.count)] + ["N"]
        body = [f"XR{index} {nodes[index - 1]} {nodes[index]} B rppd {size}" for index in range(1, self.count + 1)]
        return [f".subckt {self.name} {' '.join(self.ports)}"] + body + [f".ends {self.name}"]


def cap_cmim_array(w=30.0, l=30.0, count=4, name="cap_cmim_array"):
    for key, value in (("w", w), ("l", l)):
        check_length(name, key, value, CAP_MIN_SIDE)
    check_count(name, count)
    return CapArray(name, float(w), float(l), count)


def rppd_array(w=1.0, l=10.0, count=1, name="rppd_array"):
    check_length(name, "w", w, RES_MIN_WIDTH)
    check_length(name, "l", l, RES_MIN_LENGTH)
    check_count(name, count)
    return ResArray(name, float(w), float(l), count)
