"""Cell parameters"""

import math
from dataclasses import dataclass
from fractions import Fraction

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


def figure(value):
    """A number with enough digits to tell it from a limit, such as 0.29995 against 0.3."""
    return f"{value:.15g}"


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
    def pcell(self):
        return self.kind.pcell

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
            f"finger width {figure(finger_w)} um (w = {w} um over {ng} fingers) is below "
            f"the minimum of {kind.min_finger_w} um for {device}"
        )
    # Refuse sizes off the 10 nm grid, because the PCell draws such a finger without contacts.
    for name, value in (("finger width", finger_w), ("l", l)):
        nm = value * 1000
        if abs(nm - round(nm / 10) * 10) > 1e-6:
            raise CellError(f"{name} {figure(value)} um is not a multiple of 10 nm")
    return Unit(device, float(w), float(l), ng)


DUMMY = "D"


@dataclass(frozen=True)
class Array:
    """Unit slots in rows, top row first; D is a dummy and every other letter a device."""

    name: str
    unit: Unit
    rows: tuple
    devices: tuple
    ports: tuple
    source: str = "S"
    ring_net: str = "B"
    sources: tuple = ()
    declared: bool = True
    with_ring: bool = True
    in_island: bool = False

    @property
    def pattern(self):
        return tuple(slot for row in self.rows for slot in row)

    @property
    def pattern_text(self):
        return " / ".join(" ".join(row) for row in self.rows)

    @property
    def ring(self):
        return "substrate" if self.unit.kind.polarity == "n" else "nwell"

    def source_of(self, letter):
        return dict(self.sources).get(letter, self.source)

    @property
    def unit_islands(self):
        """True when the devices have more than one source net, so every unit stands on an island of its own."""
        return len({self.source_of(letter) for letter, _, _ in self.devices}) > 1

    @property
    def matched(self):
        """The devices that must share a centroid, each as its gate, drain and source nets."""
        if not self.declared or len(self.devices) < 2:
            return ()
        return tuple((gate, drain, self.source_of(letter)) for letter, drain, gate in self.devices)

    @property
    def not_applicable(self):
        reasons = {}
        if not self.matched:
            reasons["centroid"] = "no matched group is declared"
        if not self.with_ring and not self.in_island:
            reasons["ring"] = "drawn without its ring, for use inside the ring of a block"
            reasons["latchup"] = "drawn without its ring, so the block's ring and tap rows tie it"
            reasons["dummies"] = "the dummies are told by the ring's net, and the cell is drawn without its ring"
        return reasons

    def nets(self, slot, row):
        """Drain, gate and source of a slot in the given row."""
        if slot != DUMMY:
            drain, gate = dict((letter, (d, g)) for letter, d, g in self.devices)[slot]
            return drain, gate, self.source_of(slot)
        # a dummy beside a device shares its source diffusion; one on an island or in a row of dummies is on the ring
        if any(other != DUMMY for other in row) and not self.unit_islands:
            return self.source, self.ring_net, self.source
        return self.ring_net, self.ring_net, self.ring_net


def flag(name, value):
    if not isinstance(value, bool):
        raise CellError(f"{name} = {value!r} is not true or false")
    return value


def whole_number(name, value, least, even=False):
    if not isinstance(value, int) or isinstance(value, bool):
        raise CellError(f"{name} {value!r} is not a whole number")
    if value < least or (even and value % 2):
        kind = "an even count" if even else "a count"
        raise CellError(f"{name} = {value}: {kind} of {least} or more is needed")
    return value


def unit_of_polarity(cell, device, w, l, ng, polarity, kit):
    check_kit(kit)
    unit = make_unit(device, w, l, ng)
    if unit.kind.polarity != polarity:
        wanted = {"n": "NMOS", "p": "PMOS"}[polarity]
        raise CellError(f"{cell} is drawn with {wanted} devices; {device} is not {wanted}")
    return unit


PAIR_PORTS = ("G1", "G2", "D1", "D2", "S", "B")
PAIR_DEVICES = (("A", "D1", "G1"), ("B", "D2", "G2"))


