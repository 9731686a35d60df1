"""Expected sigma of the hand-over step in the sizing code"""

import math
import re
import tomllib

import pytest

from conftest import ROOT
from drape.sizing import design, step
from drape.sizing.tables import SizingError

SIZING = ROOT / "sizing" / "opamp_r2r.toml"
NETLIST = ROOT / "cells" / "opamp_r2r.spice"
VDD = 3.3


def committed_roles():
    return tomllib.loads(SIZING.read_text())["roles"]


# gm and drain current of one side of each role at both ends, in uS and uA
LOW = {"input_p": (100, 6), "input_n": (0, 0), "sources_p": (80, 28), "summing_mirror_n": (90, 45)}
HIGH = {"input_p": (0, 0), "input_n": (120, 7), "sources_p": (80, 28), "summing_mirror_n": (30, 11)}


def fake_ends(low, high):
    """Ends from gm and current of one side of each role at the low and the high end."""
    values = {quantity: {end: {(role, port): by_role[role][index] * 1e-6 for role in step.SIDES
                               for port in step.SIDES[role]}
                         for end, by_role in (("low", low), ("high", high))}
              for index, quantity in enumerate(("gm", "current"))}
    return step.Ends(values["gm"], values["current"])


@pytest.fixture(scope="module")
def sides():
    return step.all_sides(NETLIST.read_text())


# the limit and the goal

def test_limit_from_the_configuration():
    limit, goal = step.step_limit(), step.step_goal()
    print(f"limit {limit * 1e3:.3f} mV, goal {goal * 1e3:.4f} mV")
    assert limit == pytest.approx(0.8e-3)
    assert goal == pytest.approx(0.8e-3 / 1.26)


@pytest.mark.parametrize("factor, accepted", [(0.999, True), (1.0, True), (1.001, False), (1.5, False), (0.0, True)])
def test_goal_edges(factor, accepted):
    goal = step.step_goal()
    sigma = factor * goal
    if accepted:
        assert step.check_step(sigma, goal) == sigma
        print(f"{sigma * 1e3:.4f} mV accepted")
    else:
        with pytest.raises(SizingError, match="above the goal of 0.6349 mV") as error:
            step.check_step(sigma, goal)
        print(f"refused: {error.value}")


@pytest.mark.parametrize("sigma", [math.nan, -1e-4, math.inf])
def test_not_a_sigma_fails(sigma):
    with pytest.raises(SizingError) as error:
        step.check_step(sigma, step.step_goal())
    print(f"refused: {error.value}")


@pytest.mark.parametrize("text, says", [
    (None, "cannot read"),
    ("[[spec]\nname = 1", "is not TOML"),
    ('[[spec]]\nname = "other"\nmax = 1e-3\n', "0 \\[\\[spec\\]\\] rows named handover_step_sigma"),
    ('[[spec]]\nname = "handover_step_sigma"\nmax = 8e-4\n' * 2, "2 \\[\\[spec\\]\\] rows"),
    ('[[spec]]\nname = "handover_step_sigma"\nmax = "0.8m"\n', "no positive max"),
    ('[[spec]]\nname = "handover_step_sigma"\nmax = -8e-4\n', "no positive max"),
    ('[[spec]]\nname = "handover_step_sigma"\nmin = 8e-4\n', "no positive max"),
], ids=["missing", "garbled", "no_row", "two_rows", "text", "negative", "no_max"])
def test_bad_configuration_fails(tmp_path, text, says):
    config = tmp_path / "opamp.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(SizingError, match=says) as error:
        step.step_limit(config)
    print(f"refused: {error.value}")


# the terms

def test_threshold_term_by_hand(sides):
    # NMOS pair: sqrt(2) x 7 mV um / sqrt(2 units x 90 um x 3.6 um) = 0.3889 mV
    term = step.threshold_term(sides, "input_n")
    print(f"input_n threshold term {term * 1e3:.4f} mV")
    assert term == pytest.approx(math.sqrt(2) * 7e-3 / math.sqrt(2 * 90 * 3.6), rel=1e-3)


@pytest.mark.parametrize("mirror_low, mirror_high", [((90, 45), (30, 11)), ((30, 11), (90, 45))],
                         ids=["falling", "rising"])
