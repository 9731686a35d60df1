"""gm/ID tables of the thick-oxide devices"""

import argparse
import itertools
import math
import re
import shlex
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drape import runner
from drape.runner import StudyError

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "opamp.limits.toml"
TABLES = Path("build/sizing/tables")

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)

# unit device of the tables
WIDTH_UM = 10.0
FINGERS = 2

# bias, as magnitudes for either polarity
VDS_V = 1.0
VGS_START_V = 0.3
VGS_STOP_V = 1.8
VGS_STEP_V = 0.01
VGS_GRID_V = np.round(VGS_START_V + VGS_STEP_V * np.arange(round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V) + 1), 6)

AC_FREQUENCY_HZ = 1e6

COLUMNS = ("vgs_v", "id_a", "gm_over_id_per_v", "id_over_w_a_per_um", "gds_over_id_per_v",
           "cgg_over_w_f_per_um", "intrinsic_gain")
HEADER_KEYS = ("device", "l_um", "corner", "process", "temp_c", "vdd_v", "vds_v", "w_um", "ng", "command")

# currents change by decades over the table, so they are interpolated on a log scale
LOG_COLUMNS = ("id_a", "id_over_w_a_per_um")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NON_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.I)


class SizingError(RuntimeError):
    """A table that cannot be made, read or looked up."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd_v: float


@dataclass(frozen=True, eq=False)
class Table:
    """One device at one length and corner, with a numpy array per column, all as magnitudes."""

    device: str
    length_um: float
    corner: str
    process: str
    temp_c: float
    vdd_v: float
    vds_v: float
    width_um: float
    fingers: int
    command: str
    vgs_v: np.ndarray
    id_a: np.ndarray
    gm_over_id_per_v: np.ndarray
    id_over_w_a_per_um: np.ndarray
    gds_over_id_per_v: np.ndarray
    cgg_over_w_f_per_um: np.ndarray
    intrinsic_gain: np.ndarray

    @property
    def key(self):
        return (self.device, self.length_um, self.corner)

    @property
    def title(self):
        return f"{self.device} L = {self.length_um:g} um at {self.corner}"


# choices

def read_corners(path=LIMITS):
    """The corners of the op-amp's specification, {name: Corner}, in the file's order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"cannot read the corners: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: no [[corner]] tables")
    corners = {}
    for number, entry in enumerate(entries, 1):
        name, process = entry.get("name"), entry.get("process")
        temp, vdd = entry.get("temp"), entry.get("vdd")
        where = f"{path}: corner {number} ({name!r})"
        if not isinstance(name, str) or not name:
            raise SizingError(f"{where} has no name")
        if process not in PROCESSES:
            raise SizingError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        for field, value in (("temp", temp), ("vdd", vdd)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{where}: {field} {value!r} is not a number")
        if name in corners:
            raise SizingError(f"{where} is named twice")
        corners[name] = Corner(name, process, float(temp), float(vdd))
    return corners


def choose_corners(names=None, limits=LIMITS):
    """Corners by name, all of the specification's when names is None."""
    corners = read_corners(limits)
    if names is None:
        return list(corners.values())
    if isinstance(names, str):
        names = [names]
    names = list(names)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SizingError(f"unknown corner {', '.join(map(repr, unknown))}: "
                          f"{Path(limits).name} names {', '.join(corners)}")
    if not names or len(set(names)) != len(names):
        raise SizingError(f"corners {names!r}: give each corner once, and at least one")
    return [corners[name] for name in names]


def choose_lengths(lengths=None):
    if lengths is None:
        return list(LENGTHS_UM)
    chosen = []
    for length in lengths:
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length) \
                or length <= 0:
            raise SizingError(f"length {length!r} is not a positive length in um")
        chosen.append(float(length))
    if not chosen or len({file_length(length) for length in chosen}) != len(chosen):
        raise SizingError(f"lengths {lengths!r}: give each length once, and at least one")
    return chosen


def choose_devices(devices=None):
    if devices is None:
        return list(DEVICES)
    if isinstance(devices, str):
        devices = [devices]
    devices = list(devices)
    unknown = [device for device in devices if device not in DEVICES]
    if unknown:
        raise SizingError(f"unknown device {', '.join(map(repr, unknown))}: the tables cover {', '.join(DEVICES)}")
    if not devices or len(set(devices)) != len(devices):
        raise SizingError(f"devices {devices!r}: give each device once, and at least one")
    return devices


