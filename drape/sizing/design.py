"""Sizes of opamp_r2r from gm/ID tables and the plan's budgets"""

import math
from pathlib import Path

from drape import opamp, runner
from drape.bench import passives
from drape.cells import common_centroid
from drape.sizing import step, tables
from drape.sizing.tables import SizingError

OUT = Path("build/sizing/opamp_r2r.toml")
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# The units are sized at the plan's unit current of 5 uA; the core then runs at the current that keeps
# the supply current at ff_hot under IQ_FF_HOT_GOAL (finding 6), so every stage scales with it.
UNIT_CURRENT = 5e-6
IQ_FF_HOT_GOAL = 330e-6
CORE_STEPS = 6
CORE_TOLERANCE = 0.01
IQ_FF_HOT_LIMIT = 360e-6
RESISTOR_WIDTH_UM = 1.0
ITERATIONS = 4
# Each input pair scales the library's unit: (primitive, units a side, width scale, finger count scale,
# length scale). The hand-over step sizes both (finding 22). The NMOS pair is drawn longer than its width
# scale, which lowers its gm towards the PMOS pair's and makes it larger, and the PMOS pair twice as wide,
# which raises its gm. The summing mirror's threshold mismatch reaches the step through the difference of
# its gm over the PMOS pair's at the low end and over the NMOS pair's at the high end, so both moves shrink it.
PAIRS = {
    "input_n": ("pair_abba", 2, 1.5, 1.5, 2.0),
    "input_p": ("pair_cc2d", 4, 2.0, 1.0, 1.0),
}

# role: device, L (um), fingers, current of one unit in units of the core current, gm/ID at that current
SIZED = {
    "bias_core_p": (PMOS, 4.0, 2, 0.5, 9.2),
    "bias_core_n_ref": (NMOS, 4.0, 2, 1.0, 10.8),
    "cascode_bias_n": (NMOS, 4.0, 2, 1.0, 3.4),
    "cascode_bias_p": (PMOS, 4.0, 2, 1.0, 2.8),
    # the hand-over reference in strong inversion: its source-gate voltage exceeds the switch's by the PMOS
    # tail's headroom, 0.27 V at ss, 3.0 V and -40 C (0.28 V with low-value passives)
    "switch_ref": (PMOS, 4.0, 2, 1.0, 3.0),
    "steering_mirror": (NMOS, 2.0, 2, 3.0, 9.6),
    "cascode_p_left": (PMOS, 1.0, 4, 4.0, 9.6),
    "cascode_p_right": (PMOS, 1.0, 4, 4.0, 9.6),
    "summing_mirror_n": (NMOS, 4.0, 2, 3.0, 7.0),
    "cascode_n_left": (NMOS, 1.0, 2, 5.0, 10.8),
    "cascode_n_right": (NMOS, 1.0, 2, 5.0, 10.8),
    "class_ab_p": (PMOS, 1.0, 8, 2.0, 16.2),
    "class_ab_n": (NMOS, 1.0, 4, 2.0, 10.0),
    # the output devices in moderate inversion, so that their gate-source voltages leave the summing branches'
    # sources and cascodes in saturation at ff_hot (at 18.5 and 23.1 the right-hand cascodes sat at 0.1 V)
    "class_ab_ref_p_outer": (PMOS, 0.5, 8, 2.0, 13.0),
    "class_ab_ref_n_outer": (NMOS, 0.5, 4, 2.0, 16.0),
}

# roles that repeat the unit of another role, so that their current is a count of its units
SAME_UNIT = {
    "bias_core_n_wide": "bias_core_n_ref",
    "sources_p": "bias_core_p",
    "sources_n": "bias_core_n_ref",
    "class_ab_ref_p_inner": "class_ab_p",
    "class_ab_ref_n_inner": "class_ab_n",
    "class_ab_n_drain": "class_ab_n",
    "output_p": "class_ab_ref_p_outer",
    "output_n": "class_ab_ref_n_outer",
}

