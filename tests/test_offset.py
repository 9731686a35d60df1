"""opamp_r2r offset bench against Pelgrom's law"""

import math
import re
import statistics

import pytest

from conftest import ROOT, hold_line, read_held_values
from drape import pelgrom, runner
from drape.bench.state import StateError

BENCH = ROOT / "benches" / "offset.sp"
NETLIST = ROOT / "cells" / "opamp_r2r.spice"
FIGURES = ("vos_low_v", "vos_mid_v", "vos_high_v", "handover_step_v")
SEEDS = range(1, 31)
TOLERANCE = 0.3
VDD = 3.3

# roles whose threshold mismatch reaches the input, each by the drain port of its two sides
SIDES = {
    "input_p": ("D1", "D2"),
    "input_n": ("D1", "D2"),
    "sources_p": ("DL", "DR"),
    "summing_mirror_n": ("DA", "DB"),
}
REFERRED = ("sources_p", "summing_mirror_n")

# common mode of each comparison and the pair that works alone there
POINTS = {"low": (0.2, "input_p"), "high": (VDD - 0.2, "input_n")}


class OffsetError(ValueError):
    """A run or netlist that the comparison cannot read."""


def read_figures(log):
    """The figures of the bench, each printed once as a finite number, once its three holds are confirmed."""
    return read_held_values(log, FIGURES, 3, OffsetError)


def within(simulated, expected, tolerance=TOLERANCE):
    return abs(simulated / expected - 1) <= tolerance


def role_sides(netlist, role):
    """Devices of each side of a role: instance, device, w and l in um."""
    match = re.search(rf"^\.subckt opamp_r2r_{role} (.*?)^\.ends", netlist, re.M | re.S)
    if not match:
        raise OffsetError(f"the netlist has no subcircuit opamp_r2r_{role}")
    sides = {port: [] for port in SIDES[role]}
    for line in match[1].splitlines()[1:]:
        words = line.split()
        if len(words) < 8 or words[1] not in sides:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:])
        if not all(sizes.get(key, "").endswith("u") for key in ("w", "l")):
            raise OffsetError(f"opamp_r2r_{role}: no w and l in um on {line.strip()!r}")
        sides[words[1]].append((words[0].lower(), words[5], float(sizes["w"][:-1]), float(sizes["l"][:-1])))
    shapes = {port: sorted((device, w, l) for _, device, w, l in found) for port, found in sides.items()}
    first, second = shapes.values()
    if not first or first != second:
        raise OffsetError(f"opamp_r2r_{role}: the sides {' and '.join(sides)} are not equal: {shapes}")
    return sides


