"""Mirror ratio benches against a hand calculation on the schematic and on wrong netlists"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import read_figures as read_log_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

UNIT_CURRENT = 7.5e-6
FIGURES = ("iunit_a", "iout_a", "error_signed_pct", "error_pct")


class BenchError(Exception):
    pass


def read_figures(log):
    """The figures of the bench, each printed once as a finite number."""
    return read_log_figures(log, FIGURES, BenchError)


def run_bench(bench, netlist, folder):
    """The committed bench at tt on a netlist, with the corner lines that signoff would put ahead of it."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    header = [f"* {bench} at tt", ".lib cornerMOShv.lib mos_tt", f".include {netlist}", ".temp 27", ".param vdd=3.3"]
    (folder / "bench.sp").write_text("\n".join(header + body + [".end", ""]))

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    print(f"ngspice: {bench} on {netlist.name} in {folder}")
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=120)
    (folder / "bench.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if run.returncode != 0 or errors:
        raise BenchError(f"ngspice exit {run.returncode}: {' | '.join(errors)[-300:]}")
    figures = read_figures(run.stdout)
    print(f"{bench} on {netlist.name}: {figures}")
    return figures


@pytest.mark.parametrize("bench, netlist, expected_pct", [
    ("mirror_n1to4_ratio", ROOT / "cells" / "mirror_n1to4.spice", 0.0),
    ("mirror_p1to4_ratio", ROOT / "cells" / "mirror_p1to4.spice", 0.0),
    ("mirror_n1to4_ratio", CASES / "mirror_n1to2.spice", -50.0),
    ("mirror_n1to4_ratio", CASES / "mirror_n1to8.spice", 100.0),
    ("mirror_n1to4_ratio", CASES / "mirror_n_swapped.spice", -93.75),
], ids=["nmos_schematic", "pmos_schematic", "nmos_one_to_two", "nmos_one_to_eight", "nmos_in_out_swapped"])
def test_bench_against_hand_calculation(tmp_path, bench, netlist, expected_pct):
    # equal units at equal drain voltages: the output is (outputs / reference units) times the reference
    figures = run_bench(bench, netlist, tmp_path)
    assert figures["iunit_a"] == pytest.approx(UNIT_CURRENT, rel=1e-6)
    assert figures["iout_a"] == pytest.approx(4 * UNIT_CURRENT * (1 + expected_pct / 100), rel=1e-5)
    assert figures["error_signed_pct"] == pytest.approx(expected_pct, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(abs(expected_pct), abs=1e-3)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(BenchError) as error:
        run_bench("mirror_n1to4_ratio", CASES / "mirror_n_garbled.spice", tmp_path)
    print(f"garbled netlist: {error.value}")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError) as error:
        run_bench("mirror_n1to4_ratio", CASES / "no_such_mirror.spice", tmp_path)
    print(f"missing netlist: {error.value}")


@pytest.mark.parametrize("log, message", [
    ("", "no figure iunit_a, iout_a, error_signed_pct, error_pct"),
    ("iunit_a = 7.5e-06\niout_a = 3e-05\nerror_signed_pct = 0\n", "no figure error_pct"),
    ("iunit_a = 7.5e-06\niout_a = 3.0e-0x5\nerror_signed_pct = 0\nerror_pct = 0\n", "iout_a is not a number"),
    ("iunit_a = 7.5e-06\niout_a = nan\nerror_signed_pct = 0\nerror_pct = 0\n", "iout_a is not finite"),
    ("iunit_a = 7.5e-06\niunit_a = 7.5e-06\niout_a = 3e-05\nerror_signed_pct = 0\nerror_pct = 0\n",
     "iunit_a is not finite or is repeated"),
], ids=["empty", "missing_figure", "garbled_number", "not_finite", "repeated"])
def test_bad_output_fails(log, message):
    with pytest.raises(BenchError, match=re.escape(message)) as error:
        read_figures(log)
    print(f"rejected output: {error.value}")