# arrangement of the units: rows of a device array, or ratio and reference units of a mirror; a device array
# whose devices have no common centroid, such as the current sources, is written matched = false
ROWS = {
    "bias_core_n_ref": "A",
    "bias_core_n_wide": "AAAA",
    "sources_p": "LLLLLLRRRRRRTTTTTTTCXX/RRRRRRLLLLLLTTTTTTTCXX",
    "sources_n": "PYYW",
    "cascode_bias_n": "A",
    "cascode_bias_p": "A",
    "switch_ref": "A",
    "switch": "A",
    "tail_enable": "A",
    "cascode_p_left": "A",
    "cascode_p_right": "A",
    "summing_mirror_n": "AB/BA",
    "cascode_n_left": "A",
    "cascode_n_right": "A",
    "class_ab_p": "A",
    "class_ab_n": "A",
    "class_ab_n_drain": "A",
    "class_ab_ref_p_outer": "A",
    "class_ab_ref_p_inner": "A",
    "class_ab_ref_n_outer": "A",
    "class_ab_ref_n_inner": "A",
    "output_p": "AAAAA/AAAAA",
    "output_n": "AAAAA/AAAAA",
    "startup_pull_up": "A",
    "startup_sense": "A",
    "startup_kick": "A",
}
MIRRORS = {"bias_core_p": (1, 2), "steering_mirror": (1, 2)}

# the start-up branch has fixed sizes: a weak pull-up against a strong sense device
STARTUP = {
    "startup_pull_up": (PMOS, 0.6, 100.0, 2),
    "startup_sense": (NMOS, 10.0, 1.0, 2),
    "startup_kick": (NMOS, 4.0, 1.0, 2),
}

# the switch in the PMOS tail that holds the input stage off at low supply: device, W (um), L (um), fingers.
# Its drop takes headroom from the tail source where the NMOS pair works alone at 3.0 V; at 120 um by 1 um
# that cost 0.3 % of ugbw at ss_hot, at this size 0.06 %, and a wider one adds capacitance and costs more
TAIL_ENABLE = (PMOS, 180.0, 0.4, 6)

# unit MIM capacitor, the plan's density and capacitances
CAP_UNIT_UM = (20.0, 21.0)
CAP_DENSITY_F_PER_UM2 = 1.5e-15
# Four units a Miller capacitor: three left 60.5 deg at ff_cold and four 75.6 deg, which pays for the
# wider PMOS pair of PAIRS (loopgain bench at ff_cold on scratch netlists of commit 8e886ea's sizing)
MILLER_CAPACITANCE_F = 2.4e-12
DECOUPLING_UNITS = 4
LOAD_CAPACITANCE_F = 10e-12

# The nulling resistors are four times the value that puts the zero on the output pole,
# (1 + CL/Cc)/gm2, a factor that the loop-gain runs at ff_cold needed for the summing node's pole
# once the NMOS pair was scaled: three gave 57.1 deg there, four 60.6 deg, five 61.6 deg and six
# 53.7 deg (loopgain bench at ff_cold, ff_hot, ss_hot and tt on scratch netlists of commit 2991c4f's sizing,
# before the output devices were narrowed; with them, four reads 60.5 deg at ff_cold in the sign-off)
NULLING_FACTOR = 4.0

# supply current of each stage at tt, in units of the core current, from the units of the sources
STAGES = {
    "bias (core, cascode and hand-over references)": 5.0,
    "input (one tail, steered between the pairs)": 7.0,
    "summing (two folded branches)": 12.0,
    "class-AB references": 4.0,
    "output (ten times a reference branch)": 20.0,
}


def round_width(width, fingers):
    """A width whose fingers are on a 0.1 um grid and at least 0.3 um wide."""
    return round(max(round(width / fingers, 1), 0.3) * fingers, 2)


def unit_width(table, current, gm_over_id):
    return current / tables.lookup(table, gm_over_id)["id_over_w_a_per_um"]


def rppd_length(resistance, sheet):
    """Length in um of an rppd of RESISTOR_WIDTH_UM carrying a resistance, on a 0.1 um grid."""
    return round(resistance / sheet * RESISTOR_WIDTH_UM, 1)


def kit_sheet_resistance(corner="typ"):
    """rsh_rppd of the kit's cornerRES.lib section res_CORNER, in ohm a square."""
    path = runner.NGSPICE / "models" / "cornerRES.lib"
    try:
        return passives.section_parameter(path, f"res_{corner}", "rsh_rppd")
    except passives.PassiveError as error:
        raise SizingError(f"{path} has no rsh_rppd in section res_{corner}: {error}") from None