def file_length(length_um):
    return f"{length_um:g}"


def table_name(device, length_um, corner):
    return f"{device}_l{file_length(length_um)}_{corner}"


# decks

def deck(device, length_um, corner, name):
    """One ngspice deck that sweeps |VGS| of one device and writes NAME.raw."""
    instance = f"@n.xm1.n{device}"
    lines = [
        f"* gm/ID sweep of {device}, L = {length_um:g} um, corner {corner.name}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp_c:g}",
        "",
    ]

    # hold source and bulk at the rail, VGS and VDS as magnitudes
    device_line = f"{device} w={WIDTH_UM:g}u l={length_um:g}u ng={FINGERS}"
    if device == "sg13_hv_nmos":
        lines += [
            f"Vgate g 0 dc {VGS_START_V:g} ac 1",
            f"Vdrain d 0 {VDS_V:g}",
            f"XM1 d g 0 0 {device_line}",
        ]
        nodes, gate = "v(g)", "v(g)"
    else:
        lines += [
            f"Vsupply s 0 {corner.vdd_v:g}",
            f"Vgate s g dc {VGS_START_V:g} ac 1",
            f"Vdrain s d {VDS_V:g}",
            f"XM1 d g s s {device_line}",
        ]
        nodes, gate = "v(s) v(g)", "v(s) - v(g)"

    # gm and gds are the PSP model's operating-point values over the DC sweep. For the
    # NMOS at tt and L = 1 um, gm agrees with a 1 mV difference of the drain current
    # within 0.03% above 0.35 V. The model's own cgg leaves out the overlap and fringe
    # capacitance (a quarter of the total there), so Cgg is read from an AC run at
    # every point instead.
    lines += [
        "",
        ".control",
        f"save {nodes} i(vdrain) i(vgate) {instance}[gm] {instance}[gds]",
        f"dc vgate {VGS_START_V:g} {VGS_STOP_V:g} {VGS_STEP_V:g}",
        f"let vgs = {gate}",
        "settype voltage vgs",
        "let cgg = 0 * vgs",
        "let index = 0",
        "while index < length(vgs)",
        "  alter vgate dc = vgs[index]",
        f"  ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}",
        f"  let dc1.cgg[dc1.index] = -imag(i(vgate)) / (2 * pi * {AC_FREQUENCY_HZ:g})",
        "  destroy",
        "  setplot dc1",
        "  let index = index + 1",
        "end",
        f"write {name}.raw vgs i(vdrain) {instance}[gm] {instance}[gds] cgg",
        "* quit here, because a batch run with no dot analysis deletes its -r raw file at the end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table_from_raw(raw, device, length_um, corner, command):
    """A table from the raw file of one deck."""
    try:
        vectors = runner.read_sweep(raw)
    except StudyError as error:
        raise SizingError(str(error)) from None
    instance = f"@n.xm1.n{device}"
    names = {"vgs": "v(vgs)", "current": "i(vdrain)", "gm": f"{instance}[gm]", "gds": f"{instance}[gds]",
             "cgg": "cgg"}
    missing = [name for name in names.values() if name not in vectors]
    if missing:
        raise SizingError(f"{raw}: no vector {', '.join(missing)}")
    values = {key: np.real(np.asarray(vectors[name])).astype(float) for key, name in names.items()}
    if any(len(array) != len(VGS_GRID_V) for array in values.values()):
        raise SizingError(f"{raw}: expected {len(VGS_GRID_V)} points of every vector")
    if not np.allclose(values["vgs"], VGS_GRID_V, rtol=0, atol=1e-9):
        raise SizingError(f"{raw}: the VGS sweep is not the table's grid")

    # drain current leaves the + side of the drain source for either polarity
    current = -values["current"]
    with np.errstate(divide="ignore", invalid="ignore"):
        columns = {
            "vgs_v": VGS_GRID_V.copy(),
            "id_a": current,
            "gm_over_id_per_v": values["gm"] / current,
            "id_over_w_a_per_um": current / WIDTH_UM,
            "gds_over_id_per_v": values["gds"] / current,
            "cgg_over_w_f_per_um": values["cgg"] / WIDTH_UM,
            "intrinsic_gain": values["gm"] / values["gds"],
        }
    table = Table(device=device, length_um=length_um, corner=corner.name, process=corner.process,
                  temp_c=corner.temp_c, vdd_v=corner.vdd_v, vds_v=VDS_V, width_um=WIDTH_UM, fingers=FINGERS,
                  command=command, **columns)
    check_columns(table, str(raw))
    return table


# sweep

def sweep(folder=TABLES, corners=None, lengths=None, workers=None, devices=None, command=None):
    """Sweep every device, length and corner through the kit's models and write a CSV table of each.

    Returns {(device, length_um, corner): Table}. Nothing is written unless every choice is valid
    and every run succeeds.
    """
    chosen_corners = choose_corners(corners)
    chosen_lengths = choose_lengths(lengths)
    chosen_devices = choose_devices(devices)
    if command is None:
        command = (f"drape.sizing.tables.sweep(corners={[corner.name for corner in chosen_corners]}, "
                   f"lengths={chosen_lengths}, devices={chosen_devices})")
    folder = Path(folder)

    # build one deck per device, length and corner
    plan = {}
    for device, length, corner in itertools.product(chosen_devices, chosen_lengths, chosen_corners):
        name = table_name(device, length, corner.name)
        plan[name] = (device, length, corner)
    decks = {name: deck(*choice, name) for name, choice in plan.items()}

    # run them, one thread each
    start = time.monotonic()
    try:
        raws = runner.run_all(decks, folder / "runs", workers)
    except StudyError as error:
        raise SizingError(str(error)) from None
    print(f"sizing: {len(decks)} sweeps in {time.monotonic() - start:.1f} s")

    # read every table before writing any
    tables = {}
    for name, (device, length, corner) in plan.items():
        table = table_from_raw(raws[name], device, length, corner, command)
        tables[table.key] = table

    # write them
    for name, (device, length, corner) in plan.items():
        path = folder / f"{name}.csv"
        write_table(path, tables[(device, length, corner.name)])
        print(f"sizing: wrote {path}")
    return tables


# files

def header_line(table):
    fields = {
        "device": table.device, "l_um": file_length(table.length_um), "corner": table.corner,
        "process": table.process, "temp_c": f"{table.temp_c:g}", "vdd_v": f"{table.vdd_v:g}",
        "vds_v": f"{table.vds_v:g}", "w_um": f"{table.width_um:g}", "ng": str(table.fingers),
        "command": table.command,
    }
    return "# " + " ".join(f"{key}={shlex.quote(value)}" for key, value in fields.items())


def write_table(path, table):
    """Write one table as CSV: a header line, the column names, one row per VGS."""
    path = Path(path)
    lines = [header_line(table), ",".join(COLUMNS)]
    arrays = [getattr(table, column) for column in COLUMNS]
    for row in zip(*arrays):
        lines.append(",".join(f"{value:.10g}" for value in row))
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def parse_number(text, where):
    if NUMBER.fullmatch(text):
        return float(text)
    if NON_FINITE.fullmatch(text):
        raise SizingError(f"{where}: non-finite value {text!r}")
    raise SizingError(f"{where}: {text!r} is not a number")


def parse_header(line, where):
    if not line.startswith("#"):
        raise SizingError(f"{where}: the first line is not a header (# device=... command=...)")
    try:
        words = shlex.split(line[1:])
    except ValueError as error:
        raise SizingError(f"{where}: garbled header ({error})") from None
    fields = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or key not in HEADER_KEYS:
            raise SizingError(f"{where}: garbled header field {word!r}")
        if key in fields:
            raise SizingError(f"{where}: header field {key} given twice")
        fields[key] = value
    missing = [key for key in HEADER_KEYS if key not in fields]
    if missing:
        raise SizingError(f"{where}: header lacks {', '.join(missing)}")

    numbers = {key: parse_number(fields[key], f"{where}: header {key}")
               for key in ("l_um", "temp_c", "vdd_v", "vds_v", "w_um", "ng")}
    if not numbers["ng"].is_integer():
        raise SizingError(f"{where}: header ng {fields['ng']!r} is not a whole number")
    return fields, numbers


def check_columns(table, where):
    """Refuse a table whose values cannot be used."""
    arrays = {column: getattr(table, column) for column in COLUMNS}
    for column, array in arrays.items():
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise SizingError(f"{where}: non-finite {column} at |VGS| = {table.vgs_v[bad[0]]:g} V")
    if len(table.vgs_v) < 2:
        raise SizingError(f"{where}: fewer than two rows")
    steps = np.diff(table.vgs_v)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0])
        raise SizingError(f"{where}: VGS is not increasing after {table.vgs_v[row]:g} V")
    if np.any(table.id_a <= 0):
        row = int(np.flatnonzero(table.id_a <= 0)[0])
        raise SizingError(f"{where}: drain current {table.id_a[row]:g} A at |VGS| = {table.vgs_v[row]:g} V "
                          "is not positive")


