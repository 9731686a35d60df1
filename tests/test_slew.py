"""Slew bench of opamp_r2r and its post script"""

import functools
import re

import numpy as np
import pytest

import transient_case
from conftest import ROOT, UNHELD, check_unheld, hold_line, run_deck
from drape.bench import slew, state, transient
from transient_case import BAD_RAW, ramp, spoil, write_raw

BENCH = ROOT / "benches" / "slew.sp"
NETLIST = ROOT / "cells" / "opamp_r2r.spice"

# the bench's timing: edges at 0.2 us and 1.702 us, 2 ns long, a 3.2 us record
FIRST_EDGE_S = 0.2e-6
SECOND_EDGE_S = 1.702e-6
EDGE_S = 2e-9
STOP_S = 3.2e-6
LOW_V = 0.65
HIGH_V = 2.65


# synthetic runs

def buffer_run(folder, rise_v_us, fall_v_us, rise_first=True, reach=1.0, low=LOW_V, high=HIGH_V):
    """slew.raw and the log of a buffer that slews linearly at the given rates, 5 ns after each input edge.

    reach is the fraction of each step that the output covers.
    """
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, STOP_S + 0.5e-9, 1e-9)
    later = time >= SECOND_EDGE_S
    first, second = (low, high) if rise_first else (high, low)
    rates = (rise_v_us, fall_v_us) if rise_first else (fall_v_us, rise_v_us)
    inp = np.where(later, ramp(time, SECOND_EDGE_S, second, first, EDGE_S),
                   ramp(time, FIRST_EDGE_S, first, second, EDGE_S))
    top = first + (second - first) * reach
    seconds = [(high - low) * reach / (rate * 1e6) for rate in rates]
    out = np.where(later, ramp(time, SECOND_EDGE_S + 5e-9, top, first, seconds[1]),
                   ramp(time, FIRST_EDGE_S + 5e-9, first, top, seconds[0]))
    write_raw(folder / "slew.raw", time, {"v(inp)": inp, "v(out)": out})
    (folder / "run.log").write_text("slew input: 2 V steps at 0.2 us and 1.702 us, 2 ns edges, raw file slew.raw\n"
                                    + hold_line("slew") + "\n")
    return folder


run_post = functools.partial(transient_case.run_post, slew.main)
fails = functools.partial(transient_case.fails, slew.main)


# each edge's own rate, in either order of edges and of rates

@pytest.mark.parametrize("rise_first", [True, False], ids=["rise_first", "fall_first"])
@pytest.mark.parametrize("rise, fall", [(5.0, 8.0), (8.0, 5.0)], ids=["faster_fall", "faster_rise"])
def test_each_edge_gives_its_rate(tmp_path, capsys, rise, fall, rise_first):
    code, figures, _, _ = run_post(buffer_run(tmp_path, rise, fall, rise_first), capsys)
    print(f"built rise {rise} V/us, fall {fall} V/us ({'rise' if rise_first else 'fall'} first); "
          f"read {figures.get('sr_rise_v_us')} and {figures.get('sr_fall_v_us')}")
    assert code == 0
    assert figures["sr_rise_v_us"] == pytest.approx(rise, rel=1e-6)
    assert figures["sr_fall_v_us"] == pytest.approx(fall, rel=1e-6)

    # the 20 % and 80 % times of a linear ramp from 5 ns after the edge
    first = FIRST_EDGE_S if rise_first else SECOND_EDGE_S
    assert figures["rise_t20_us"] == pytest.approx((first + 5e-9) * 1e6 + 0.4 / rise, rel=1e-6)
    assert figures["rise_t80_us"] == pytest.approx((first + 5e-9) * 1e6 + 1.6 / rise, rel=1e-6)


def test_levels_are_the_outputs_own(tmp_path, capsys):
    # an output 10 mV short of the input on both levels, within the 2 % that counts as reached
    folder = buffer_run(tmp_path, 6.0, 6.0)
    time, vectors = transient.read_transient(folder / "slew.raw", ("v(inp)", "v(out)"))
    out = vectors["v(out)"] - 0.01
    write_raw(folder / "slew.raw", time, {"v(inp)": vectors["v(inp)"], "v(out)": out})
    code, figures, _, _ = run_post(folder, capsys)
    assert code == 0
    assert figures["rise_from_v"] == pytest.approx(LOW_V - 0.01)
    assert figures["sr_rise_v_us"] == pytest.approx(6.0, rel=1e-6)


# runs that give no figures

@pytest.mark.parametrize("how, says", BAD_RAW, ids=[how for how, _ in BAD_RAW])
def test_bad_raw_fails(tmp_path, capsys, how, says):
    folder = buffer_run(tmp_path, 6.0, 6.0)
    spoil(folder / "slew.raw", how)
    fails(folder, capsys, says)


def rewrite(folder, change):
    time, vectors = transient.read_transient(folder / "slew.raw", ("v(inp)", "v(out)"))
    time, vectors = change(time, dict(vectors))
    write_raw(folder / "slew.raw", time, vectors)
    return folder


def no_output(time, vectors):
    return time, {"v(inp)": vectors["v(inp)"]}


def not_finite(time, vectors):
    vectors["v(out)"][1000] = np.nan
    return time, vectors


def time_back(time, vectors):
    time = time.copy()
    time[500] = time[498]
    return time, vectors


def one_volt_step(time, vectors):
    inp, out = vectors["v(inp)"], vectors["v(out)"]
    return time, {"v(inp)": LOW_V + (inp - LOW_V) / 2, "v(out)": LOW_V + (out - LOW_V) / 2}