def device_roles(tabs):
    """Every transistor role sized from the tables at tt."""
    roles = {}
    for role, (device, length, fingers, share, gm_over_id) in SIZED.items():
        table = tabs[(device, length, "tt")]
        width = round_width(unit_width(table, share * UNIT_CURRENT, gm_over_id), fingers)
        roles[role] = {"primitive": "device_array", "device": device, "w": float(width), "l": length,
                       "ng": fingers}
    for role, model in SAME_UNIT.items():
        roles[role] = dict(roles[model])
    for role, (device, width, length, fingers) in STARTUP.items():
        roles[role] = {"primitive": "device_array", "device": device, "w": width, "l": length, "ng": fingers}

    # each pair scales the library's unit (PAIRS); the switch repeats a PMOS pair unit
    for role, (primitive, units, width, fingers, length) in PAIRS.items():
        unit = opamp.PRIMITIVES[primitive]().unit
        roles[role] = {"primitive": primitive, "device": unit.device, "w": round(unit.w * width, 2),
                       "l": round(unit.l * length, 2), "ng": round(unit.ng * fingers), "units_per_side": units}
    pair = roles["input_p"]
    roles["switch"] = {"primitive": "device_array", "device": PMOS, "w": pair["w"], "l": pair["l"], "ng": pair["ng"]}
    device, width, length, fingers = TAIL_ENABLE
    roles["tail_enable"] = {"primitive": "device_array", "device": device, "w": width, "l": length, "ng": fingers}

    # arrange the units
    for role, entry in roles.items():
        if role in MIRRORS:
            entry["primitive"] = "mirror"
            entry["ratio"], entry["reference_units"] = MIRRORS[role]
        elif entry["primitive"] == "device_array":
            entry["rows"] = ROWS[role]
            if not common_centroid(ROWS[role]):
                entry["matched"] = False
    return roles


def passive_roles(tabs):
    """Capacitors from the plan's capacitance, nulling resistors at 1/gm of the output devices."""
    width, length = CAP_UNIT_UM
    miller = math.ceil(MILLER_CAPACITANCE_F / CAP_DENSITY_F_PER_UM2 / (width * length))
    roles = {}
    for role, count in (("miller_cap_p", miller), ("miller_cap_n", miller), ("bias_decoupling_n", DECOUPLING_UNITS),
                        ("bias_decoupling_p", DECOUPLING_UNITS), ("startup_decoupling", DECOUPLING_UNITS)):
        roles[role] = {"primitive": "cap_cmim_array", "w": width, "l": length, "count": count}
    sheet = kit_sheet_resistance()
    output_gm = sum(SIZED[model][4] * SIZED[model][3] * UNIT_CURRENT * 10
                    for model in ("class_ab_ref_p_outer", "class_ab_ref_n_outer"))
    miller_total = 2 * miller * width * length * CAP_DENSITY_F_PER_UM2
    resistance = NULLING_FACTOR * (1 + LOAD_CAPACITANCE_F / miller_total) / output_gm
    for role in ("nulling_res_p", "nulling_res_n"):
        roles[role] = {"primitive": "rppd_array", "w": RESISTOR_WIDTH_UM, "l": rppd_length(resistance, sheet),
                       "count": 1}
    return roles, sheet


