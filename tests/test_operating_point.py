"""The op-amp benches read the powered-up state, and refuse one that is not held"""

import pytest

from conftest import ROOT, run_deck
from drape.bench import loopgain, state

NETLIST = ROOT / "cells" / "opamp_r2r.spice"
SS_COLD = ("mos_ss", -40, 3.0)
TT = ("mos_tt", 27, 3.3)

# ngspice's transient fallback forced and cut to 3 us, so the operating point is a state on the way up
CUT_SHORT = "optran 0 0 0 100n 3u 0"
FALLBACK = "optran 0 1 1 100n 100u 0"


def header(corner):
    process, temp, supply = corner
    return [f".lib cornerMOShv.lib {process}", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
            f".include {NETLIST}", f".temp {temp}", f".param vdd={supply}"]


def bench_deck(name, corner, change=None):
    """A bench deck with the kit's corner and the schematic netlist, changed by (old, new) where given."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    text = "\n".join([lines[0]] + header(corner) + lines[1:]) + "\n"
    if change:
        assert change[0] in text, f"{change[0]!r} is not in benches/{name}.sp"
        text = text.replace(change[0], change[1])
    return text


def ramped_supply_current(folder, corner, input_v):
    """Supply current of the buffer 400 us after a 100 us supply ramp from 0 V."""
    supply = corner[2]
    deck = ["* opamp_r2r buffer after a supply ramp"] + header(corner) + [
        f"Vdd vdd 0 pwl(0 0 100u {supply})", f"Vin inp 0 {input_v}", "Xop inp out out vdd 0 opamp_r2r",
        # the powerup bench's integration, because the trapezoidal default stops on the core's start-up edges
        ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=1", ".control", "set num_threads=1", "tran 1u 500u 0 2u uic", "let current = -i(Vdd)",
        "meas tran ramped_a find current at=500u", ".endc", ".end"]
    log = run_deck(folder, "\n".join(deck) + "\n")
    found = [line.split("=")[1] for line in log.splitlines() if line.startswith("ramped_a")]
    assert len(found) == 1, log[-2000:]
    return float(found[0])


@pytest.fixture(scope="module")
def ramped_ss_cold(tmp_path_factory):
    current = ramped_supply_current(tmp_path_factory.mktemp("ramp"), SS_COLD, 1.5)
    print(f"ss_cold: {current * 1e6:.2f} uA 400 us after a 100 us supply ramp, input at 1.5 V")
    return current


def test_iq_reads_the_powered_up_state_at_ss_cold(tmp_path, ramped_ss_cold, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    log = run_deck(tmp_path, bench_deck("iq", SS_COLD))
    state.confirm(log, 1)
    current = state.read_values(log)["iq_a"]
    print(f"iq at ss_cold: {current * 1e6:.2f} uA against {ramped_ss_cold * 1e6:.2f} uA after the ramp")
    assert current == pytest.approx(ramped_ss_cold, rel=0.05)


def test_loopgain_reads_the_powered_up_state_at_ss_cold(tmp_path, ramped_ss_cold, monkeypatch):
    # the bench's own deck, run at the one common mode of 1.5 V
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    log = run_deck(tmp_path, bench_deck("loopgain", SS_COLD, ("foreach mode $modes", "foreach mode 1.5")))
    hold = state.confirm(log, 1)[0]
    _, points = loopgain.read_log(log)
    margin = loopgain.margins(points, tmp_path)[0]
    print(f"loopgain at ss_cold, 1.5 V: {hold.supply_start_a * 1e6:.2f} uA against {ramped_ss_cold * 1e6:.2f} uA "
          f"after the ramp; a0 {margin.a0_db:.1f} dB, ugbw {margin.ugbw_hz / 1e6:.2f} MHz, pm {margin.pm_deg:.1f} deg")
    assert hold.label == "loopgain at 1.5 V"
    assert hold.supply_start_a == pytest.approx(ramped_ss_cold, rel=0.05)

    # the state left by the default 10 us fallback read 62 dB and 0.83 MHz here on commit 208c2e5
    assert margin.ugbw_hz > 5e6 and margin.a0_db > 90


@pytest.mark.parametrize("bench, change, post, arguments", [
    pytest.param("iq", None, state.main, ["--bench", "iq", "--holds", "1"], marks=pytest.mark.xfail(
        strict=True, reason="listed miss: on the op-amp of commit 62defc2, the hold's transient from the forced state "
        "stops at 4.3 us with 'timestep too small' at NB before ngspice completes it, and run_deck refuses any such "
        "line before the post runs; the hold in that log moved (7.026 mA to 7.043 mA, the output by 7.6 mV), and "
        "signoff voids a run with an ngspice error")),
    ("loopgain", ("foreach mode $modes", "foreach mode 1.65"), loopgain.main, []),
], ids=["iq", "loopgain"])
def test_state_on_the_way_up_fails(tmp_path, monkeypatch, capsys, bench, change, post, arguments):
    # force ngspice's transient fallback and cut it short, as the default 10 us did at ss_cold
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    text = bench_deck(bench, TT, change)
    assert FALLBACK in text
    (tmp_path / "run.log").write_text(run_deck(tmp_path, text.replace(FALLBACK, CUT_SHORT)))
    capsys.readouterr()
    assert post(arguments + [str(tmp_path)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert f"error: {bench} " in captured.err
    assert " at tt: the operating point is not held over 10 us" in captured.err
    assert "the supply current went from" in captured.err
