"""gm_cm bench, its post script and the input devices' gm"""

import math
import re

import pytest

from conftest import ROOT, UNHELD, check_unheld, hold_line, run_deck
from drape.bench import gm_cm, state

BENCH = ROOT / "benches" / "gm_cm.sp"
CC = 3.8e-12


def point_line(cm, gain, out_error=1e-7, bend=0.0):
    """A gm_cm_point line whose gain falls as 1/f, the 200 kHz gain raised by bend (a fraction)."""
    return (f"gm_cm_point cm {cm:g} out_error {out_error:g} vid 1e-4 gain_50k {2 * gain:g} gain_100k {gain:g} "
            f"gain_200k {gain / 2 * (1 + bend):g} cc {CC:g}")


def sweep_log(gains, step=0.1, changes=None):
    """A log of a whole sweep from 0 V in equal steps, with one gain at each common mode, each held."""
    changes = changes or {}
    steps = len(gains) - 1
    supply = round(step * steps, 6)
    lines = [f"gm_cm_supply {supply:g} steps {steps}"]
    for index, gain in enumerate(gains):
        cm = round(supply * index / steps, 6)
        lines += [hold_line(f"gm_cm at {cm:g} V"), point_line(cm, gain, **changes.get(index, {}))]
    return "\n".join(["Circuit: * opamp_r2r input-stage gm over the common mode", *lines, ""])


def gm_of(gain):
    return gain * 2 * math.pi * gm_cm.FREQUENCY * CC


def run_post(tmp_path, capsys, log):
    (tmp_path / "run.log").write_text(log)
    code = gm_cm.main([str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)), captured.err


# least and greatest gm of the sweep

@pytest.mark.parametrize("gains, least, greatest", [
    ([60.0, 62.0, 90.0, 88.0], 0, 2),
    ([88.0, 90.0, 62.0, 60.0], 3, 1),
    ([75.0, 60.0, 75.0, 90.0], 1, 3),
    ([90.0, 75.0, 60.0, 75.0], 2, 0),
], ids=["rising", "falling", "dip_then_rail", "rail_then_dip"])
def test_least_and_greatest(gains, least, greatest):
    supply, points = gm_cm.read_sweep(sweep_log(gains))
    found = gm_cm.figures(points)
    print(f"gains {gains} over 0 V to {supply} V: gm {found['gm_min_s']:.4g} S at {found['cm_gm_min_v']} V, "
          f"{found['gm_max_s']:.4g} S at {found['cm_gm_max_v']} V, {found['gm_dev_pct']:.4f}%")
    assert found["gm_min_s"] == pytest.approx(gm_of(gains[least]), rel=1e-9)
    assert found["gm_max_s"] == pytest.approx(gm_of(gains[greatest]), rel=1e-9)
    assert found["cm_gm_min_v"] == pytest.approx(0.1 * least)
    assert found["cm_gm_max_v"] == pytest.approx(0.1 * greatest)
    assert found["gm_cm_low_s"] == pytest.approx(gm_of(gains[0]), rel=1e-9)
    assert found["gm_cm_high_s"] == pytest.approx(gm_of(gains[-1]), rel=1e-9)
    spread = 100 * (gains[greatest] - gains[least]) / (gains[greatest] + gains[least])
    assert found["gm_dev_pct"] == pytest.approx(spread, rel=1e-9)


@pytest.mark.parametrize("low, high, printed", [
    (79999.0, 120001.0, "20.001"),
    (80001.0, 119999.0, "19.999"),
    (120001.0, 79999.0, "20.001"),
], ids=["just_past_20", "just_under_20", "past_20_falling"])
def test_figure_is_printed_exactly(tmp_path, capsys, low, high, printed):
    code, found, _ = run_post(tmp_path, capsys, sweep_log([low, high, high]))
    assert code == 0
    assert found["gm_dev_pct"] == printed


# sweeps that measure no gm

