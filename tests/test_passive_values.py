"""Passive value benches against the hand calculation from the kit's cards"""

import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from conftest import read_figures as read_log_figures
from drape.bench.passives import (LIMITS, PassiveError, capacitance, main, models_folder, read_corners,
                                  resistance)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "passives"
NETLISTS = ROOT / "build" / "netlist"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
MODELS = models_folder(PDK_ROOT)

CORNERS = {corner.name: corner for corner in read_corners(ROOT / LIMITS)}
SUPPLIES = {entry["name"]: (entry["process"], entry["vdd"])
            for entry in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}

# bench: its figure and the hand calculation of the cell that it measures
BENCHES = {
    "cap_cmim_array_value": ("c_f", capacitance),
    "rppd_array_value": ("r_ohm", resistance),
}


class BenchError(Exception):
    pass


def header(name):
    """The lines that signoff puts ahead of a deck at a corner of the primitives."""
    corner, (process, vdd) = CORNERS[name], SUPPLIES[name]
    diode = process if process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {MODELS}/corner{part}.lib {section}" for part, section in sections.items()]
    return lines + [f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner.temp:g}",
                    f".param vdd={vdd}"]


def run_bench(bench, netlist, folder, corner="tt"):
    """The committed bench at a corner on a netlist; any ngspice error or unread figure raises BenchError."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    lines = [f"* {bench} at {corner}"] + header(corner) + [f".include {netlist}"] + body + [".end", ""]
    (folder / "bench.sp").write_text("\n".join(lines))

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    print(f"ngspice: {bench} at {corner} on {netlist.name} in {folder}")
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=120)
    print(f"{bench} at {corner} on {netlist.name}: ngspice {time.monotonic() - start:.2f} s")
    log = run.stdout + run.stderr
    (folder / "bench.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if run.returncode != 0 or errors:
        raise BenchError(f"ngspice exit {run.returncode}: {' | '.join(errors)[-300:]}")
    figure = BENCHES[bench][0]
    value = read_log_figures(run.stdout, (figure,), BenchError)[figure]
    print(f"{bench} at {corner} on {netlist.name}: {figure} = {value:.7g}")
    return value


def hand(bench, corner="tt", cell=None):
    function = BENCHES[bench][1]
    value, parts = function(cell or bench.removesuffix("_value"), CORNERS[corner], MODELS)
    print(f"{bench} at {corner} by hand: {value:.7g} from {parts}")
    return value


# benches on the schematic and on wrong netlists

@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("bench", list(BENCHES))
def test_schematic_against_hand_calculation(tmp_path, bench, corner):
    # the schematic has no parasitics, so only the solver's round-off stands between the two
    value = run_bench(bench, NETLISTS / f"{bench.removesuffix('_value')}.spice", tmp_path, corner)
    assert value == pytest.approx(hand(bench, corner), rel=1e-5)


@pytest.mark.parametrize("bench, netlist, factor", [
    ("cap_cmim_array_value", "cap_cmim_array_half.spice", 0.5),
    ("cap_cmim_array_value", "cap_cmim_array_substrate.spice", 1.0),
    ("rppd_array_value", "rppd_array_double.spice", 2.0),
], ids=["half_the_units", "plates_to_substrate", "two_segments"])
def test_wrong_netlist_told_apart(tmp_path, bench, netlist, factor):
    value = run_bench(bench, CASES / netlist, tmp_path)
    assert value == pytest.approx(factor * hand(bench), rel=1e-5)


def test_swapped_terminals_told_apart(tmp_path):
    # with P on the substrate terminal, the bench reads the segment from N to ground against the 0.1 V
    value = run_bench("rppd_array_value", CASES / "rppd_array_p_on_b.spice", tmp_path)
    assert not 0.5 < value / hand("rppd_array_value") < 2


@pytest.mark.parametrize("bench, netlist", [
    ("cap_cmim_array_value", CASES / "cap_cmim_array_garbled.spice"),
    ("rppd_array_value", CASES / "rppd_array_garbled.spice"),
    ("cap_cmim_array_value", CASES / "no_such_array.spice"),
    ("rppd_array_value", CASES / "no_such_array.spice"),
], ids=["cap_garbled", "res_garbled", "cap_missing", "res_missing"])
def test_bad_netlist_fails(tmp_path, bench, netlist):
    with pytest.raises(BenchError) as error:
        run_bench(bench, netlist, tmp_path)
    print(f"{netlist.name}: {error.value}")


# hand calculation against the kit's numbers

def test_hand_values_at_one_point():
    # 1.5 fF/um2 and 40 aF/um at cap_typ; 260 Ohm/sq, heads of 35 Ohm um and 6 nm of widening twice at res_typ
    assert hand("cap_cmim_array_value") == pytest.approx(4 * (1.5e-15 * 20 * 21 + 40e-18 * 2 * (20 + 21)), rel=1e-12)
    assert hand("rppd_array_value") == pytest.approx(260 * 15.8 / 1.012 + 2 * 35, rel=1e-12)
    assert hand("rppd_array_value", cell="rppd_array_bias") == pytest.approx(4 * (260 * 16.15 / 1.012 + 70), rel=1e-12)


def test_hand_values_at_the_extremes():
    # wcs and bcs move the area term by 10 %; rppd takes tc1 170 ppm/K, tc2 0.4 ppm/K2 and -950 ppm/K at its heads
    hot, cold = 125 - 27, -40 - 27
    assert hand("cap_cmim_array_value", "ss_hot") == pytest.approx(
        4 * (1.65e-15 * 420 + 40e-18 * 82) * (1 + 3.6e-6 * hot + 2e-9 * hot ** 2), rel=1e-12)
    assert hand("cap_cmim_array_value", "ff_cold") == pytest.approx(
        4 * (1.35e-15 * 420 + 40e-18 * 82) * (1 + 3.6e-6 * cold + 2e-9 * cold ** 2), rel=1e-12)
    assert hand("rppd_array_value", "ss_hot") == pytest.approx(
        286 * 15.8 / 1.012 * (1 + 170e-6 * hot + 0.4e-6 * hot ** 2) + 70 * (1 - 950e-6 * hot), rel=1e-12)
    assert hand("rppd_array_value", "ff_cold") == pytest.approx(
        234 * 15.8 / 1.012 * (1 + 170e-6 * cold + 0.4e-6 * cold ** 2) + 70 * (1 - 950e-6 * cold), rel=1e-12)


def spoiled_models(folder, file, old, new):
    """A copy of the kit's model folder with one text of one file replaced."""
    shutil.copytree(MODELS, folder)
    path = folder / file
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))
    return folder