def corners():
    """Every corner of the op-amp's specification with its process, temperature, supply and passives."""
    import tomllib
    try:
        data = tomllib.loads(tables.LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read {tables.LIMITS}: {error}") from None
    return {entry["name"]: entry for entry in data.get("corner", [])}


def core_deck(roles, corner, title):
    """The bias core and its start-up alone at a corner; the start-up pull-up has a supply of its own."""
    cells = {role: opamp.role_cell(role, roles[role]) for role in CORE_ROLES}
    res = corner.get("res", "typ")
    lines = [f"* {title}", f".lib cornerMOShv.lib mos_{corner['process']}", f".lib cornerRES.lib res_{res}",
             f".temp {corner['temp']}"]
    for role in CORE_ROLES:
        lines += opamp.subcircuit_lines(cells[role])
    for role in CORE_ROLES:
        nets = [opamp.ROLES[role][1][port] for port in cells[role].ports]
        if role == "startup_pull_up":
            nets = ["VDDS" if net == "VDD" else net for net in nets]
        lines.append(f"X{role} {' '.join(nets)} {cells[role].name}")
    lines += [f"Vcore VDD 0 {corner['vdd']}", f"Vstart VDDS 0 {corner['vdd']}", "Vss VSS 0 0", ".op",
              ".save i(vcore) v(nb) v(pb)", ".end"]
    return "\n".join(lines)


def core_currents(roles, folder, workers=None):
    """The core current of each branch at every corner, from ngspice operating points."""
    found = corners()
    decks = {name: core_deck(roles, corner, f"bias core at {name}") for name, corner in found.items()}
    raws = runner.run_all(decks, folder, workers)
    currents = {}
    for name, raw in raws.items():
        vectors = runner.read_sweep(raw)
        if "i(vcore)" not in vectors:
            raise SizingError(f"{raw} holds no i(vcore)")
        currents[name] = -float(vectors["i(vcore)"][0]) / 2
        if not currents[name] > 0.1 * UNIT_CURRENT:
            raise SizingError(f"the bias core did not start at {name}: {currents[name]:.3g} A a branch")
    return currents


CORE_ROLES = ("bias_core_p", "bias_core_n_ref", "bias_core_n_wide", "bias_resistor", "startup_pull_up",
              "startup_sense", "startup_kick")


def set_core(roles, target, resistance, sheet, folder, workers):
    """Find the bias resistor that gives the target core current at tt, by a secant on log R and log I."""
    points = []
    for step in range(CORE_STEPS):
        roles["bias_resistor"] = {"primitive": "rppd_array", "w": RESISTOR_WIDTH_UM,
                                  "l": rppd_length(resistance, sheet), "count": 1}
        currents = core_currents(roles, Path(folder) / f"core_{len(list(Path(folder).glob('core_*')))}", workers)
        print(f"sizing: rppd l = {roles['bias_resistor']['l']} um gives {currents['tt'] * 1e6:.3f} uA at tt "
              f"(target {target * 1e6:.3f} uA)")
        if abs(currents["tt"] / target - 1) <= CORE_TOLERANCE:
            return currents, resistance
        points.append((math.log(resistance), math.log(currents["tt"])))
        slope = -1.0
        if len(points) > 1 and points[-1][0] != points[-2][0]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        resistance *= math.exp((math.log(target) - points[-1][1]) / slope)
    raise SizingError(f"the bias resistor did not reach {target * 1e6:.3f} uA in {CORE_STEPS} steps")


def buffer_deck(netlist, corner, title):
    """The op-amp as a buffer at half the supply, at a corner."""
    return "\n".join([
        f"* {title}", f".lib cornerMOShv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{corner.get('res', 'typ')}", f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}", netlist,
        f"Vvdd vdd 0 {corner['vdd']}", f"Vin inp 0 {corner['vdd'] / 2}", "Xop inp out out vdd 0 opamp_r2r",
        ".op", ".save i(vvdd) v(out)", ".end"])


def supply_currents(roles, folder, workers):
    """Supply current of the buffer at every corner."""
    cells = {role: opamp.role_cell(role, roles[role]) for role in opamp.ROLES}
    netlist = "\n".join(opamp.netlist_lines(cells))
    decks = {name: buffer_deck(netlist, corner, f"buffer at {name}") for name, corner in corners().items()}
    raws = runner.run_all(decks, folder, workers)
    return {name: -float(runner.read_sweep(raw)["i(vvdd)"][0]) for name, raw in raws.items()}


def handover_step(roles, folder, workers=None):
    """Pelgrom's expectation of the step's sigma at tt, refused above the row's limit over the sample factor."""
    cells = {role: opamp.role_cell(role, roles[role]) for role in opamp.ROLES}
    path = Path(folder) / "step" / "opamp_r2r.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(opamp.netlist_lines(cells)) + "\n"
    path.write_text(text)
    sides = step.all_sides(text)
    ends = step.operating_points(path, corners()["tt"]["vdd"], sides, path.parent / "runs", workers)
    parts = step.step_parts(sides, ends)
    sigma = step.expected_sigma(parts)
    goal = step.step_goal()
    print(f"sizing: hand-over step sigma {sigma * 1e3:.3f} mV expected at tt, goal {goal * 1e3:.3f} mV "
          f"({step.step_limit() * 1e3:.2f} mV / {step.SAMPLE_FACTOR})")
    for role, part in parts.items():
        print(f"sizing:   {role}: {part * 1e3:.3f} mV")
    return step.check_step(sigma, goal)