@pytest.mark.parametrize("log, says", [
    ("", "0 gm_cm_supply lines"),
    (sweep_log([60.0, 70.0, 80.0]).replace("gm_cm_supply 0.2 steps 2\n", ""), "0 gm_cm_supply lines"),
    (sweep_log([60.0, 70.0, 80.0]).replace("gm_cm_supply 0.2 steps 2\n", "gm_cm_supply 0.2 steps 2\n" * 2),
     "2 gm_cm_supply lines"),
    (sweep_log([60.0, 70.0, 80.0]).replace("gm_cm_supply 0.2 steps 2", "gm_cm_supply 0.2"), "garbled line"),
    (sweep_log([60.0, 70.0, 80.0]).replace("gm_cm_supply 0.2 steps 2", "gm_cm_supply 0.2 steps 3"),
     "3 points in the log, not the 4"),
    (sweep_log([60.0, 70.0, 80.0]).replace("gain_100k 70", "gain_100k 7o"), "gain_100k is not a number"),
    (sweep_log([60.0, 70.0, 80.0]).replace("gain_100k 70", "gain_100k nan"), "gain_100k is not a number"),
    (sweep_log([60.0, 70.0, 80.0]).replace("gain_100k 70", "gain_100k 1e999"), "gain_100k is not finite"),
    (sweep_log([60.0, 70.0, 80.0]).replace(" cc 3.8e-12", "", 1), "garbled line"),
    (sweep_log([60.0, 70.0, 80.0]).replace("gain_100k 70", "gain_100k -70"), "not positive"),
    (sweep_log([60.0, 70.0, 80.0]).replace("cm 0.2 ", "cm 0.19 "), "runs from 0 V to 0.19 V"),
    (sweep_log([60.0, 70.0, 80.0], step=0.1001), "a step from 0 V to 0.1001 V"),
], ids=["empty", "no_supply", "two_supplies", "garbled_supply", "missing_point", "garbled_number", "nan", "not_finite",
        "missing_field", "negative_gain", "short_of_supply", "step_too_large"])
def test_bad_log_fails(tmp_path, capsys, log, says):
    code, found, error = run_post(tmp_path, capsys, log)
    assert code == 1 and not found
    assert says in error


def test_post_missing_log(tmp_path, capsys):
    assert gm_cm.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "cannot read" in error


@pytest.mark.parametrize("how", UNHELD)
def test_unheld_state_fails(tmp_path, capsys, how):
    (tmp_path / "run.log").write_text(sweep_log([60.0, 70.0, 80.0]))
    check_unheld(gm_cm.main, tmp_path, capsys, how, "gm_cm at 0.1 V")


# the output held at half the supply and the 1/f region, each on both sides of its limit

@pytest.mark.parametrize("out_error, code", [(0.99e-3, 0), (-0.99e-3, 0), (1.01e-3, 1), (-1.01e-3, 1)],
                         ids=["under", "under_negative", "past", "past_negative"])
def test_output_hold_limit(tmp_path, capsys, out_error, code):
    log = sweep_log([60.0, 70.0, 80.0], changes={2: {"out_error": out_error}})
    assert run_post(tmp_path, capsys, log)[0] == code


@pytest.mark.parametrize("bend, code", [(0.0099, 0), (0.0101, 1)], ids=["under", "past"])
def test_flatness_limit(tmp_path, capsys, bend, code):
    log = sweep_log([60.0, 70.0, 80.0], changes={1: {"bend": bend}})
    _, points = gm_cm.read_sweep(log)
    print(f"bend {bend}: spread {gm_cm.flatness_pct(points[1]):.4f}%")
    assert run_post(tmp_path, capsys, log)[0] == code


# the bench's gm against the input devices' gm from operating points at tt

def units(role, side):
    """Unit instances of one side of a pair in the committed netlist."""
    text = (ROOT / "cells" / "opamp_r2r.spice").read_text()
    body = text.split(f".subckt opamp_r2r_{role} ", 1)[1].split(".ends", 1)[0]
    found = re.findall(rf"^X{side.upper()}(\d+) ", body, re.M)
    assert found, f"no units of side {side} in {role}"
    return [int(unit) for unit in found]


def device_sum(side):
    """The gm of one side of both pairs: NMOS and PMOS units on the same input."""
    names = [f"@n.xop.xinput_n.x{side}{unit}.nsg13_hv_nmos[gm]" for unit in units("input_n", side)]
    names += [f"@n.xop.xinput_p.x{side}{unit}.nsg13_hv_pmos[gm]" for unit in units("input_p", side)]
    return " + ".join(names)


