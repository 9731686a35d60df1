"""cmrr bench of opamp_r2r and its post script"""

import functools
import re

import numpy as np
import pytest

import ac_case
from ac_case import (AGREEMENT_DB, BAD_LOG, BAD_RAW, DIFFERENTIAL_RUN, FREQUENCY, bench_figures, open_loop_deck,
                     signal_gain, spoil_log, spoil_raw, write_raw)
from conftest import ROOT, UNHELD, check_unheld, hold_line, run_deck
from drape.bench import cmrr

BENCH = ROOT / "benches" / "cmrr.sp"


# synthetic runs

def common_gain(rejection_db, frequency=FREQUENCY):
    """The common mode's gain to the output, rising from 3 kHz, at rejection_db below the signal at 1 kHz."""
    shape = 1 + 1j * frequency / 3e3
    return shape / abs(1 + 1j / 3) * abs(signal_gain(1e3)) * 10 ** (-rejection_db / 20)


def write_run(folder, rejection_db, drive=1.0):
    """A run folder with the deck's log lines and the raw files of both runs, each driving v(inp)."""
    folder.mkdir(parents=True, exist_ok=True)
    gains = {"signal": signal_gain(), "common": common_gain(rejection_db)}
    lines = ["Circuit: * opamp_r2r common-mode rejection of the buffer", hold_line("cmrr")]
    for name in cmrr.RUNS:
        write_raw(folder / f"cmrr_{name}.raw", ["v(out)", "v(inp)"],
                  [gains[name] * drive, np.full(len(FREQUENCY), drive, dtype=complex)])
        lines.append(f"cmrr run {name} in cmrr_{name}.raw")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


run_post = functools.partial(ac_case.run_post, cmrr.main)
fails = functools.partial(ac_case.fails, cmrr.main)


# the figure from both runs

@pytest.mark.parametrize("rejection_db", [45.0, 87.5, 120.0])
def test_ratio_at_1khz(tmp_path, capsys, rejection_db):
    code, figures, _, _ = run_post(write_run(tmp_path, rejection_db), capsys)
    print(f"built {rejection_db} dB, reported {figures.get('cmrr_1khz_db')}")
    assert code == 0
    assert figures == {"cmrr_1khz_db": pytest.approx(rejection_db, abs=1e-4)}


def test_drive_is_divided_out(tmp_path, capsys):
    # the common-mode run drives 0.25 V, so its output is a quarter of the gain's
    folder = write_run(tmp_path, 80.0)
    write_raw(folder / "cmrr_common.raw", ["v(out)", "v(inp)"],
              [common_gain(80.0) * 0.25, np.full(len(FREQUENCY), 0.25)])
    code, figures, _, _ = run_post(folder, capsys)
    assert code == 0
    assert figures["cmrr_1khz_db"] == pytest.approx(80.0, abs=1e-4)


# runs that give no figures

@pytest.fixture
def good_run(tmp_path):
    return write_run(tmp_path / "run", 90.0)


@pytest.mark.parametrize("run", cmrr.RUNS)
@pytest.mark.parametrize("how, says", BAD_RAW, ids=[how for how, _ in BAD_RAW])
def test_bad_raw_fails(good_run, capsys, run, how, says):
    raw = f"cmrr_{run}.raw"
    spoil_raw(good_run / raw, how, "v(inp)")
    fails(good_run, capsys, says.format(raw=raw, source="v(inp)"))


@pytest.mark.parametrize("how", BAD_LOG)
def test_bad_log_fails(good_run, capsys, how):
    fails(good_run, capsys, spoil_log(good_run, how, "cmrr", cmrr.RUNS))


def test_missing_log_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "cannot read")


@pytest.mark.parametrize("how", UNHELD)
def test_unheld_state_fails(good_run, capsys, how):
    check_unheld(cmrr.main, good_run, capsys, how, "cmrr")


# the bench at tt against open-loop gains

def test_bench_against_open_loop(tmp_path, capsys):
    bench = bench_figures(cmrr.main, BENCH, tmp_path / "bench", capsys)

    # move INN with INP through the capacitor, and divide the differential gain by the common-mode gain
    control = [*DIFFERENTIAL_RUN, "alter Vin ac = 1", "alter Vref ac = 1", "ac lin 1 1k 1k",
               "let open_inn = mag(v(inn) / v(inp))", "print open_inn",
               "let open_db = 20 * log10($open_gain / mag(v(out) / v(inp)))", "print open_db"]
    log = run_deck(tmp_path / "open", open_loop_deck("cmrr from open-loop gains", control))
    value = {name: [float(number) for number in re.findall(rf"^{name} = (\S+)$", log, re.M)]
             for name in ("open_gain", "open_inn", "open_db", "loop_dc_error")}
    print(f"tt, half the supply: open-loop gain {value['open_gain'][0]:.5g} at 1 kHz, INN moves "
          f"{value['open_inn'][0]:.2e} of INP differentially and {value['open_inn'][1]:.9f} with the common mode")
    assert value["open_inn"][0] < 1e-9 and abs(value["open_inn"][1] - 1) < 1e-9
    assert abs(value["loop_dc_error"][0]) < 1e-6

    found, open_db = bench["cmrr_1khz_db"], value["open_db"][0]
    print(f"tt: bench {found:.4f} dB, open loop {open_db:.4f} dB, difference {found - open_db:+.4f} dB")
    assert found == pytest.approx(open_db, abs=AGREEMENT_DB)
