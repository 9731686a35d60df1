"""psrr bench of opamp_r2r and its post script"""

import functools
import math
import re
import tomllib

import numpy as np
import pytest

import ac_case
from ac_case import (AGREEMENT_DB, BAD_LOG, BAD_RAW, DIFFERENTIAL_RUN, FREQUENCY, bench_figures, open_loop_deck,
                     signal_gain, spoil_log, spoil_raw, write_raw)
from conftest import ROOT, UNHELD, check_unheld, hold_line, run_deck
from drape.bench import psrr

BENCH = ROOT / "benches" / "psrr.sp"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"


# synthetic runs

def supply_gain(rejection_db, frequency=FREQUENCY):
    """A supply's gain to the output, rising from 10 kHz, at rejection_db below the signal at 1 kHz."""
    shape = 1 + 1j * frequency / 10e3
    at_1khz = abs(signal_gain(1e3)) / abs(1 + 1j * 0.1)
    return shape * at_1khz * 10 ** (-rejection_db / 20)


def write_run(folder, vdd_db, vss_db, drive=1.0):
    """A run folder with the deck's log lines and the raw files of its three runs."""
    folder.mkdir(parents=True, exist_ok=True)
    gains = {"signal": signal_gain(), "vdd": supply_gain(vdd_db), "vss": supply_gain(vss_db)}
    lines = ["Circuit: * opamp_r2r power-supply rejection of the buffer", hold_line("psrr")]
    for name, source in psrr.RUNS.items():
        write_raw(folder / f"psrr_{name}.raw", ["v(out)", source],
                  [gains[name] * drive, np.full(len(FREQUENCY), drive, dtype=complex)])
        lines.append(f"psrr run {name} in psrr_{name}.raw")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


run_post = functools.partial(ac_case.run_post, psrr.main)
fails = functools.partial(ac_case.fails, psrr.main)


# the worse of the two supplies

@pytest.mark.parametrize("vdd_db, vss_db", [(84.0, 77.5), (77.5, 84.0)], ids=["vss_worse", "vdd_worse"])
def test_worse_supply_is_picked(tmp_path, capsys, vdd_db, vss_db):
    code, figures, _, _ = run_post(write_run(tmp_path, vdd_db, vss_db), capsys)
    print(f"built {vdd_db} dB on vdd and {vss_db} dB on vss")
    assert code == 0
    assert figures["psrr_vdd_1khz_db"] == pytest.approx(vdd_db, abs=1e-4)
    assert figures["psrr_vss_1khz_db"] == pytest.approx(vss_db, abs=1e-4)
    assert figures["psrr_1khz_db"] == pytest.approx(min(vdd_db, vss_db), abs=1e-4)


def test_signal_gain_and_drive_are_divided_out(tmp_path, capsys):
    # a closed-loop gain of 0.5 and a drive of 2 V leave the ratio of the two gains
    folder = write_run(tmp_path, 80.0, 90.0, drive=2.0)
    raw = folder / "psrr_signal.raw"
    write_raw(raw, ["v(out)", "v(inp)"], [signal_gain() * 0.5 * 2.0, np.full(len(FREQUENCY), 2.0)])
    code, figures, _, _ = run_post(folder, capsys)
    assert code == 0
    assert figures["psrr_1khz_db"] == pytest.approx(80.0 + 20 * math.log10(0.5), abs=1e-4)


def test_point_at_1khz_is_read_without_interpolation(tmp_path, capsys):
    # a sweep of 7 points a decade has 1 kHz and neighbours far from it, where the supply gain is steep
    frequency = np.logspace(1, 7, 43)
    folder = write_run(tmp_path, 80.0, 80.0)
    for name, source in psrr.RUNS.items():
        gain = signal_gain(frequency) if name == "signal" else supply_gain(80.0, frequency)
        write_raw(folder / f"psrr_{name}.raw", ["v(out)", source], [gain, np.ones(len(frequency))], frequency)
    code, figures, _, _ = run_post(folder, capsys)
    assert code == 0
    assert figures["psrr_1khz_db"] == pytest.approx(80.0, abs=1e-4)


