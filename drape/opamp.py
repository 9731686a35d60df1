"""opamp_r2r from its sizing file"""

import argparse
import math
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from drape import cells, passives
from drape.cells import CellError
from drape.netlist import cell_lines

NAME = "opamp_r2r"
PORTS = ("INP", "INN", "OUT", "VDD", "VSS")
SIZING = Path("sizing/opamp_r2r.toml")

PRIMITIVES = {
    "pair_abba": cells.pair_abba,
    "pair_cc2d": cells.pair_cc2d,
    "mirror": cells.mirror,
    "device_array": cells.device_array,
    "cap_cmim_array": passives.cap_cmim_array,
    "rppd_array": passives.rppd_array,
}

# every role: its primitive and the net on each of its ports
ROLES = {
    # beta multiplier with an rppd resistor; PB and NB are its gate lines
    "bias_core_p": ("mirror", {"IN": "PB", "OUT": "NB", "S": "VDD", "B": "VDD"}),
    "bias_core_n_ref": ("device_array", {"DA": "NB", "GA": "NB", "S": "VSS", "B": "VSS"}),
    "bias_core_n_wide": ("device_array", {"DA": "PB", "GA": "NB", "S": "RS", "B": "VSS"}),
    "bias_resistor": ("rppd_array", {"P": "RS", "N": "VSS", "B": "VSS"}),
    # decoupling of both gate lines, without which the core trips the simulator when the supply
    # ramps through about 1.5 V at -40 C
    "bias_decoupling_n": ("cap_cmim_array", {"PLUS": "NB", "MINUS": "VSS"}),
    "bias_decoupling_p": ("cap_cmim_array", {"PLUS": "PB", "MINUS": "VDD"}),
    # start-up: SU stays high and kicks the core until NB rises
    "startup_pull_up": ("device_array", {"DA": "SU", "GA": "VSS", "S": "VDD", "B": "VDD"}),
    "startup_sense": ("device_array", {"DA": "SU", "GA": "NB", "S": "VSS", "B": "VSS"}),
    "startup_kick": ("device_array", {"DA": "PB", "GA": "SU", "S": "NB", "B": "VSS"}),
    # slow the kick's gate, which otherwise relaxes against the core as the supply ramps
    "startup_decoupling": ("cap_cmim_array", {"PLUS": "SU", "MINUS": "VSS"}),
    # current sources from the bias lines
    "sources_p": ("device_array", {"DC": "NC", "GC": "PB", "DL": "A1", "GL": "PB", "DR": "A2", "GR": "PB",
                                   "DT": "TQ", "GT": "PB", "DX": "XN", "GX": "PB",
                                   "S": "VDD", "B": "VDD"}),
    "sources_n": ("device_array", {"DP": "PC", "GP": "NB", "DW": "SW", "GW": "NB", "DY": "XP", "GY": "NB",
                                   "S": "VSS", "B": "VSS"}),
    # cascode and hand-over references
    "cascode_bias_n": ("device_array", {"DA": "NC", "GA": "NC", "S": "VSS", "B": "VSS"}),
    "cascode_bias_p": ("device_array", {"DA": "PC", "GA": "PC", "S": "VDD", "B": "VDD"}),
    # SW sits one source-gate voltage of a narrow PMOS below the supply, so that the switch, which takes the
    # whole tail at SW plus its own smaller source-gate voltage, leaves the PMOS tail in saturation at the
    # least supply, and the hand-over follows the supply
    "switch_ref": ("device_array", {"DA": "SW", "GA": "SW", "S": "VDD", "B": "VDD"}),
    # input pairs and the current switch that steers the PMOS tail to the NMOS pair
    "input_n": ("pair_abba", {"G1": "INP", "G2": "INN", "D1": "A2", "D2": "A1", "S": "TN", "B": "VSS"}),
    "input_p": ("pair_cc2d", {"G1": "INP", "G2": "INN", "D1": "B2", "D2": "B1", "S": "TP", "B": "VDD"}),
    "switch": ("device_array", {"DA": "ST", "GA": "SW", "S": "TP", "B": "VDD"}),
    # The tail reaches the pairs only once the NMOS class-AB reference has pulled XN well below the supply.
    # Below that supply the output stage cannot be biased, and a working input stage made the loop unstable.
    "tail_enable": ("device_array", {"DA": "TP", "GA": "XN", "S": "TQ", "B": "VDD"}),
    "steering_mirror": ("mirror", {"IN": "ST", "OUT": "TN", "S": "VSS", "B": "VSS"}),
    # folded cascode summing circuit
    "cascode_p_left": ("device_array", {"DA": "L", "GA": "PC", "S": "A1", "B": "VDD"}),
    "cascode_p_right": ("device_array", {"DA": "GP", "GA": "PC", "S": "A2", "B": "VDD"}),
    "summing_mirror_n": ("device_array", {"DA": "B1", "GA": "L", "DB": "B2", "GB": "L", "S": "VSS", "B": "VSS"}),
    "cascode_n_left": ("device_array", {"DA": "L", "GA": "NC", "S": "B1", "B": "VSS"}),
    "cascode_n_right": ("device_array", {"DA": "GN", "GA": "NC", "S": "B2", "B": "VSS"}),
    # floating class-AB control and its two translinear references
    "class_ab_p": ("device_array", {"DA": "GN", "GA": "XP", "S": "GP", "B": "VDD"}),
    "class_ab_n": ("device_array", {"DA": "DN", "GA": "XN", "S": "GN", "B": "VSS"}),
    # a diode in series with the floating NMOS takes a gate-source voltage off its drain-source voltage, so
    # that its impact-ionisation current, which at ff_cold turned the summing node's conductance negative
    # in the hand-over, stays small
    "class_ab_n_drain": ("device_array", {"DA": "GP", "GA": "GP", "S": "DN", "B": "VSS"}),
    "class_ab_ref_p_outer": ("device_array", {"DA": "XP1", "GA": "XP1", "S": "VDD", "B": "VDD"}),
    "class_ab_ref_p_inner": ("device_array", {"DA": "XP", "GA": "XP", "S": "XP1", "B": "VDD"}),
    "class_ab_ref_n_outer": ("device_array", {"DA": "XN1", "GA": "XN1", "S": "VSS", "B": "VSS"}),
    "class_ab_ref_n_inner": ("device_array", {"DA": "XN", "GA": "XN", "S": "XN1", "B": "VSS"}),
    # output devices and Miller compensation with nulling resistors
    "output_p": ("device_array", {"DA": "OUT", "GA": "GP", "S": "VDD", "B": "VDD"}),
    "output_n": ("device_array", {"DA": "OUT", "GA": "GN", "S": "VSS", "B": "VSS"}),
    "miller_cap_p": ("cap_cmim_array", {"PLUS": "OUT", "MINUS": "CP"}),
    "nulling_res_p": ("rppd_array", {"P": "CP", "N": "GP", "B": "VSS"}),
    "miller_cap_n": ("cap_cmim_array", {"PLUS": "OUT", "MINUS": "CN"}),
    "nulling_res_n": ("rppd_array", {"P": "CN", "N": "GN", "B": "VSS"}),
}

