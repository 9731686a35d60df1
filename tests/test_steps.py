"""Steps bench of opamp_r2r and its post script"""

import functools
import re

import numpy as np
import pytest

import transient_case
from conftest import ROOT, check_unheld, hold_line, run_deck
from drape.bench import state, steps
from drape.bench.transient import read_transient
from transient_case import BAD_RAW, ramp, spoil, write_raw

BENCH = ROOT / "benches" / "steps.sp"
NETLIST = ROOT / "cells" / "opamp_r2r.spice"
OUTPUT_V = 1.65

# each run as the bench makes it: raw file, stimulus, levels, edge times, edge length, record, response time
RUNS = {
    "load": ("load.raw", "i(vsense)", 0.0, 100e-6, (0.2e-6, 1.702e-6), 2e-9, 3.2e-6, 20e-9),
    "line": ("line.raw", "v(vdd)", 3.0, 3.6, (0.2e-6, 3.2e-6), 1e-6, 6.2e-6, 0.3e-6),
}


# synthetic runs

def bump(time, start, peak, seconds):
    """A deviation that peaks at `peak` a time `seconds` after `start` and then decays: (t/T) e^(1 - t/T)."""
    after = np.clip(time - start, 0, None) / seconds
    return peak * after * np.exp(1 - after)


def write_run(folder, run, first_mv, second_mv, reach=1.0, drift_v_s=0.0):
    """A raw file of one run whose output deviates by the given peaks after its two edges.

    reach is the fraction of its step that the stimulus covers, and drift_v_s a slope of the output
    after the second edge.
    """
    folder.mkdir(parents=True, exist_ok=True)
    raw, name, low, high, (first, second), edge, stop, response = RUNS[run]
    time = np.arange(0, stop + 0.5e-9, 1e-9)
    top = low + (high - low) * reach
    stimulus = np.where(time >= second, ramp(time, second, top, low, edge), ramp(time, first, low, top, edge))
    out = (OUTPUT_V + bump(time, first, first_mv / 1e3, response) + bump(time, second, second_mv / 1e3, response)
           + drift_v_s * np.clip(time - second, 0, None))
    write_raw(folder / raw, time, {"v(out)": out, name: stimulus})
    return folder


def write_both(folder, load=(-12.0, 8.0), line=(3.0, -2.0)):
    """Both runs and the log, whose holds the deck echoes after each run's own line."""
    write_run(folder, "load", *load)
    write_run(folder, "line", *line)
    (folder / "run.log").write_text("\n".join([
        "load step: 0 to 100 uA at 0.2 us and back at 1.702 us, 2 ns edges, raw file load.raw",
        hold_line("steps load"),
        "line step: supply 3.0 V to 3.6 V from 0.2 us to 1.2 us and back from 3.2 us to 4.2 us, raw file line.raw",
        hold_line("steps line"), ""]))
    return folder


run_post = functools.partial(transient_case.run_post, steps.main)
fails = functools.partial(transient_case.fails, steps.main)


# the worse edge of each run, in both orders

@pytest.mark.parametrize("run, first_mv, second_mv, names", [
    ("load", -12.0, 8.0, ("on", "off")),
    ("load", -8.0, 12.0, ("on", "off")),
    ("line", 5.0, -3.0, ("up", "down")),
    ("line", 3.0, -5.0, ("up", "down")),
], ids=["load_on_worse", "load_off_worse", "line_up_worse", "line_down_worse"])
def test_worse_edge(tmp_path, run, first_mv, second_mv, names):
    found = steps.run_figures(write_run(tmp_path, run, first_mv, second_mv), run)
    print(f"{run}: built {first_mv} mV and {second_mv} mV, read {found}")
    # the first edge's tail is still a few microvolts at the line step's second edge
    assert found[f"{run}_{names[0]}_mv"] == pytest.approx(first_mv, abs=0.01)
    assert found[f"{run}_{names[1]}_mv"] == pytest.approx(second_mv, abs=0.01)
    assert found[f"{run}_step_mv"] == pytest.approx(max(abs(first_mv), abs(second_mv)), abs=0.01)


def test_peak_times(tmp_path):
    found = steps.run_figures(write_run(tmp_path, "load", -12.0, 8.0), "load")
    print(f"load peaks at {found['load_on_at_us']} us and {found['load_off_at_us']} us")
    assert found["load_on_at_us"] == pytest.approx(0.22, abs=1e-6)
    assert found["load_off_at_us"] == pytest.approx(1.722, abs=1e-6)