def size(folder, workers=None, table_folder=tables.TABLES):
    """Every role of the op-amp; the core current is cut until the supply current at ff_hot meets its goal."""
    tabs = tables.load(table_folder)
    roles = device_roles(tabs)
    passives, sheet = passive_roles(tabs)
    roles.update(passives)

    # start from the resistor that the tables give
    unit = tabs[(NMOS, SIZED["bias_core_n_ref"][1], "tt")]
    width = roles["bias_core_n_ref"]["w"]
    narrow = tables.lookup_current_density(unit, UNIT_CURRENT / width)["vgs_v"]
    wide = tables.lookup_current_density(unit, UNIT_CURRENT / (4 * width))["vgs_v"]
    resistance = (narrow - wide) / UNIT_CURRENT
    print(f"sizing: core delta VGS {1e3 * (narrow - wide):.1f} mV at {UNIT_CURRENT * 1e6:.2f} uA from the tt table, "
          f"R {resistance / 1e3:.2f} kohm")

    # set the core, then check the whole buffer over the corners
    target = UNIT_CURRENT
    for step in range(ITERATIONS):
        currents, resistance = set_core(roles, target, resistance, sheet, folder, workers)
        supply = supply_currents(roles, Path(folder) / f"buffer_{step}", workers)
        print(f"sizing: core {currents['tt'] * 1e6:.3f} uA, supply current {supply['tt'] * 1e6:.1f} uA at tt and "
              f"{supply['ff_hot'] * 1e6:.1f} uA at ff_hot")
        if supply["ff_hot"] <= IQ_FF_HOT_GOAL:
            break
        target *= IQ_FF_HOT_GOAL / supply["ff_hot"] * 0.99
    else:
        raise SizingError(f"the supply current at ff_hot stayed above {IQ_FF_HOT_GOAL * 1e6:.0f} uA")

    # report the plan at tt and the spread over the corners
    core = currents["tt"]
    print(f"sizing: core current {core * 1e6:.3f} uA a branch at tt")
    for stage, share in STAGES.items():
        print(f"sizing:   {stage}: {share * core * 1e6:.1f} uA planned at tt")
    planned = sum(STAGES.values()) * core
    print(f"sizing: planned supply current {planned * 1e6:.1f} uA at tt")
    for name in currents:
        print(f"sizing:   {name}: bias spread {currents[name] / core:.3f}, supply current {supply[name] * 1e6:.1f} uA")
    if supply["ff_hot"] >= IQ_FF_HOT_LIMIT:
        raise SizingError(f"the supply current at ff_hot is {supply['ff_hot'] * 1e6:.1f} uA, "
                          f"not under {IQ_FF_HOT_LIMIT * 1e6:.0f} uA")
    sigma = handover_step(roles, folder, workers)
    return roles, {"core_a": core, "planned_iq_a": planned, "supply_a": supply, "step_sigma_v": sigma}


def toml_text(roles, summary):
    """The sizing file, roles in the op-amp's order."""
    lines = ["# Generated by python -m drape.sizing (make sizing) from the gm/ID tables of build/sizing/tables;",
             "# do not edit. sizing/opamp_r2r.toml is a copy of build/sizing/opamp_r2r.toml.",
             f"# planned supply current at tt: {summary['planned_iq_a'] * 1e6:.1f} uA, "
             f"core current {summary['core_a'] * 1e6:.3f} uA a branch",
             f"# expected sigma of the hand-over step at tt: {summary['step_sigma_v'] * 1e3:.3f} mV", "",
             "[plan]", f"core_current_a = {summary['core_a']:.4g}", f"iq_a = {summary['planned_iq_a']:.4g}", ""]
    for role in opamp.ROLES:
        lines.append(f"[roles.{role}]")
        for key, value in roles[role].items():
            text = str(value).lower() if isinstance(value, bool) else repr(value).replace("'", '"')
            lines.append(f"{key} = {text}")
        lines.append("")
    return "\n".join(lines)
