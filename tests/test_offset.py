"""opamp_r2r offset bench against Pelgrom's law"""

import math
import re
import statistics

import pytest

from conftest import ROOT, hold_line, read_held_values
from drape import runner
from drape.bench.state import StateError
from drape.sizing import step
from drape.sizing.tables import SizingError

BENCH = ROOT / "benches" / "offset.sp"
NETLIST = ROOT / "cells" / "opamp_r2r.spice"
FIGURES = ("vos_low_v", "vos_mid_v", "vos_high_v", "handover_step_v")
SEEDS = range(1, 31)
TOLERANCE = 0.3
VDD = 3.3

# common mode of each comparison and the pair that works alone there
POINTS = {end: (step.common_modes(VDD)[end], pair) for end, pair in step.ENDS.items()}


class OffsetError(ValueError):
    """A run or netlist that the comparison cannot read."""


def read_figures(log):
    """The figures of the bench, each printed once as a finite number, once its three holds are confirmed."""
    return read_held_values(log, FIGURES, 3, OffsetError)


def within(simulated, expected, tolerance=TOLERANCE):
    return abs(simulated / expected - 1) <= tolerance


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
    return "\n".join([bench[0], *step.header(NETLIST, VDD, seed), *body]) + "\n"


def run_bench(decks, folder):
    raws = runner.run_all(decks, folder)
    return {name: read_figures(raw.with_suffix(".log").read_text()) for name, raw in raws.items()}


@pytest.fixture(scope="module")
def sides():
    return step.all_sides(NETLIST.read_text())


@pytest.fixture(scope="module")
def gm(sides, tmp_path_factory):
    """gm of every side at both ends of the step, tt nominal."""
    return step.operating_points(NETLIST, VDD, sides, tmp_path_factory.mktemp("gm"))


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
          f"{step.side_gm(gm, point, other) / step.side_gm(gm, point, pair):.2e} of its gm")
    assert step.side_gm(gm, point, other) < 0.01 * step.side_gm(gm, point, pair)

    terms = step.referred_terms(sides, gm, point)
    for role, (sigma, ratio) in terms.items():
        print(f"  {role}: threshold {sigma * 1e3:.4f} mV x gm ratio {ratio:.3f} = {sigma * ratio * 1e3:.4f} mV")
    expected = math.sqrt(sum((sigma * ratio) ** 2 for sigma, ratio in terms.values()))
    simulated = statistics.stdev(samples[f"vos_{point}_v"])
    print(f"  expected {expected * 1e3:.4f} mV, simulated {simulated * 1e3:.4f} mV, "
          f"ratio {simulated / expected:.3f}")
    assert within(simulated, expected)


def test_handover_step_against_pelgrom(sides, gm, samples):
    parts = step.step_parts(sides, gm)
    for role, part in parts.items():
        print(f"  {role}: {part * 1e3:.4f} mV")
    expected = step.expected_sigma(parts)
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
    with pytest.raises(SizingError, match=says) as error:
        step.all_sides(netlist)
    print(f"refused: {error.value}")
