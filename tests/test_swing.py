"""Swing bench of opamp_r2r"""

import tomllib

import pytest

from conftest import ROOT, read_figures, read_held_values, run_deck

BENCH = ROOT / "benches" / "swing.sp"
NETLIST = ROOT / "cells" / "opamp_r2r.spice"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
FIGURES = ("vol_v", "vdd_minus_voh_v", "load_low_a", "load_high_a")


def locked(name):
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[name]["max"]


def bench_parts():
    text = BENCH.read_text()
    circuit = text.split(".control", 1)[0].splitlines()[1:]
    control = text.split(".control", 1)[1].split(".endc", 1)[0].splitlines()
    return circuit, control


# the deck's arithmetic on an ideal output stage that stops short of each rail

def stub(low_v, high_drop_v):
    """An opamp_r2r whose output sits at low_v or at the supply less high_drop_v, whatever its load.

    Rquiescent draws a supply current, which the bench's holds need.
    """
    return [".subckt opamp_r2r INP INN OUT VDD VSS",
            f"Bout OUT VSS V = v(INP) > v(INN) ? v(VDD, VSS) - {high_drop_v!r} : {low_v!r}",
            "Rgn GN VSS 1k", "Rgp GP VSS 1k", "Rquiescent VDD VSS 15k", ".ends opamp_r2r"]


@pytest.mark.parametrize("supply", [3.0, 3.6])
@pytest.mark.parametrize("low_v, high_drop_v", [(0.199, 0.201), (0.201, 0.199)], ids=["low_in", "high_in"])
def test_deck_reads_each_side(tmp_path, supply, low_v, high_drop_v):
    circuit, control = bench_parts()
    deck = ["* swing bench on an ideal output stage", f".param vdd={supply}", *stub(low_v, high_drop_v), *circuit,
            ".control", *control, ".endc", ".end"]
    figures = read_held_values(run_deck(tmp_path, "\n".join(deck) + "\n"), FIGURES, 2)
    print(f"{supply} V, output {low_v} V above ground and {high_drop_v} V below the supply: {figures}")
    assert figures["vol_v"] == pytest.approx(low_v, abs=1e-9)
    assert figures["vdd_minus_voh_v"] == pytest.approx(high_drop_v, abs=1e-9)
    assert figures["load_low_a"] == pytest.approx((supply / 2 - low_v) / 10e3, rel=1e-6)
    assert figures["load_high_a"] == pytest.approx((supply / 2 - high_drop_v) / 10e3, rel=1e-6)

    # the locked limits judge each side on its own
    assert (figures["vol_v"] <= locked("swing_low")) == (low_v < 0.2)
    assert (figures["vdd_minus_voh_v"] <= locked("swing_high")) == (high_drop_v < 0.2)


# the schematic at tt against a copy of each output device at the load current

def test_schematic_against_output_devices(tmp_path):
    # Copies of output_n and output_p, their gates held at the voltages that the bench's output gates
    # reach and their drains fed the bench's load current, give the drain-source voltage that the
    # output stage must drop at that current. Only the off device's leakage, with its gate within tens
    # of millivolts of its source, separates the two, far below the 5 % allowed, while a load or a
    # device count off by 2 moves the swing by about 2.
    header = [".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
              f".include {NETLIST}", ".temp 27", ".param vdd=3.3"]
    circuit, control = bench_parts()
    deck = ["* swing bench at tt", *header, *circuit, ".control", *control, ".endc", ".end"]
    names = FIGURES + ("gate_n_low_v", "gate_p_high_v")
    bench = read_held_values(run_deck(tmp_path / "bench", "\n".join(deck) + "\n"), names, 2)

    # drive the copies as the bench drives the output devices, then with their gates at the rails
    deck = ["* output devices at tt at the swing bench's load current", *header, "Vdd vdd 0 {vdd}",
            f"Vgate_n gate_n 0 dc {bench['gate_n_low_v']!r}", f"Idrain_n 0 drain_n dc {bench['load_low_a']!r}",
            "Xcopy_n drain_n gate_n 0 0 opamp_r2r_output_n",
            f"Vgate_p gate_p 0 dc {bench['gate_p_high_v']!r}", f"Idrain_p drain_p 0 dc {bench['load_high_a']!r}",
            "Xcopy_p drain_p gate_p vdd vdd opamp_r2r_output_p",
            ".control", "set num_threads=1",
            "op", "let copy_n_v = v(drain_n)", "let copy_p_v = v(vdd) - v(drain_p)", "print copy_n_v copy_p_v",
            "alter @Vgate_n[dc] = 3.3", "alter @Vgate_p[dc] = 0",
            "op", "let rail_n_v = v(drain_n)", "let rail_p_v = v(vdd) - v(drain_p)", "print rail_n_v rail_p_v",
            ".endc", ".end"]
    copies = read_figures(run_deck(tmp_path / "copies", "\n".join(deck) + "\n"),
                          ("copy_n_v", "copy_p_v", "rail_n_v", "rail_p_v"))

    print(f"low: {bench['vol_v'] * 1e3:.3f} mV at {bench['load_low_a'] * 1e6:.1f} uA against the NMOS copy's "
          f"{copies['copy_n_v'] * 1e3:.3f} mV with its gate at {bench['gate_n_low_v']:.3f} V "
          f"({copies['rail_n_v'] * 1e3:.3f} mV with its gate at the supply)")
    print(f"high: {bench['vdd_minus_voh_v'] * 1e3:.3f} mV at {bench['load_high_a'] * 1e6:.1f} uA against the "
          f"PMOS copy's {copies['copy_p_v'] * 1e3:.3f} mV with its gate at {bench['gate_p_high_v']:.3f} V "
          f"({copies['rail_p_v'] * 1e3:.3f} mV with its gate at ground)")
    assert bench["vol_v"] == pytest.approx(copies["copy_n_v"], rel=0.05)
    assert bench["vdd_minus_voh_v"] == pytest.approx(copies["copy_p_v"], rel=0.05)