def test_parts_by_hand(sides, mirror_low, mirror_high):
    # A referred role gives its threshold term times the difference of its gm over the working pair's
    # (100 uS at the low end, 120 uS at the high end), and its current-factor term times the difference of its
    # current over that gm, in quadrature, in either order. A pair gives its threshold term and its current-factor
    # term over its gm/ID (100/6 and 120/7).
    parts = step.step_parts(sides, fake_ends(dict(LOW, summing_mirror_n=mirror_low),
                                             dict(HIGH, summing_mirror_n=mirror_high)))
    (gm_low, id_low), (gm_high, id_high) = mirror_low, mirror_high
    threshold = step.threshold_term(sides, "summing_mirror_n") * abs(gm_high / 120 - gm_low / 100)
    current = step.current_factor_term(sides, "summing_mirror_n") * abs(id_high / 120 - id_low / 100)
    print(f"mirror: threshold part {threshold * 1e3:.4f} mV, current part {current * 1e3:.4f} mV, "
          f"part {parts['summing_mirror_n'] * 1e3:.4f} mV")
    assert parts["summing_mirror_n"] == pytest.approx(math.hypot(threshold, current))
    assert parts["sources_p"] == pytest.approx(math.hypot(
        step.threshold_term(sides, "sources_p") * abs(80 / 120 - 80 / 100),
        step.current_factor_term(sides, "sources_p") * abs(28 / 120 - 28 / 100)))
    assert parts["input_p"] == pytest.approx(math.hypot(step.threshold_term(sides, "input_p"),
                                                        step.current_factor_term(sides, "input_p") * 6 / 100))
    assert parts["input_n"] == pytest.approx(math.hypot(step.threshold_term(sides, "input_n"),
                                                        step.current_factor_term(sides, "input_n") * 7 / 120))
    assert step.expected_sigma({"a": 3e-4, "b": 4e-4}) == pytest.approx(5e-4)


def test_current_factor_by_hand(sides):
    # summing mirror, two units of 18.8 um by 4 um a side: sqrt(2) x sqrt(0.5^2 % um2 / 75.2 um2
    # + (0.003 um / 4 um)^2 + (0.003 um / 18.8 um)^2) / sqrt(2)
    term = step.current_factor_term(sides, "summing_mirror_n")
    unit = math.sqrt(0.005**2 / (18.8 * 4) + (0.003 / 4) ** 2 + (0.003 / 18.8) ** 2)
    print(f"summing mirror current-factor term {term * 100:.4f} %, by hand {unit * 100:.4f} %")
    assert term == pytest.approx(unit, rel=1e-3)


@pytest.mark.parametrize("role, quantity", [("input_p", "gm"), ("summing_mirror_n", "gm"),
                                            ("summing_mirror_n", "current")])
def test_idle_working_role_fails(sides, role, quantity):
    low = dict(LOW)
    low[role] = (0, 45) if quantity == "gm" else (90, 0)
    with pytest.raises(SizingError, match=f"low end: the {quantity} of {role} is 0.0, not positive") as error:
        step.step_parts(sides, fake_ends(low, HIGH))
    print(f"refused: {error.value}")


# the sizing code on real netlists

def test_committed_sizing_meets_the_goal(tmp_path):
    sigma = design.handover_step(committed_roles(), tmp_path)
    stated = re.search(r"^# expected sigma of the hand-over step at tt: (\S+) mV$", SIZING.read_text(), re.M)
    print(f"committed sizing: {sigma * 1e3:.4f} mV, the file states {stated and stated[1]} mV")
    assert stated and float(stated[1]) == pytest.approx(sigma * 1e3, abs=5e-4)
    assert sigma <= step.step_goal()


def test_earlier_pairs_are_refused(tmp_path, capsys):
    # the pairs of commit 8e886ea, whose step the offset bench read at 0.79 mV over 30 samples
    roles = committed_roles()
    roles["input_n"]["l"] = 2.7
    for role in ("input_p", "switch"):
        roles[role]["w"] = 60.0
    with pytest.raises(SizingError, match="above the goal") as error:
        design.handover_step(roles, tmp_path)
    print(capsys.readouterr().out)
    print(f"refused: {error.value}")