def abba_pattern(units_per_side):
    if not isinstance(units_per_side, int) or isinstance(units_per_side, bool):
        raise CellError(f"units_per_side {units_per_side!r} is not a whole number")
    if units_per_side < 2 or units_per_side % 2:
        raise CellError(
            f"units_per_side = {units_per_side}: an ABBA pair needs an even count of 2 or more"
        )
    body = ["A", "B", "B", "A"] * (units_per_side // 2)
    return tuple([DUMMY] + body + [DUMMY])


def pair_abba(device="sg13_hv_nmos", w=60.0, l=1.8, ng=8, units_per_side=2, ring=True, kit=KIT):
    """Common-centroid NMOS pair `D A B B A D`; the default is the op-amp's input pair."""
    unit = unit_of_polarity("pair_abba", device, w, l, ng, "n", kit)
    return Array("pair_abba", unit, (abba_pattern(units_per_side),), PAIR_DEVICES, PAIR_PORTS,
                 with_ring=flag("ring", ring))


def cc2d_rows(units_per_side):
    if not isinstance(units_per_side, int) or isinstance(units_per_side, bool):
        raise CellError(f"units_per_side {units_per_side!r} is not a whole number")
    if units_per_side < 2 or units_per_side % 2:
        raise CellError(
            f"units_per_side = {units_per_side}: a cross-coupled pair needs an even count of 2 or more"
        )
    top = ("A", "B") * (units_per_side // 2)
    return ((DUMMY,) + top + (DUMMY,), (DUMMY,) + top[::-1] + (DUMMY,))


def pair_cc2d(device="sg13_hv_pmos", w=60.0, l=1.8, ng=8, units_per_side=2, ring=True, kit=KIT):
    """Cross-coupled PMOS pair in two rows, `D A B D / D B A D`, in an n-well ring (B)."""
    unit = unit_of_polarity("pair_cc2d", device, w, l, ng, "p", kit)
    return Array("pair_cc2d", unit, cc2d_rows(units_per_side), PAIR_DEVICES, PAIR_PORTS,
                 with_ring=flag("ring", ring))


def palindrome(counts):
    """One row in which every letter's centroid is the middle slot, or None."""
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        return None
    halves = {letter: count // 2 for letter, count in counts.items()}
    total = sum(halves.values())
    # spread each letter evenly over the half row, the rarer letters nearer the middle
    order = sorted(halves, key=lambda letter: (halves[letter], letter))
    half = [None] * total
    free = list(range(total))
    for letter in order:
        count = halves[letter]
        picks = [free[len(free) - 1 - round((index + 0.5) * len(free) / count - 0.5)] for index in range(count)]
        for place in picks:
            half[place] = letter
        free = [place for place in free if place not in picks]
    middle = odd
    return tuple(half) + tuple(middle) + tuple(reversed(half))


def mirror(device="sg13_hv_nmos", w=4.0, l=4.0, ng=2, ratio=4, reference_units=1, ring=True, kit=KIT):
    """Interdigitated current mirror: A is the diode-connected reference, B the output."""
    polarity = DEVICES[device].polarity if device in DEVICES else "n"
    name = f"mirror_{polarity}"
    unit = unit_of_polarity(name, device, w, l, ng, polarity, kit)
    whole_number("ratio", ratio, 1)
    whole_number("reference_units", reference_units, 1)
    counts = {"A": reference_units, "B": ratio * reference_units}
    body = palindrome(counts)
    if body is None:
        raise CellError(
            f"ratio = {ratio} with reference_units = {reference_units} gives {counts['A']} and {counts['B']} "
            f"units, which no common-centroid row holds; give reference_units an even count"
        )
    devices = (("A", "IN", "IN"), ("B", "OUT", "IN"))
    return Array(name, unit, ((DUMMY,) + body + (DUMMY,),), devices, ("IN", "OUT", "S", "B"),
                 with_ring=flag("ring", ring))


def grid_centroids(inner):
    """Mean row and mean column of every device of a grid of slots."""
    places = {}
    for row, slots in enumerate(inner):
        for column, slot in enumerate(slots):
            places.setdefault(slot, []).append((Fraction(row), Fraction(column)))
    return {letter: (sum(row for row, _ in found) / len(found), sum(column for _, column in found) / len(found))
            for letter, found in places.items()}


def array_rows(rows):
    """The slots of each row of device_array's rows, spaces ignored."""
    if not isinstance(rows, str):
        raise CellError(f"rows {rows!r} is not a string of device letters")
    return tuple(tuple(row.replace(" ", "")) for row in rows.split("/"))


def common_centroid(rows):
    """True when every device of device_array's rows has the same mean row and mean column."""
    return len(set(grid_centroids(array_rows(rows)).values())) <= 1


def device_array(device="sg13_hv_nmos", w=10.0, l=1.0, ng=2, rows="AB/BA", matched=True, ring=True, kit=KIT):
    """Devices on a grid of units, with a dummy row above and below and a dummy at each row end."""
    polarity = DEVICES[device].polarity if device in DEVICES else "n"
    unit = unit_of_polarity("device_array", device, w, l, ng, polarity, kit)
    inner = array_rows(rows)
    if not inner or not all(inner) or len({len(row) for row in inner}) != 1:
        raise CellError(f"rows = {rows!r}: give rows of equal length, separated by /")
    letters = sorted({slot for row in inner for slot in row})
    bad = [letter for letter in letters if not ("A" <= letter <= "Z") or letter == DUMMY]
    if bad:
        raise CellError(f"rows = {rows!r}: devices are the capital letters other than {DUMMY}, not {bad}")

    # refuse a declared group whose centroids differ in rows or columns
    if flag("matched", matched) and len(letters) > 1:
        centroids = grid_centroids(inner)
        if len(set(centroids.values())) > 1:
            where = ", ".join(f"{letter} at row {float(centroids[letter][0]) + 1:g} and column "
                              f"{float(centroids[letter][1]) + 1:g}" for letter in letters)
            raise CellError(f"rows = {rows!r} draws {' / '.join(''.join(row) for row in inner)}, whose devices have no "
                            f"common centroid ({where} of the body); arrange them about the middle, or give "
                            f"matched = false")
    columns = len(inner[0]) + 2
    full = (DUMMY,) * columns
    grid = (full,) + tuple((DUMMY,) + row + (DUMMY,) for row in inner) + (full,)
    devices = tuple((letter, f"D{letter}", f"G{letter}") for letter in letters)
    ports = tuple(net for letter in letters for net in (f"D{letter}", f"G{letter}")) + ("S", "B")
    return Array("device_array", unit, grid, devices, ports, declared=matched, with_ring=flag("ring", ring))


def row_letters(pattern):
    """The device letters of one row, spaces ignored."""
    if not isinstance(pattern, str):
        raise CellError(f"pattern {pattern!r} is not a string of device letters")
    body = tuple(pattern.replace(" ", ""))
    bad = sorted({slot for slot in body if not ("A" <= slot <= "Z") or slot == DUMMY})
    if not body or bad:
        raise CellError(f"pattern = {pattern!r}: give one row of capital letters other than {DUMMY}, "
                        f"one a unit; the dummies at both ends are added")
    return body


def parse_nets(text, letters, ring_net):
    """Drain, gate and source of every device from 'A=DRAIN,GATE,SOURCE B=...' or 'A=.../B=...'."""
    nets = {}
    for item in text.replace("/", " ").split() if isinstance(text, str) else [None]:
        letter, _, names = (item or "").partition("=")
        terminals = tuple(name.strip() for name in names.split(","))
        if len(letter) != 1 or len(terminals) != 3 or not all(name.isidentifier() for name in terminals):
            raise CellError(f"nets = {text!r}: give LETTER=DRAIN,GATE,SOURCE for every device, "
                            f"separated by spaces or /, not {item!r}")
        if letter in nets:
            raise CellError(f"nets = {text!r}: device {letter} is given twice")
        # signoff's LVS takes names without case, so b is the ring's net B
        for name in terminals:
            if name.lower() == ring_net.lower():
                raise CellError(f"nets = {text!r}: {name} is the ring's net {ring_net} (case does not count), "
                                f"and no device terminal may be on it")
        nets[letter] = terminals

    # refuse two spellings of one net
    spellings = {}
    for name in (name for terminals in nets.values() for name in terminals):
        spellings.setdefault(name.lower(), [])
        if name not in spellings[name.lower()]:
            spellings[name.lower()].append(name)
    for names in spellings.values():
        if len(names) > 1:
            raise CellError(f"nets = {text!r}: {' and '.join(names)} differ only in case, which signoff's LVS "
                            f"does not tell apart; give them different names")
    missing = sorted(set(letters) - set(nets))
    extra = sorted(set(nets) - set(letters))
    if missing or extra:
        raise CellError(f"nets = {text!r}: the pattern's devices are {' '.join(sorted(set(letters)))}; "
                        + (f"no nets for {' '.join(missing)}" if missing else f"{' '.join(extra)} is not in the pattern"))
    return nets


def device_row(device="sg13_hv_nmos", w=19.8, l=4.0, ng=2, pattern="BBABB", nets="A=NB,NB,VSS B=PB,NB,RS",
               split=False, matched=True, ring=True, kit=KIT):
    """One row of units with a dummy at each end, each device with its own drain, gate and source.

    The default is the bias core's 1:4 pair, whose reference and wide devices have different sources.
    """
    polarity = DEVICES[device].polarity if device in DEVICES else "n"
    body = row_letters(pattern)

    # split each unit into two of half the fingers, mirrored about the middle
    if flag("split", split):
        if not isinstance(ng, int) or isinstance(ng, bool) or ng % 4:
            raise CellError(f"ng = {ng!r}: a split unit needs a finger count that is a multiple of 4, "
                            f"so each half keeps an even count")
        w, ng = w / 2, ng // 2
        body = body + body[::-1]
    unit = unit_of_polarity("device_row", device, w, l, ng, polarity, kit)
    terminals = parse_nets(nets, body, "B")

    # refuse a declared group whose centroids differ
    letters = sorted(set(body))
    if flag("matched", matched) and len(letters) > 1:
        centroids = grid_centroids((body,))
        if len(set(centroids.values())) > 1:
            where = ", ".join(f"{letter} at slot {float(centroids[letter][1]) + 1:g}" for letter in letters)
            raise CellError(f"pattern = {pattern!r} draws {''.join(body)}, whose devices have no common centroid "
                            f"({where} of the body); use a symmetric pattern, split = true, or matched = false")
    devices = tuple((letter, terminals[letter][0], terminals[letter][1]) for letter in letters)
    sources = tuple((letter, terminals[letter][2]) for letter in letters)
    ports = []
    for letter in letters:
        for net in terminals[letter]:
            if net not in ports:
                ports.append(net)
    return Array("device_row", unit, ((DUMMY,) + body + (DUMMY,),), devices, tuple(ports) + ("B",),
                 source=sources[0][1], sources=sources, declared=matched, with_ring=flag("ring", ring))