def header(seed=None):
    mismatch = "_mismatch" if seed is not None else ""
    lines = [f".lib cornerMOShv.lib mos_tt{mismatch}", f".lib cornerRES.lib res_typ{mismatch}",
             f".lib cornerCAP.lib cap_typ{mismatch}", f".include {NETLIST}", ".temp 27", f".param vdd={VDD}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def bench_deck(name, seed=None, start=None):
    """The bench under a header; start, a control-block value, replaces the first common mode."""
    bench = BENCH.read_text().splitlines()
    body = bench[1:]
    if start is not None:
        modes = "compose modes values 0.2 "
        assert sum(line.startswith(modes) for line in body) == 1, f"{BENCH.name} lacks {modes!r}"
        body = [line.replace(modes, f"compose modes values {start} ") for line in body]

    # run_all wants NAME.raw, and ngspice's batch pass after the control block deletes it unless the block quits
    end = body.index(".endc")
    body[end:end] = [f"write {name}.raw", "quit"]
    return "\n".join([bench[0], *header(seed), *body]) + "\n"


def run_bench(decks, folder):
    raws = runner.run_all(decks, folder)
    return {name: read_figures(raw.with_suffix(".log").read_text()) for name, raw in raws.items()}


def probe_name(role, instance, device):
    return f"@n.xop.x{role}.{instance}.n{device}[gm]"


def gm_deck(common_mode, sides):
    probes = [probe_name(role, instance, device) for role, found in sides.items()
              for devices in found.values() for instance, device, _, _ in devices]
    lines = ["* opamp_r2r gm of the offset roles", *header(), "Vdd vdd 0 {vdd}", f"Vin inp 0 {common_mode}",
             "Xop inp out out vdd 0 opamp_r2r", ".control", "set num_threads=1", "op"]
    lines += [f"print {probe}" for probe in probes] + ["write gm.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def sides():
    netlist = NETLIST.read_text()
    return {role: role_sides(netlist, role) for role in SIDES}


@pytest.fixture(scope="module")
def gm(sides, tmp_path_factory):
    """gm of every side at each common mode, tt nominal."""
    folder = tmp_path_factory.mktemp("gm")
    found = {}
    for point, (common_mode, _) in POINTS.items():
        raw = runner.run_all({"gm": gm_deck(common_mode, sides)}, folder / point)["gm"]
        log = raw.with_suffix(".log").read_text()
        values = {name.lower(): float(value) for name, value in re.findall(r"^(@\S+)\s*=\s*(\S+)", log, re.M)}
        found[point] = {}
        for role, by_side in sides.items():
            for port, devices in by_side.items():
                names = [probe_name(role, instance, device) for instance, device, _, _ in devices]
                missing = [name for name in names if name not in values]
                if missing:
                    raise OffsetError(f"{point}: no gm printed for {missing[0]}")
                found[point][role, port] = sum(values[name] for name in names)
    return found


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    """The bench's four figures over the fixed seeds, tt with the kit's mismatch models."""
    folder = tmp_path_factory.mktemp("samples")
    runs = run_bench({f"seed_{seed}": bench_deck(f"seed_{seed}", seed) for seed in SEEDS}, folder)
    values = {name: [runs[f"seed_{seed}"][name] for seed in SEEDS] for name in FIGURES}
    for name in FIGURES:
        print(f"{name}: sigma {statistics.stdev(values[name]) * 1e3:.4f} mV, "
              f"mean {statistics.mean(values[name]) * 1e3:+.4f} mV over {len(SEEDS)} seeds")
    return values


def side_gm(gm, point, role):
    return statistics.mean(gm[point][role, port] for port in SIDES[role])


def threshold_term(sides, role):
    """Pelgrom sigma of the threshold difference between the two sides of a role."""
    devices = next(iter(sides[role].values()))
    _, device, w, l = devices[0]
    if any((other, width, length) != (device, w, l) for _, other, width, length in devices):
        raise OffsetError(f"{role}: units of unequal size")
    return pelgrom.sigma_vt(pelgrom.mismatch(device).avt, w, l, len(devices))


def referred_terms(sides, gm, point):
    """Each role's threshold term referred to the input by its gm over the working pair's."""
    _, pair = POINTS[point]
    reference = side_gm(gm, point, pair)
    terms = {pair: (threshold_term(sides, pair), 1.0)}
    for role in REFERRED:
        terms[role] = (threshold_term(sides, role), side_gm(gm, point, role) / reference)
    return terms


# deck and figures

def test_deck_form():
    lines = BENCH.read_text().splitlines()
    control = lines[lines.index(".control") + 1]
    print(f"{BENCH.name}: title {lines[0]!r}, control starts with {control!r}")
    assert lines[0].startswith("* ") and control == "set num_threads=1"
    assert "Xop inp out out vdd 0 opamp_r2r" in lines


def test_nominal_figures(tmp_path):
    figures = run_bench({"nominal": bench_deck("nominal")}, tmp_path)["nominal"]
    print("tt nominal: " + ", ".join(f"{name} {value * 1e6:+.2f} uV" for name, value in figures.items()))
    assert figures["handover_step_v"] == pytest.approx(figures["vos_high_v"] - figures["vos_low_v"], abs=1e-8)


def test_alter_keeps_the_sample(tmp_path):
    # a deck that starts at the mid or high point reads the same offset as the alter does
    seed = 7
    decks = {"altered": bench_deck("altered", seed), "mid": bench_deck("mid", seed, "$&half"),
             "high": bench_deck("high", seed, "$&top")}
    runs = run_bench(decks, tmp_path)
    for point in ("mid", "high"):
        altered, started = runs["altered"][f"vos_{point}_v"], runs[point]["vos_low_v"]
        print(f"seed {seed}, {point}: {altered * 1e3:+.6f} mV after alter, {started * 1e3:+.6f} mV from the start")
        assert altered == pytest.approx(started, abs=1e-6)
    assert runs["altered"]["vos_low_v"] != pytest.approx(runs["altered"]["vos_high_v"], abs=1e-6)


# sigma against the expected root sum of squares

@pytest.mark.parametrize("point", sorted(POINTS))
def test_offset_sigma_against_pelgrom(sides, gm, samples, point):
    common_mode, pair = POINTS[point]
    other = "input_n" if pair == "input_p" else "input_p"
    print(f"{point} common mode {common_mode:g} V: {pair} alone, other pair at "
          f"{side_gm(gm, point, other) / side_gm(gm, point, pair):.2e} of its gm")
    assert side_gm(gm, point, other) < 0.01 * side_gm(gm, point, pair)

    terms = referred_terms(sides, gm, point)
    for role, (sigma, ratio) in terms.items():
        print(f"  {role}: threshold {sigma * 1e3:.4f} mV x gm ratio {ratio:.3f} = {sigma * ratio * 1e3:.4f} mV")
    expected = math.sqrt(sum((sigma * ratio) ** 2 for sigma, ratio in terms.values()))
    simulated = statistics.stdev(samples[f"vos_{point}_v"])
    print(f"  expected {expected * 1e3:.4f} mV, simulated {simulated * 1e3:.4f} mV, "
          f"ratio {simulated / expected:.3f}")
    assert within(simulated, expected)


def test_handover_step_against_pelgrom(sides, gm, samples):
    # both pairs' terms are independent; a referred role's term is one draw seen through two gm ratios
    low, high = referred_terms(sides, gm, "low"), referred_terms(sides, gm, "high")
    parts = {"input_p": low["input_p"][0], "input_n": high["input_n"][0]}
    for role in REFERRED:
        parts[role] = low[role][0] * (high[role][1] - low[role][1])
    for role, part in parts.items():
        print(f"  {role}: {abs(part) * 1e3:.4f} mV")
    expected = math.sqrt(sum(part**2 for part in parts.values()))
    simulated = statistics.stdev(samples["handover_step_v"])
    print(f"handover step: expected {expected * 1e3:.4f} mV, simulated {simulated * 1e3:.4f} mV, "
          f"ratio {simulated / expected:.3f}")
    assert within(simulated, expected)


# reading runs and netlists

@pytest.mark.parametrize("ratio, agrees", [(1.0, True), (1.299, True), (1.301, False), (0.701, True),
                                           (0.699, False)])
def test_tolerance_edges(ratio, agrees):
    print(f"simulated {ratio} of expected: {'within' if within(ratio * 1e-3, 1e-3) else 'outside'} 30 %")
    assert within(ratio * 1e-3, 1e-3) is agrees


HOLDS = "".join(hold_line(f"offset at {mode:g} V") + "\n" for mode in (0.2, VDD / 2, VDD - 0.2))
VALUES = "value vos_low_v 1.0e-03\nvalue vos_mid_v 9.0e-04\nvalue vos_high_v -2.0e-04\nvalue handover_step_v -1.2e-03\n"
LOG = HOLDS + VALUES


def test_read_figures():
    figures = read_figures("No. of Data Rows : 1\n" + LOG)
    print(f"read {figures}")
    assert figures == {"vos_low_v": 1e-3, "vos_mid_v": 9e-4, "vos_high_v": -2e-4, "handover_step_v": -1.2e-3}


@pytest.mark.parametrize("log, says", [
    (HOLDS, "no value line"),
    (HOLDS + "value other_v 1.0e-03\n", "no figure vos_low_v, vos_mid_v, vos_high_v, handover_step_v"),
    (LOG.replace("value vos_high_v -2.0e-04\n", ""), "no figure vos_high_v"),
    (LOG.replace("9.0e-04", "9.0e-0x4"), "garbled value line"),
    (LOG.replace("9.0e-04", "nan"), "garbled value line"),
    (LOG.replace("9.0e-04", "1e999"), "not finite"),
    (LOG + "value vos_mid_v 9.0e-04\n", "repeated"),
    (VALUES, "0 hold lines"),
], ids=["empty", "other_value", "missing", "garbled", "nan", "not_finite", "repeated", "no_hold"])
def test_bad_log_fails(log, says):
    with pytest.raises((OffsetError, StateError), match=says) as error:
        read_figures(log)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace(".subckt opamp_r2r_summing_mirror_n ", ".subckt opamp_r2r_summing_mirror "),
     "no subcircuit opamp_r2r_summing_mirror_n"),
    (lambda text: re.sub(r"^XB2 DB GB S B sg13_hv_nmos .*\n", "", text, flags=re.M), "are not equal"),
    (lambda text: re.sub(r"^(XL1 DL GL S B sg13_hv_pmos) w=20u", r"\1 w=21u", text, flags=re.M), "are not equal"),
    (lambda text: re.sub(r"^(XA1 DA GA S B sg13_hv_nmos w=\S+) l=(\d+)u", r"\1 l=\2e-6", text, flags=re.M),
     "in um"),
], ids=["missing_role", "missing_unit", "unequal_unit", "unit_not_um"])
def test_bad_netlist_fails(change, says):
    original = NETLIST.read_text()
    netlist = change(original)
    assert netlist != original, "the change missed the netlist"
    with pytest.raises(OffsetError, match=says) as error:
        for role in SIDES:
            role_sides(netlist, role)
    print(f"refused: {error.value}")