STARTUP = ("startup_pull_up", "startup_sense", "startup_kick", "startup_decoupling")


class SizingError(ValueError):
    """A sizing file that cannot size the op-amp."""


def read_sizing(path=SIZING):
    """The roles of a sizing file, each checked against the op-amp's roles."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path} is not TOML: {error}") from None

    roles = data.get("roles")
    if not isinstance(roles, dict):
        raise SizingError(f"{path} has no [roles] table")
    missing = [role for role in ROLES if role not in roles]
    unknown = [role for role in roles if role not in ROLES]
    if missing or unknown:
        parts = []
        if missing:
            parts.append(f"lacks the roles {', '.join(missing)}")
        if unknown:
            parts.append(f"names roles that {NAME} does not have: {', '.join(unknown)}")
        raise SizingError(f"{path} {' and '.join(parts)}")
    return {role: role_cell(role, roles[role], path) for role in ROLES}


def role_cell(role, entry, path="sizing file"):
    """The primitive of one role at its size, named after the role."""
    primitive, nets = ROLES[role]
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: role {role} is not a table")
    if entry.get("primitive") != primitive:
        raise SizingError(f"{path}: role {role} must be a {primitive}, not {entry.get('primitive')!r}")
    settings = {key: value for key, value in entry.items() if key != "primitive"}
    try:
        cell = PRIMITIVES[primitive](**settings)
    except TypeError as error:
        raise SizingError(f"{path}: role {role}: {error}") from None
    except CellError as error:
        raise SizingError(f"{path}: role {role}: {error}") from None
    cell = replace(cell, name=f"{NAME}_{role}")
    if tuple(cell.ports) != tuple(nets):
        raise SizingError(f"{path}: role {role} has ports {' '.join(cell.ports)}, "
                          f"but {NAME} connects {' '.join(nets)}")
    return cell


def subcircuit_lines(cell):
    if isinstance(cell, cells.Array):
        return cell_lines(cell)
    return [f"* {cell.name}: generated by python -m drape.opamp, do not edit"] + cell.lines()


def instances(roles):
    """The role instances of the top cell, start-up branch included."""
    return [role for role in ROLES if role in roles]


def netlist_lines(roles):
    lines = [f"* {NAME}: generated by python -m drape.opamp from {SIZING}, do not edit", ""]
    for role in ROLES:
        lines += subcircuit_lines(roles[role]) + [""]
    lines.append(f".subckt {NAME} {' '.join(PORTS)}")
    for role in instances(roles):
        nets = ROLES[role][1]
        lines.append(f"X{role} {' '.join(nets[port] for port in roles[role].ports)} {roles[role].name}")
    lines.append(f".ends {NAME}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write the schematic netlist of {NAME} from its sizing file")
    parser.add_argument("--sizing", default=str(SIZING), help="the sizing file")
    parser.add_argument("--out", default="build/netlist", help="output folder")
    args = parser.parse_args(argv)
    try:
        roles = read_sizing(args.sizing)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.out).mkdir(parents=True, exist_ok=True)
    path = Path(args.out) / f"{NAME}.spice"
    path.write_text("\n".join(netlist_lines(roles)) + "\n")
    print(f"netlist: wrote {path} with {len(roles)} roles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