TT_HEADER = [".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             f".include {ROOT / 'cells' / 'opamp_r2r.spice'}", ".temp 27", ".param vdd=3.3"]


def deck_parts(text):
    """The bench's title line, its circuit and its per-point body (from the common mode's alter to its echo)."""
    title = text.splitlines()[0]
    circuit = text.split("\n.control", 1)[0].split("\n", 1)[1]
    body = re.search(r"^( *alter Vcm dc = \$cm\n.*?^ *echo \"gm_cm_point [^\n]*\n)", text, re.M | re.S)
    assert title.startswith("*") and body, "the bench lacks its title or its per-point measurement"
    return title, circuit, body[1].rstrip("\n")


def test_bench_against_operating_points(tmp_path):
    title, circuit, body = deck_parts(BENCH.read_text())
    control = [".control", "set num_threads=1", "foreach cm 0.5 1.65 2.8", body,
               f"  let gm_inp = {device_sum('a')}", f"  let gm_inn = {device_sum('b')}",
               '  echo "gm_devices cm $cm inp $&gm_inp inn $&gm_inn"', "end",
               "alter Vcm dc = 1.65", "ac oct 1 5k 320k", "let product = mag(v(out)) * real(frequency)",
               "print product", ".endc", ".end"]
    log = run_deck(tmp_path / "gm", "\n".join([title, *TT_HEADER, circuit, *control]) + "\n")
    state.confirm(log, 3)

    # each bench gm against the sum of the devices' gm on the non-inverting side
    points = [gm_cm.read_point(line) for line in log.splitlines() if line.startswith("gm_cm_point")]
    devices = re.findall(r"^gm_devices cm (\S+) inp (\S+) inn (\S+)$", log, re.M)
    assert len(points) == 3 and len(devices) == 3, log[-2000:]
    for point, (cm, inp, inn) in zip(points, devices):
        bench, device = gm_cm.gm(point), float(inp)
        print(f"tt, common mode {cm} V: bench gm {bench * 1e6:.2f} uS (Cc {point['cc'] * 1e12:.3f} pF), "
              f"devices {device * 1e6:.2f} uS on INP and {float(inn) * 1e6:.2f} uS on INN, ratio {bench / device:.3f}")
        assert float(cm) == pytest.approx(point["cm"])
        assert abs(point["out_error"]) <= gm_cm.HOLD_MAX
        assert bench == pytest.approx(device, rel=0.15)

    # gain times frequency at half the supply from 5 kHz to 320 kHz
    products = [float(value) for value in re.findall(r"^\d+\t\S+\t(\S+)\s*$", log, re.M)]
    assert len(products) == 7, log[-2000:]
    spread = 100 * (max(products) - min(products)) / min(products)
    print(f"tt, 1.65 V: gain times frequency {min(products):.5g} Hz to {max(products):.5g} Hz from 5 kHz to 320 kHz, "
          f"spread {spread:.4f}%")
    assert spread <= 1.0


# the bench finds a point again with gmin divided by 10 and then 3 a step where the state found does not hold

HELD = "if supply_move <= 0.01 and"


def one_point(folder, condition):
    """The bench's per-point body at tt and 1.65 V, its hold condition replaced; the log."""
    text = BENCH.read_text()
    assert text.count(HELD) == 1, "the bench lacks its hold condition"
    title, circuit, body = deck_parts(text.replace(HELD, condition))
    control = [".control", "set num_threads=1", "option noinit", "set cm = 1.65", body, ".endc", ".end"]
    return run_deck(folder, "\n".join([title, *TT_HEADER, circuit, *control]) + "\n")


def test_hold_condition_is_the_posts():
    # the deck retries by the same three limits by which drape.bench.state and drape.bench.gm_cm refuse a point
    line = next(line for line in BENCH.read_text().splitlines() if HELD in line)
    found = re.fullmatch(r"\s*if supply_move <= (\S+) and output_move <= (\S+) and abs\(out_error\) <= (\S+)", line)
    assert found, line
    assert [float(value) for value in found.groups()] == [state.SUPPLY_MOVE_MAX, state.OUTPUT_MOVE_MAX_V,
                                                          gm_cm.HOLD_MAX]


@pytest.fixture(scope="module")
def held_at_once(tmp_path_factory):
    return one_point(tmp_path_factory.mktemp("gm_held"), HELD)


@pytest.mark.parametrize("condition, retries", [
    (HELD, 0),
    ("if $factor < 30 and supply_move <= 0.01 and", 1),
    ("if $factor < 3 and supply_move <= 0.01 and", 2),
], ids=["held_at_once", "first_refused", "every_factor_refused"])
def test_retries_where_the_state_does_not_hold(tmp_path, held_at_once, condition, retries):
    log = held_at_once if condition == HELD else one_point(tmp_path / "gm", condition)
    found = re.findall(r"^gm_cm_retry at 1.65 V: the state found with gmin divided by (\d+) a step did not hold$",
                       log, re.M)
    print(f"{condition}: retries with {found}")
    assert found == ["30", "10"][:retries]
    # one hold line and one point, whatever the number of attempts, and the state holds
    state.confirm(log, 1)
    points = [gm_cm.read_point(line) for line in log.splitlines() if line.startswith("gm_cm_point")]
    reference = [gm_cm.read_point(line) for line in held_at_once.splitlines() if line.startswith("gm_cm_point")]
    assert len(points) == 1 and len(reference) == 1 and abs(points[0]["out_error"]) <= gm_cm.HOLD_MAX
    # the AC analysis reads the same state by whichever factor held last
    print(f"gain at 100 kHz {points[0]['gain_100k']:.7g} against {reference[0]['gain_100k']:.7g} held at once")
    assert points[0]["gain_100k"] == pytest.approx(reference[0]["gain_100k"], rel=1e-6)
