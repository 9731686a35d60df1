"""One reader of settings for the catalogue, drape.build, drape.netlist and drape.checks"""

import json
import re
from pathlib import Path

import pytest

from conftest import run_step
from drape import netlist
from drape.cells import CellError, device_array, device_row
from drape.checks import __main__ as checks
from drape.library import make_cell, read_settings

ROOT = Path(__file__).resolve().parents[1]
CASES = json.loads((Path(__file__).resolve().parent / "cases" / "settings.json").read_text())
BUILT = ROOT / "build" / "gds"


@pytest.mark.parametrize("generator, tokens, settings", [
    (device_row, ["w=30u", "l=2u"], [("w", "30u"), ("l", "2u")]),
    (device_row, ["nets=A=X,G,S1", "B=Y,G,S2"], [("nets", "A=X,G,S1 B=Y,G,S2")]),
    (device_row, ["pattern=B", "A", "B", "split=true"], [("pattern", "B A B"), ("split", "true")]),
    (device_array, ["rows=A", "B/B", "A"], [("rows", "A B/B A")]),
    (device_row, ["w=", "30u"], [("w", "30u")]),
], ids=["two", "upper_case_name", "spaced_pattern", "spaced_rows", "empty_start"])
def test_tokens_read(generator, tokens, settings):
    read = read_settings(generator, tokens)
    print(f"{tokens} -> {read}")
    assert read == settings


@pytest.mark.parametrize("tokens, message", [
    (["B=Y,G,S2"], "setting 'B=Y,G,S2' is not NAME=VALUE"),
    (["30u"], "setting '30u' is not NAME=VALUE"),
    (["=30u"], "setting '=30u' is not NAME=VALUE"),
    (["nets=A=X,G,S1", "rows=AB"], "unknown parameter 'rows' of device_row; known parameters: device, w, l, ng, "
                                   "pattern, nets, split, matched, ring, kit"),
], ids=["upper_case_first", "bare_value", "no_name", "unknown_name"])
def test_tokens_refused(tokens, message):
    with pytest.raises(CellError, match=re.escape(message)) as error:
        read_settings(device_row, tokens)
    print(f"{tokens}: {error.value}")


@pytest.mark.parametrize("case", CASES["taken"], ids=lambda case: f"{case['cell']}:{case['setting']}")
def test_library_takes_spaces(case):
    cell = make_cell(case["cell"], [case["setting"]])
    print(f"{case['cell']} {case['setting']}: {cell.pattern_text}, ports {cell.ports}")
    assert cell.pattern_text == case["pattern"]
    assert list(cell.ports) == case["ports"]


def test_settings_in_one_text_or_several():
    # each --set is read on its own, and several settings may share one
    assert make_cell("pair_abba", ["w=30u l=2u"]) == make_cell("pair_abba", ["w=30u", "l=2u"])
    with pytest.raises(CellError, match=re.escape("setting 'B=Y,G,S2' is not NAME=VALUE")):
        make_cell("device_row", ["nets=A=X,G,S1", "B=Y,G,S2"])


def catalogue(catalogue_step, requests, out):
    result = catalogue_step(requests, out)
    print(result.stdout.strip(), result.stderr.strip())
    return result


def build(cell, setting, catalogue_folder, out):
    result = run_step("drape.build", catalogue_folder, out, cell, [setting])
    print(f"build {cell} --set {setting!r}: exit {result.returncode}, {result.stdout.strip()} {result.stderr.strip()}")
    return result


def write_netlist(cell, setting, out, capsys):
    capsys.readouterr()
    code = netlist.main(["--out", str(out), "--set", setting, cell])
    output = capsys.readouterr()
    print(f"netlist {cell} --set {setting!r}: exit {code}, {output.out.strip()} {output.err.strip()}")
    return code, output.err


def run_checks(gds, setting, capsys):
    capsys.readouterr()
    code = checks.main([str(gds), "--set", setting])
    output = capsys.readouterr().out
    print(output)
    return code, output


@pytest.mark.parametrize("case", CASES["refused"], ids=lambda case: f"{case['cell']}:{case['setting']}")
def test_four_readers_refuse_alike(case, tmp_path, catalogue_step, capsys):
    cell, setting, message = case["cell"], case["setting"], case["message"]
    with pytest.raises(CellError, match=re.escape(message)):
        make_cell(cell, [setting])

    # the catalogue step reads the settings from whitespace tokens
    result = catalogue(catalogue_step, [f"{cell} {setting}"], tmp_path / "catalogue")
    assert result.returncode == 1
    assert f"catalogue: error: {message}\n" in result.stderr
    assert not (tmp_path / "catalogue").exists()

    # drape.build and drape.netlist read each --set whole
    result = build(cell, setting, ROOT / "build" / "catalogue", tmp_path / "layout")
    assert result.returncode == 2
    assert f"error: {message}\n" in result.stderr
    assert not (tmp_path / "layout").exists()
    code, error = write_netlist(cell, setting, tmp_path / "netlist", capsys)
    assert code == 2
    assert f"error: {message}\n" in error
    assert not (tmp_path / "netlist").exists()

    # drape.checks cannot run any check on the built cell at those settings
    code, output = run_checks(BUILT / f"{cell}.gds", setting, capsys)
    assert code == 2
    cannot = re.findall(r"^CANNOT RUN (\w+): (.*)$", output, re.M)
    assert [check for check, _ in cannot] == list(checks.CHECKS)
    assert {text for _, text in cannot} == {message}


def test_four_readers_take_spaces(tmp_path, catalogue_step, realise, capsys):
    requests = [f"{case['cell']} {case['setting']}" for case in CASES["taken"]]
    result = catalogue(catalogue_step, requests, tmp_path / "catalogue")
    assert result.returncode == 0

    for index, case in enumerate(CASES["taken"]):
        cell, setting = case["cell"], case["setting"]
        out = tmp_path / f"case{index}"

        # place, route, realise and write the netlist at the settings
        assert build(cell, setting, tmp_path / "catalogue", out).returncode == 0
        layout = json.loads((out / f"{cell}.json").read_text())
        print(f"{cell}: ports {layout['ports']}")
        assert layout["ports"] == case["ports"]
        done = realise(out / f"{cell}.json", out / f"{cell}.gds")
        assert done.returncode == 0, done.stderr
        assert write_netlist(cell, setting, out, capsys)[0] == 0
        subckt = next(line for line in (out / f"{cell}.spice").read_text().splitlines() if line.startswith(".subckt"))
        assert subckt.split()[2:] == case["ports"]

        # every check passes with the group at the settings
        code, output = run_checks(out / f"{cell}.gds", setting, capsys)
        assert code == 0
        assert f"PASS centroid: {cell}, 0 violations" in output