def test_whole_run(tmp_path, capsys):
    code, figures, _, _ = run_post(write_both(tmp_path), capsys)
    assert code == 0
    assert figures["load_step_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["line_step_mv"] == pytest.approx(3.0, abs=0.01)


# runs that give no figures

@pytest.mark.parametrize("raw", ["load.raw", "line.raw"])
@pytest.mark.parametrize("how, says", BAD_RAW, ids=[how for how, _ in BAD_RAW])
def test_bad_raw_fails(tmp_path, capsys, raw, how, says):
    folder = write_both(tmp_path)
    spoil(folder / raw, how)
    fails(folder, capsys, says)


def rewrite(folder, raw, change):
    name = {"load.raw": "i(vsense)", "line.raw": "v(vdd)"}[raw]
    time, vectors = read_transient(folder / raw, ("v(out)", name))
    time, vectors = change(time, dict(vectors), name)
    write_raw(folder / raw, time, vectors)
    return folder


def not_finite(time, vectors, name):
    vectors["v(out)"][200] = np.inf
    return time, vectors


def one_edge(time, vectors, name):
    vectors[name] = np.where(time > 1.5e-6, vectors[name].max(), vectors[name])
    return time, vectors


def no_stimulus(time, vectors, name):
    return time, {"v(out)": vectors["v(out)"]}


@pytest.mark.parametrize("raw", ["load.raw", "line.raw"])
@pytest.mark.parametrize("change, says", [
    (not_finite, "not finite"),
    (one_edge, "1 rising and 0 falling edges"),
    (no_stimulus, "lacks"),
], ids=["not_finite", "one_edge", "no_stimulus"])
def test_bad_waveform_fails(tmp_path, capsys, raw, change, says):
    fails(rewrite(write_both(tmp_path), raw, change), capsys, says)


@pytest.mark.parametrize("run, says", [
    ("load", "never reaches 0.0001"),
    ("line", "never reaches 3.6"),
])
def test_stimulus_short_of_its_level_fails(tmp_path, capsys, run, says):
    folder = write_both(tmp_path)
    write_run(folder, run, -12.0, 8.0, reach=0.95)
    fails(folder, capsys, says)


@pytest.mark.parametrize("run", ["load", "line"])
def test_output_still_moving_fails(tmp_path, capsys, run):
    folder = write_both(tmp_path)
    write_run(folder, run, -12.0, 8.0, drift_v_s=2e4)
    fails(folder, capsys, "has not settled")


def test_missing_folder_fails(tmp_path, capsys):
    fails(tmp_path / "none", capsys, "cannot read")


# no_hold drops the holds of both runs
@pytest.mark.parametrize("how, run", [("no_hold", "load"), ("supply_moved", "load"), ("supply_moved", "line")])
def test_unheld_state_fails(tmp_path, capsys, how, run):
    check_unheld(steps.main, write_both(tmp_path), capsys, how, f"steps {run}")


# the schematic at tt: the load step against 100 uA times the closed-loop output impedance

def test_schematic_against_output_impedance(tmp_path):
    # The closed-loop output impedance is that of an inductor (the loop) beside the 10 pF, with a peak of
    # R at its resonance. A current step into R s / (R C s^2 + s + wu) peaks at I R 2 z exp(-z acos(z) /
    # sqrt(1 - z^2)) for a damping z below 1, 0.40 I R at z = 0.3, 0.74 I R at z = 1, and towards I R
    # when overdamped, so the load step must lie between 0.4 and 1.0 times 100 uA by the peak impedance.
    # The first edge draws 100 uA from the output, so it must pull the output down first. The bench's
    # control block keeps its counter in the plot that is current when it starts, so the const plot is made
    # current again after the impedance run, as it is when the bench runs alone.
    bench = BENCH.read_text()
    circuit = bench.split(".control", 1)[0].splitlines()[1:]
    control = bench.split(".control", 1)[1].split(".endc", 1)[0].splitlines()
    deck = ["* load step at tt against the closed-loop output impedance", ".lib cornerMOShv.lib mos_tt",
            ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", f".include {NETLIST}", ".temp 27",
            ".param vdd=3.3", *circuit, "Iprobe 0 out dc 0 ac 1",
            ".control", "set num_threads=1",
            "ac dec 100 1k 1g", "let impedance = mag(v(out))", "let zout_peak = vecmax(impedance)",
            "let zout_low = impedance[0]", "print zout_peak zout_low", "setplot const",
            *[line for line in control if line.strip() != "set num_threads=1"], ".endc", ".end"]
    folder = tmp_path / "steps"
    log = run_deck(folder, "\n".join(deck) + "\n")
    state.confirm(log, 2)
    value = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    found = steps.run_figures(folder, "load")

    expected_mv = 100e-6 * value["zout_peak"] * 1e3
    ratio = found["load_step_mv"] / expected_mv
    print(f"closed-loop output impedance {value['zout_peak']:.1f} Ohm at its peak, {value['zout_low']:.3g} Ohm at "
          f"1 kHz; load step {found['load_on_mv']:.3f} mV on, {found['load_off_mv']:.3f} mV off, "
          f"{ratio:.3f} of 100 uA by the peak ({expected_mv:.2f} mV)")
    assert 0.4 <= ratio <= 1.0
    assert found["load_on_mv"] < 0 < found["load_off_mv"]