# values just past the locked limit are reported on their own side

def locked_min():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows["psrr"]["min"]


@pytest.mark.parametrize("offset", [-0.1, 0.1], ids=["below", "above"])
@pytest.mark.parametrize("supply", ["vdd", "vss"])
def test_value_just_past_the_limit(tmp_path, capsys, supply, offset):
    limit = locked_min()
    near = limit + offset
    vdd_db, vss_db = (near, 95.0) if supply == "vdd" else (95.0, near)
    code, figures, _, _ = run_post(write_run(tmp_path, vdd_db, vss_db), capsys)
    print(f"limit {limit} dB, built {near:.1f} dB on {supply}, reported {figures.get('psrr_1khz_db')}")
    assert code == 0
    assert figures["psrr_1khz_db"] == pytest.approx(near, abs=1e-4)
    assert (figures["psrr_1khz_db"] >= limit) == (offset > 0)


# runs that give no figures

@pytest.fixture
def good_run(tmp_path):
    return write_run(tmp_path / "run", 85.0, 82.0)


def test_good_run_passes(good_run, capsys):
    code, figures, _, _ = run_post(good_run, capsys)
    assert code == 0
    assert sorted(figures) == ["psrr_1khz_db", "psrr_vdd_1khz_db", "psrr_vss_1khz_db"]


@pytest.mark.parametrize("run", psrr.RUNS)
@pytest.mark.parametrize("how, says", BAD_RAW, ids=[how for how, _ in BAD_RAW])
def test_bad_raw_fails(good_run, capsys, run, how, says):
    raw, source = f"psrr_{run}.raw", psrr.RUNS[run]
    spoil_raw(good_run / raw, how, source)
    fails(good_run, capsys, says.format(raw=raw, source=source))


@pytest.mark.parametrize("how", BAD_LOG)
def test_bad_log_fails(good_run, capsys, how):
    fails(good_run, capsys, spoil_log(good_run, how, "psrr", tuple(psrr.RUNS)))


def test_missing_log_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "cannot read")


@pytest.mark.parametrize("how", UNHELD)
def test_unheld_state_fails(good_run, capsys, how):
    check_unheld(psrr.main, good_run, capsys, how, "psrr")


# the bench at tt against open-loop gains

def test_bench_against_open_loop(tmp_path, capsys):
    bench = bench_figures(psrr.main, BENCH, tmp_path / "bench", capsys)

    # divide the open-loop differential gain by each supply's gain
    control = [*DIFFERENTIAL_RUN]
    for supply in ("Vdd", "Vss"):
        control += [f"alter {supply} ac = 1", "ac lin 1 1k 1k",
                    f"let open_{supply.lower()}_db = 20 * log10($open_gain / mag(v(out)))",
                    f"print open_{supply.lower()}_db", f"alter {supply} ac = 0"]
    log = run_deck(tmp_path / "open", open_loop_deck("psrr from open-loop gains", control))
    value = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    print(f"tt, half the supply: open-loop gain {value['open_gain']:.5g} at 1 kHz, INN moves "
          f"{value['open_inn']:.2e} of INP, DC error {value['loop_dc_error']:.2e} V")
    assert value["open_inn"] < 1e-9 and abs(value["loop_dc_error"]) < 1e-6

    for supply in ("vdd", "vss"):
        found, open_db = bench[f"psrr_{supply}_1khz_db"], value[f"open_{supply}_db"]
        print(f"tt, {supply}: bench {found:.4f} dB, open loop {open_db:.4f} dB, difference {found - open_db:+.4f} dB")
        assert found == pytest.approx(open_db, abs=AGREEMENT_DB)
    assert bench["psrr_1khz_db"] == min(bench["psrr_vdd_1khz_db"], bench["psrr_vss_1khz_db"])