def two_pulses(time, vectors):
    later = time >= 2.5e-6
    vectors["v(inp)"] = np.where(later & (time < 2.8e-6), HIGH_V, vectors["v(inp)"])
    return time, vectors


def stuck_input(time, vectors):
    return time, {"v(inp)": np.full(len(time), LOW_V), "v(out)": vectors["v(out)"]}


@pytest.mark.parametrize("change, says", [
    (no_output, "lacks v(out)"),
    (not_finite, "not finite"),
    (time_back, "time does not rise"),
    (one_volt_step, "steps by 1 V, not 2 V"),
    (two_pulses, "2 rising and 2 falling edges"),
    (stuck_input, "steps by 0 V"),
], ids=["no_output", "not_finite", "time_back", "one_volt_step", "two_pulses", "stuck_input"])
def test_bad_waveform_fails(tmp_path, capsys, change, says):
    fails(rewrite(buffer_run(tmp_path, 6.0, 6.0), change), capsys, says)


@pytest.mark.parametrize("reach", [0.9, 0.5])
def test_output_short_of_its_level_fails(tmp_path, capsys, reach):
    fails(buffer_run(tmp_path, 6.0, 6.0, reach=reach), capsys, "not within 0.04 V of the input's 2.65 V")


def test_output_that_never_moves_fails(tmp_path, capsys):
    folder = rewrite(buffer_run(tmp_path, 6.0, 6.0),
                     lambda time, vectors: (time, {"v(inp)": vectors["v(inp)"], "v(out)": np.full(len(time), LOW_V)}))
    fails(folder, capsys, "after the rise edge")


def test_missing_folder_fails(tmp_path, capsys):
    fails(tmp_path / "none", capsys, "cannot read")


@pytest.mark.parametrize("how", UNHELD)
def test_unheld_state_fails(tmp_path, capsys, how):
    check_unheld(slew.main, buffer_run(tmp_path, 6.0, 6.0), capsys, how, "slew")


# the schematic at tt against the tail current over the compensation capacitance

def units(text, role, letter):
    body = text.split(f".subckt opamp_r2r_{role} ", 1)[1].split(".ends")[0]
    return [name.lower() for name in re.findall(rf"^(X{letter}\d+) ", body, re.M)]


def current_sum(name, role, devices):
    return f"let {name} = " + " + ".join(f"@n.xop.x{role}.{device}.nsg13_hv_pmos[ids]" for device in devices)


def test_schematic_against_tail_over_cc(tmp_path):
    # While the buffer slews, the active pair steers its whole tail (sources_p T) to one side of the folded
    # cascode, and the summing node drives the floating class-AB control, which moves GP and GN together,
    # so that the slewing current charges both Miller capacitors (OUT to CP and OUT to CN) in parallel.
    # Where the tail exceeds that side's folding source (sources_p L or R), the cascode on that side cuts
    # off and the folding source's current is what is left; both are printed.
    text = NETLIST.read_text()
    tail, fold = units(text, "sources_p", "T"), units(text, "sources_p", "R")
    bench = BENCH.read_text()
    circuit = bench.split(".control", 1)[0].splitlines()[1:]
    control = bench.split(".control", 1)[1].split(".endc", 1)[0].splitlines()
    deck = ["* slew at tt against the tail current over Cc", ".lib cornerMOShv.lib mos_tt",
            ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", f".include {NETLIST}", ".temp 27",
            ".param vdd=3.3", *circuit,
            "Vcap_p cap_p 0 dc 0 ac 1", "Xcap_p cap_p 0 opamp_r2r_miller_cap_p",
            "Vcap_n cap_n 0 dc 0 ac 1", "Xcap_n cap_n 0 opamp_r2r_miller_cap_n",
            ".control", "set num_threads=1", "op",
            current_sum("tail_a", "sources_p", tail), current_sum("fold_a", "sources_p", fold),
            "print tail_a fold_a",
            "ac lin 1 1meg 1meg",
            "let miller_p = -imag(i(Vcap_p)) / (2 * pi * 1e6)", "let miller_n = -imag(i(Vcap_n)) / (2 * pi * 1e6)",
            "print miller_p miller_n",
            *[line for line in control if line.strip() != "set num_threads=1"], ".endc", ".end"]
    folder = tmp_path / "slew"
    log = run_deck(folder, "\n".join(deck) + "\n")
    state.confirm(log, 1)
    value = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    time, vectors = transient.read_transient(folder / "slew.raw", ("v(inp)", "v(out)"))
    figures = slew.figures(time, vectors["v(inp)"], vectors["v(out)"])

    cc = value["miller_p"] + value["miller_n"]
    expected = value["tail_a"] / cc / 1e6
    print(f"tail {value['tail_a'] * 1e6:.2f} uA ({len(tail)} units), folding source {value['fold_a'] * 1e6:.2f} uA "
          f"({len(fold)} units), Cc {value['miller_p'] * 1e12:.3f} pF + {value['miller_n'] * 1e12:.3f} pF")
    print(f"slew rise {figures['sr_rise_v_us']:.3f} V/us, fall {figures['sr_fall_v_us']:.3f} V/us against "
          f"tail/Cc {expected:.3f} V/us (folding source/Cc {value['fold_a'] / cc / 1e6:.3f} V/us)")
    assert figures["sr_rise_v_us"] == pytest.approx(expected, rel=0.25)
    assert figures["sr_fall_v_us"] == pytest.approx(expected, rel=0.25)