def read_table(path, device=None, length_um=None, corner=None, limits=LIMITS):
    """Read one table, refusing anything garbled, and one made for another device, length or corner."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: table missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise SizingError(f"{path}: no header and column line")

    # header
    fields, numbers = parse_header(lines[0], path)
    expected = {"device": device, "corner": corner}
    for key, value in expected.items():
        if value is not None and fields[key] != value:
            raise SizingError(f"{path}: header says {key} {fields[key]}, expected {value}")
    if length_um is not None and file_length(numbers["l_um"]) != file_length(length_um):
        raise SizingError(f"{path}: header says l_um {fields['l_um']}, expected {file_length(length_um)}")
    if fields["device"] not in DEVICES:
        raise SizingError(f"{path}: unknown device {fields['device']!r}")
    for key, value in (("vds_v", VDS_V), ("w_um", WIDTH_UM), ("ng", FINGERS)):
        if numbers[key] != value:
            raise SizingError(f"{path}: header {key} is {fields[key]}, the tables are made at {value:g}")
    corners = read_corners(limits)
    if fields["corner"] not in corners:
        raise SizingError(f"{path}: unknown corner {fields['corner']!r}: {Path(limits).name} names "
                          f"{', '.join(corners)}")
    made = corners[fields["corner"]]
    if (fields["process"], numbers["temp_c"], numbers["vdd_v"]) != (made.process, made.temp_c, made.vdd_v):
        raise SizingError(f"{path}: made at {fields['process']}, {fields['temp_c']} C, {fields['vdd_v']} V, "
                          f"but corner {made.name} is now {made.process}, {made.temp_c:g} C, {made.vdd_v:g} V")

    # column names
    names = [name.strip() for name in lines[1].split(",")]
    if names != list(COLUMNS):
        missing = [column for column in COLUMNS if column not in names]
        extra = [name for name in names if name not in COLUMNS]
        if missing:
            problem = f"column {', '.join(missing)} missing"
        elif extra:
            problem = f"unknown column {', '.join(extra)}"
        else:
            problem = "columns out of order"
        raise SizingError(f"{path}: {problem}; expected {','.join(COLUMNS)}")

    # rows
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise SizingError(f"{path}:{number}: {len(cells)} values, expected {len(COLUMNS)}")
        rows.append([parse_number(cell.strip(), f"{path}:{number}") for cell in cells])
    arrays = np.array(rows, dtype=float).reshape(-1, len(COLUMNS)).T
    table = Table(device=fields["device"], length_um=numbers["l_um"], corner=fields["corner"],
                  process=fields["process"], temp_c=numbers["temp_c"], vdd_v=numbers["vdd_v"],
                  vds_v=numbers["vds_v"], width_um=numbers["w_um"], fingers=int(numbers["ng"]),
                  command=fields["command"], **dict(zip(COLUMNS, arrays)))
    check_columns(table, str(path))
    return table


def load(folder=TABLES, corners=None, lengths=None, devices=None):
    """Read the tables of every device, length and corner: {(device, length_um, corner): Table}."""
    chosen_corners = choose_corners(corners)
    chosen_lengths = choose_lengths(lengths)
    chosen_devices = choose_devices(devices)
    folder = Path(folder)
    if not folder.is_dir():
        raise SizingError(f"tables folder {folder} is missing: run python -m drape.sizing.tables")

    # refuse an incomplete set, naming every missing table
    choices = list(itertools.product(chosen_devices, chosen_lengths, chosen_corners))
    paths = {(device, length, corner.name): folder / f"{table_name(device, length, corner.name)}.csv"
             for device, length, corner in choices}
    missing = [path.name for path in paths.values() if not path.is_file()]
    if missing:
        raise SizingError(f"{folder}: {len(missing)} of {len(paths)} tables missing: {', '.join(missing)}")

    return {key: read_table(path, *key) for key, path in paths.items()}


# lookup

def monotonic_part(table):
    """The rows below the top of the table over which gm/ID rises with every step down in VGS."""
    # Walk down from the top, because the model's gm/ID wobbles at a few tens of pA
    # (a spike at 0.31 V in some corners), which a global peak would fall on.
    ratio = table.gm_over_id_per_v
    start = len(ratio) - 1
    while start > 0 and ratio[start - 1] > ratio[start]:
        start -= 1
    if start == len(ratio) - 1:
        raise SizingError(f"{table.title}: gm/ID does not fall at the top of the table")
    return slice(start, len(ratio))


def gm_over_id_range(table):
    """The least and the greatest gm/ID that lookup accepts."""
    ratio = table.gm_over_id_per_v[monotonic_part(table)]
    return float(ratio[-1]), float(ratio[0])


def interpolate(table, part, row, fraction):
    """Every column a fraction of the way from one row of part to the next."""
    values = {}
    for column in COLUMNS:
        low, high = getattr(table, column)[part][row:row + 2]
        if column in LOG_COLUMNS:
            values[column] = float(math.exp(math.log(low) + fraction * (math.log(high) - math.log(low))))
        else:
            values[column] = float(low + fraction * (high - low))
    return values


def lookup(table, gm_over_id):
    """Every column at a gm/ID, interpolated on the monotonic part: {column: value}."""
    target = float(gm_over_id)
    part = monotonic_part(table)
    ratio = table.gm_over_id_per_v[part]
    if not ratio[-1] <= target <= ratio[0]:
        raise SizingError(f"{table.title}: gm/ID {target:.7g} /V is outside the table's "
                          f"{ratio[-1]:.7g} to {ratio[0]:.7g} /V")

    # find the step that holds the target
    row = int(np.searchsorted(-ratio, -target, side="right")) - 1
    row = min(max(row, 0), len(ratio) - 2)
    values = interpolate(table, part, row, (ratio[row] - target) / (ratio[row] - ratio[row + 1]))
    values["gm_over_id_per_v"] = target
    return values


def lookup_current_density(table, id_over_w_a_per_um):
    """Every column at a drain current per um of width, for a device whose size is already set."""
    target = float(id_over_w_a_per_um)
    density = table.id_over_w_a_per_um
    if np.any(np.diff(density) <= 0):
        raise SizingError(f"{table.title}: ID/W does not rise with every step of VGS")
    if not density[0] <= target <= density[-1]:
        raise SizingError(f"{table.title}: ID/W {target:.7g} A/um is outside the table's "
                          f"{density[0]:.7g} to {density[-1]:.7g} A/um")

    # find the step that holds the target, on a log scale of current
    row = int(np.searchsorted(density, target, side="right")) - 1
    row = min(max(row, 0), len(density) - 2)
    fraction = math.log(target / density[row]) / math.log(density[row + 1] / density[row])
    values = interpolate(table, slice(0, len(density)), row, fraction)
    values["id_over_w_a_per_um"] = target
    return values


# command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m drape.sizing.tables", description=__doc__)
    parser.add_argument("--out", type=Path, default=TABLES, help="tables folder")
    parser.add_argument("--corners", help="comma-separated corner names (default: every corner of the spec)")
    parser.add_argument("--lengths", help="comma-separated lengths in um (default: 0.5,1,2,4)")
    parser.add_argument("--devices", help="comma-separated devices (default: both)")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one per core)")
    options = parser.parse_args(argv)

    def split(text):
        return None if text is None else [word.strip() for word in text.split(",")]

    command = " ".join(["python -m drape.sizing.tables", *map(shlex.quote, argv)])
    try:
        lengths = split(options.lengths)
        if lengths is not None:
            lengths = [parse_number(word, "--lengths") for word in lengths]
        sweep(options.out, corners=split(options.corners), lengths=lengths, workers=options.workers,
              devices=split(options.devices), command=command)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