@pytest.mark.parametrize("file, old, new, function, says", [
    ("cornerCAP.lib", ".LIB cap_wcs\n", ".LIB cap_wcx\n", capacitance, "section cap_wcs"),
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", "", capacitance, "cap_carea is set 0 times"),
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-1S", capacitance, "is not a number"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=4OE-18", capacitance, "is not a number"),
    ("capacitors_mod.lib", "CJ=cap_carea", "CJ=1.5E-15", capacitance, "not cap_carea"),
    ("cornerRES.lib", "  .param rsh_rppd  = 260.0\n", "", resistance, "rsh_rppd is set 0 times"),
    ("cornerRES.lib", ".param rsh_rppd  = 260.0", ".param rsh_rppd  = 26O.0", resistance, "is not a number"),
    ("resistors_mod.lib", "+rzspec=35e-6", "+rzspec=35e-6 rzspec=35e-6", resistance, "rzspec is set 2 times"),
    ("resistors_mod.lib", "+weff=w+0.006e-6", "+weff=1.006e-6", resistance, "is not w plus or minus a number"),
    ("resistors_mod.lib", "+xw=0.006\n+rc=rz\n+ca=cax\n+cp=cpx\n+tc1=170e-6", "+rc=rz\n+ca=cax\n+cp=cpx\n+tc1=170e-6",
     resistance, "xw is set 0 times"),
    ("resistors_mod.lib", ".subckt rppd 1 2 bn", ".subckt rppd_old 1 2 bn", resistance, "subcircuit rppd"),
], ids=["cap_section", "cap_carea_missing", "cap_carea_garbled", "cjsw_garbled", "cj_not_carea",
        "rsh_missing", "rsh_garbled", "rzspec_twice", "weff_not_offset", "xw_missing", "rppd_missing"])
def test_spoiled_cards_fail(tmp_path, file, old, new, function, says):
    models = spoiled_models(tmp_path / "models", file, old, new)
    cell = {capacitance: "cap_cmim_array", resistance: "rppd_array"}[function]
    with pytest.raises(PassiveError, match=re.escape(says)) as error:
        for corner in CORNERS.values():
            function(cell, corner, models)
    print(f"{file}: {error.value}")


