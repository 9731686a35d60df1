"""opamp_r2r netlist, sizing file and the figures of its benches"""

import math
import re

import pytest

from conftest import ROOT, run_deck
from drape import opamp
from drape.bench import powerup
from drape.sizing import check

SIZING = ROOT / "sizing" / "opamp_r2r.toml"


@pytest.fixture(scope="module")
def netlist():
    roles = opamp.read_sizing(SIZING)
    return "\n".join(opamp.netlist_lines(roles))


def top_lines(text):
    body = text.split(f".subckt {opamp.NAME} ", 1)[1]
    return body.split(f".ends {opamp.NAME}", 1)[0].splitlines()


def test_ports_in_order(netlist):
    header = top_lines(netlist)[0].split()
    print(f"top cell: .subckt {opamp.NAME} {' '.join(header)}")
    assert header == ["INP", "INN", "OUT", "VDD", "VSS"]


def test_every_device_inside_a_primitive(netlist):
    # the top cell holds only instances of role subcircuits, each a primitive, and no m=
    instances = top_lines(netlist)[1:]
    print(f"{len(instances)} role instances in the top cell")
    assert len(instances) == len(opamp.ROLES)
    for line in instances:
        words = line.split()
        assert words[0].startswith("X") and words[-1].startswith(f"{opamp.NAME}_"), line
        assert not any(word.lower().startswith("m=") for word in words), line
    defined = set(re.findall(r"^\.subckt (\S+)", netlist, re.M))
    assert {line.split()[-1] for line in instances} <= defined

    # every device line names a kit device of the thick-oxide set
    devices = [line for line in netlist.splitlines() if line.startswith("X") and not line.split()[-1].startswith(
        opamp.NAME)]
    kinds = {word for line in devices for word in line.split() if word in (
        "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd")}
    print(f"{len(devices)} devices of {sorted(kinds)}")
    assert kinds == {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd"}
    assert not re.search(r"^[RCLVIEGFHB]\w*\s", netlist, re.M | re.I), "an element outside the kit's devices"


def test_committed_netlist_is_current(netlist):
    committed = (ROOT / "cells" / "opamp_r2r.spice").read_text()
    assert committed == netlist + "\n"


def spoiled(tmp_path, change):
    text = SIZING.read_text()
    changed = change(text)
    assert changed != text, "the change did not apply to the sizing file"
    path = tmp_path / "opamp_r2r.toml"
    path.write_text(changed)
    return path


def drop_role(text, role):
    return re.sub(rf"^\[roles\.{role}\]\n(?:[^\[\n].*\n|\n)*", "", text, flags=re.M)


@pytest.mark.parametrize("change, says", [
    (lambda text: drop_role(text, "startup_kick"), "lacks the roles startup_kick"),
    (lambda text: drop_role(text, "output_n"), "lacks the roles output_n"),
    (lambda text: text + "\n[roles.spare_mirror]\nprimitive = \"mirror\"\n", "does not have: spare_mirror"),
    (lambda text: text.replace('[roles.input_n]\nprimitive = "pair_abba"', '[roles.input_n]\nprimitive = "mirror"'),
     "role input_n must be a pair_abba"),
    (lambda text: text.replace("[roles.output_n]", "[roles.output_n\n"), "is not TOML"),
    (lambda text: text.replace('rows = "PYYW"', 'rows = "PPPP"'), "has ports"),
    (lambda text: re.sub(r'(\[roles\.output_p\]\nprimitive = "device_array"\ndevice = "sg13_hv_pmos"\nw = )',
                         r"\1-", text), "role output_p"),
], ids=["missing_startup", "missing_output", "unknown_role", "wrong_primitive", "garbled", "wrong_ports",
        "negative_width"])
def test_bad_sizing_file_stops(tmp_path, change, says):
    path = spoiled(tmp_path, change)
    with pytest.raises(opamp.SizingError, match=re.escape(says)) as error:
        opamp.read_sizing(path)
    print(f"refused: {error.value}")


def test_missing_sizing_file_writes_nothing(tmp_path, capsys):
    assert opamp.main(["--sizing", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()
    print(capsys.readouterr().err)


# powerup post script: the larger error of the two ramps

@pytest.mark.parametrize("fast, slow", [(0.2, 7.5), (7.5, 0.2), (3.0, 3.0)])
def test_larger_ramp_error(fast, slow):
    errors = powerup.read_errors(f"fast_error_mv = {fast}\nslow_error_mv = {slow}\n")
    print(f"fast {fast} mV, slow {slow} mV -> {powerup.vout_error_mv(errors)} mV")
    assert powerup.vout_error_mv(errors) == max(fast, slow)


@pytest.mark.parametrize("log, says", [
    ("fast_error_mv = 0.2\n", "no slow_error_mv"),
    ("", "no fast_error_mv or slow_error_mv"),
    ("fast_error_mv = 0.2\nslow_error_mv = 0.x3\n", "is not a number"),
    ("fast_error_mv = nan\nslow_error_mv = 0.3\n", "not finite"),
    ("fast_error_mv = -0.2\nslow_error_mv = 0.3\n", "negative"),
    ("fast_error_mv = 0.2\nfast_error_mv = 0.2\nslow_error_mv = 0.3\n", "repeated"),
], ids=["one_ramp", "empty", "garbled", "not_finite", "negative", "repeated"])
def test_bad_powerup_log_fails(log, says):
    with pytest.raises(powerup.PowerupError, match=says) as error:
        powerup.read_errors(log)
    print(f"refused: {error.value}")


def test_powerup_post_missing_log(tmp_path, capsys):
    assert powerup.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# supply current against the sizing plan

def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return str(path)


@pytest.mark.parametrize("ratio, code", [(1.0, 0), (1.149, 0), (1.151, 1), (0.851, 0), (0.849, 1), (2.0, 1),
                                         (0.5, 1)])
def test_iq_against_plan(tmp_path, capsys, ratio, code):
    plan = check.planned_iq(SIZING)
    path = values(tmp_path, [f"iq,tt,{plan * ratio!r},A,schematic", f"iq,ff_hot,{plan * 3!r},A,schematic"])
    assert check.main(["--sizing", str(SIZING), "--values", path]) == code
    print(capsys.readouterr().out)


def test_layout_figure_is_preferred(tmp_path, capsys):
    plan = check.planned_iq(SIZING)
    path = values(tmp_path, [f"iq,tt,{plan * 2!r},A,schematic", f"iq,tt,{plan!r},A,layout"])
    assert check.main(["--sizing", str(SIZING), "--values", path]) == 0
    assert "on the layout" in capsys.readouterr().out


@pytest.mark.parametrize("rows, says", [
    ([], "no iq row at tt"),
    (["iq,tt,2e-4x,A,schematic"], "not a positive current"),
    (["iq,tt,2e-4,mA,schematic"], "not a positive current"),
    (["iq,tt,2e-4,A,schematic", "iq,tt,2.1e-4,A,schematic"], "2 iq rows"),
], ids=["missing", "garbled", "unit", "repeated"])
def test_bad_values_fail(tmp_path, capsys, rows, says):
    assert check.main(["--sizing", str(SIZING), "--values", values(tmp_path, rows)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert says in error


def test_plan_missing(tmp_path, capsys):
    path = spoiled(tmp_path, lambda text: text.replace("iq_a = ", "iq_b = "))
    assert check.main(["--sizing", str(path), "--values", values(tmp_path, ["iq,tt,2e-4,A,schematic"])]) == 2
    assert "no positive [plan] iq_a" in capsys.readouterr().err


# the output after start-up against an operating point of the same buffer

def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, f"{name}: {found}"
    return float(found[0])


def test_powerup_settles_to_operating_point(tmp_path):
    header = [".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
              f".include {ROOT / 'cells' / 'opamp_r2r.spice'}", ".temp 27", ".param vdd=3.3"]
    bench = (ROOT / "benches" / "powerup.sp").read_text().splitlines()
    deck = [bench[0]] + header + bench[1:]
    log = run_deck(tmp_path / "powerup", "\n".join(deck) + "\n")
    settled = printed(log, "out_slow")

    op = [bench[0]] + header + ["Vdd vdd 0 3.3", "Vin inp 0 1.65", "Xop inp out out vdd 0 opamp_r2r", ".control",
                                "set num_threads=1", "op", "print v(out)", ".endc", ".end"]
    point = printed(run_deck(tmp_path / "op", "\n".join(op) + "\n"), r"v\(out\)")
    print(f"tt: output {settled:.6f} V 200 us after the 1 ms ramp, {point:.6f} V at the operating point")
    assert math.isclose(settled, point, abs_tol=1e-3)
