"""Harmonics of the hd3 bench"""

import math
import re
import shutil

import numpy as np
import pytest

from conftest import ROOT, UNHELD, check_unheld, hold_line, run_deck
from transient_case import simulator_grid, write_raw

from drape.bench import hd3, state
from drape.spectrum import SpectrumError

TONE = 10e3
RECORD_LINE = "hd3 tone 10000 Hz, record from 0.0001 s\n"
HOLD_LINE = hold_line("hd3") + "\n"
CORNERS = {
    "tt": (".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27",
           ".param vdd=3.3"),
    "ff_hot": (".lib cornerMOShv.lib mos_ff", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs",
               ".temp 125", ".param vdd=3.6"),
}


def output(time, hd2, hd3_level, offset=1.65, amplitude=1.0, phase3=0.0):
    angle = 2 * math.pi * TONE * time
    return offset + amplitude * (np.sin(angle) + hd2 * np.cos(2 * angle) + hd3_level * np.sin(3 * angle + phase3))


def run_folder(tmp_path, hd2_db, hd3_db, periods=3, log=RECORD_LINE):
    time = simulator_grid(TONE, periods, 500)
    write_raw(tmp_path / "hd3.raw", time, {"v(out)": output(time, 10 ** (hd2_db / 20), 10 ** (hd3_db / 20))})
    (tmp_path / "run.log").write_text(log + HOLD_LINE)
    return tmp_path


# figures of known waveforms

@pytest.mark.parametrize("hd2_db, hd3_db", [(-80.0, -70.0), (-70.0, -80.0)])
def test_known_harmonics(tmp_path, hd2_db, hd3_db):
    found = hd3.figures(run_folder(tmp_path, hd2_db, hd3_db))
    print(f"written HD2 {hd2_db} dBc and HD3 {hd3_db} dBc, read {found}")
    assert found["hd2_dbc"] == pytest.approx(hd2_db, abs=0.05)
    assert found["hd3_dbc"] == pytest.approx(hd3_db, abs=0.05)
    assert found["fundamental_v"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("hd3_db", [-65.9, -66.1])
def test_figure_either_side_of_the_limit(tmp_path, capsys, hd3_db):
    assert hd3.main([str(run_folder(tmp_path, -90.0, hd3_db))]) == 0
    printed = float(re.search(r"^hd3_dbc = (\S+)$", capsys.readouterr().out, re.M)[1])
    print(f"written {hd3_db} dBc, printed {printed} dBc, {'within' if printed <= -66 else 'past'} -66 dBc")
    assert printed == pytest.approx(hd3_db, abs=0.02)
    assert (printed <= -66) is (hd3_db < -66)


def test_record_starts_after_the_settling_period(tmp_path):
    # a first period far off the tone is left out of the record
    time = simulator_grid(TONE, 3, 500)
    signal = output(time, 1e-4, 1e-4)
    signal[time < 1e-4] += 0.5 * np.sin(2 * math.pi * 3 * TONE * time[time < 1e-4])
    write_raw(tmp_path / "hd3.raw", time, {"v(out)": signal})
    (tmp_path / "run.log").write_text(RECORD_LINE)
    found = hd3.figures(tmp_path)
    print(f"a distorted first period, read {found}")
    assert found["hd3_dbc"] == pytest.approx(-80.0, abs=0.05)


# inputs that must fail

@pytest.mark.parametrize("log, says", [
    ("", "0 times"),
    (RECORD_LINE * 2, "2 times"),
    ("hd3 tone ten Hz, record from 0.0001 s\n", "garbled"),
    ("hd3 tone 10000 Hz, record from 0.00015 s\n", "integer number of periods"),
])
def test_bad_log_fails(tmp_path, capsys, log, says):
    folder = run_folder(tmp_path, -80.0, -70.0, log=log)
    assert hd3.main([str(folder)]) == 1
    error = capsys.readouterr().err
    print(f"log {log!r}: {error.strip()}")
    assert says in error and "hd3_dbc" not in error


@pytest.mark.parametrize("damage, says", [
    (lambda path: path.unlink(), "cannot read raw file"),
    (lambda path: path.write_text(""), "is empty"),
    (lambda path: path.write_text(path.read_text()[:3000]), "truncated"),
    (lambda path: path.write_text(path.read_text().replace("v(out)", "v(in)")), "holds no v(out)"),
    (lambda path: path.write_text(path.read_text().replace("Flags: real", "Flags: complex")), "complex"),
])
def test_bad_raw_fails(tmp_path, capsys, damage, says):
    folder = run_folder(tmp_path, -80.0, -70.0)
    damage(folder / "hd3.raw")
    assert hd3.main([str(folder)]) == 1
    error = capsys.readouterr().err
    print(f"damaged raw: {error.strip()}")
    assert says in error


def test_missing_log_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, -80.0, -70.0)
    (folder / "run.log").unlink()
    assert hd3.main([str(folder)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hd3.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("how", UNHELD)
def test_unheld_state_fails(tmp_path, capsys, how):
    check_unheld(hd3.main, run_folder(tmp_path, -80.0, -70.0), capsys, how, "hd3")


# the bench against ngspice's own fourier on the same run

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_bench_against_fourier(tmp_path, corner):
    bench = (ROOT / "benches" / "hd3.sp").read_text().splitlines()
    deck = [bench[0], *CORNERS[corner], f".include {ROOT / 'cells' / 'opamp_r2r.spice'}", *bench[1:]]
    folder = tmp_path / corner
    log = run_deck(folder, "\n".join(deck) + "\n")
    shutil.copy(folder / "deck.sp", folder / "run.sp")
    (folder / "run.log").write_text(log)
    state.confirm(log, 1)
    found = hd3.figures(folder)

    # fourier's table: harmonic, frequency, magnitude, phase, normalised magnitude, normalised phase
    rows = {int(words[0]): float(words[4]) for words in (line.split() for line in log.splitlines())
            if len(words) == 6 and words[0].isdigit() and words[1].replace(".", "").isdigit()}
    fourier = {order: 20 * math.log10(rows[order]) for order in (2, 3)}
    print(f"{corner}: drape.bench.hd3 HD2 {found['hd2_dbc']:.2f} dBc, HD3 {found['hd3_dbc']:.2f} dBc; "
          f"fourier HD2 {fourier[2]:.2f} dBc, HD3 {fourier[3]:.2f} dBc")
    assert found["hd3_dbc"] == pytest.approx(fourier[3], abs=1.0)
    assert found["hd2_dbc"] == pytest.approx(fourier[2], abs=1.0)