def test_band_out_of_range_fails(capsys):
    assert main(["--band", "1.5"]) == 2
    assert "--band 1.5 is not between 0 and 1" in capsys.readouterr().err


def test_missing_models_fail(tmp_path, capsys):
    assert main(["--models", str(tmp_path / "models")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "cannot read" in error


# the compare command on signoff's table

VALUES = CASES / "values.csv"


def values_with(tmp_path, row, value):
    """The table case with the tt value of one row replaced."""
    lines = [f"{row},tt,{value!r},{line.split(',')[3]},layout" if line.startswith(f"{row},tt,") else line
             for line in VALUES.read_text().splitlines()]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("factor, code", [(1.0, 0), (0.76, 0), (0.74, 1), (1.24, 0), (1.26, 1), (0.5, 1), (2.0, 1)],
                         ids=["equal", "0.76", "0.74", "1.24", "1.26", "half", "double"])
@pytest.mark.parametrize("row, bench", [("cap_cmim_array_c", "cap_cmim_array_value"),
                                        ("rppd_array_r", "rppd_array_value")])
def test_values_against_band(tmp_path, capsys, row, bench, factor, code):
    path = values_with(tmp_path, row, factor * hand(bench))
    assert main(["--values", str(path)]) == code
    out = capsys.readouterr().out
    print(out)
    assert f"ratio {factor:.4f}" in out
    assert ("DISAGREES" in out) == bool(code)


@pytest.mark.parametrize("first, second", [("layout", "schematic"), ("schematic", "layout")])
def test_layout_row_chosen(tmp_path, capsys, first, second):
    # the layout's row is taken in either order; the schematic's is half the hand value, so taking it fails
    values = {"layout": hand("rppd_array_value"), "schematic": 0.5 * hand("rppd_array_value")}
    lines = [line for line in VALUES.read_text().splitlines() if not line.startswith("rppd_array_r,tt,")]
    lines += [f"rppd_array_r,tt,{values[netlist]!r},Ohm,{netlist}" for netlist in (first, second)]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    assert main(["--values", str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "rppd_array_r at tt on the layout" in out and "ratio 1.0000" in out


def test_schematic_row_alone(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("4129.289,Ohm,layout", "4129.289,Ohm,schematic"))
    assert main(["--values", str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "rppd_array_r at tt on the schematic" in out


@pytest.mark.parametrize("old, new, says", [
    ("cap_cmim_array_c,tt,", "cap_cmim_array_c,typical,", "cap_cmim_array_c has no row at tt"),
    ("rppd_array_r,tt,", "rppd_array_rr,tt,", "rppd_array_r has no row at tt"),
    ("4129.289", "4129.2B9", "not a positive value in Ohm"),
    ("4129.289", "", "not a positive value in Ohm"),
    ("4129.289", "-4129.289", "not a positive value in Ohm"),
    ("2.53312e-12", "nan", "not a positive value in F"),
    ("2.53312e-12,F", "2.53312,pF", "not a positive value in F"),
    ("rppd_array_r,tt,4129.289,Ohm,layout", "rppd_array_r,tt,4129.289,Ohm,layout\nrppd_array_r,tt,4129.3,Ohm,layout",
     "rppd_array_r has 2 rows at tt on the layout"),
    ("row,where,value", "row,where,figure", "not a positive value in F"),
], ids=["cap_missing", "res_missing", "garbled", "empty", "negative", "nan", "other_unit", "repeated",
        "no_value_column"])
def test_bad_values_fail(tmp_path, capsys, old, new, says):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    assert main(["--values", str(path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert says in error


def test_unreadable_values_fail(tmp_path, capsys):
    assert main(["--values", str(tmp_path / "values.csv")]) == 2
    assert "cannot read" in capsys.readouterr().err
    (tmp_path / "values.csv").write_bytes(b"row,where\n\xff\xfe\n")
    assert main(["--values", str(tmp_path / "values.csv")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_empty_values_fail(tmp_path, capsys):
    (tmp_path / "values.csv").write_text("")
    assert main(["--values", str(tmp_path / "values.csv")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "cap_cmim_array_c has no row at tt" in error and "rppd_array_r has no row at tt" in error
